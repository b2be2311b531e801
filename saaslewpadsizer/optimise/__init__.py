# ==========================================================================
# __init__.py  least-area sizing of clkout, scipy search on batch ngspice
# ==========================================================================

from ..kits import widest_fingers
from .bound import LEAST_RUNS, generations, stated_bound
from .candidate import Candidate, choose, tie_key
from .entry import _check_template, fault_predictions, size, template_for, write_sizing
from .rows import (BAND_BASIS, BANDS, BINDING, Limit, OptimiseError, OptimiseInputError, OutOfRuns,
                   binding_corners, config_for, limits, shortfall, with_config_corners)
from .screen import ModelScreen
from .search import Search
from .settings import (BANK_RUNS, BASE_VARIABLES, BENCHES, DC_CORNER, DC_ROUNDS, DC_WINDOW, DIDT_CORNER,
                       EDGE_RUNS, FAULT_RUNS, FINAL_GROUPS, FINALISTS, FINGER_HOLE_UM, FINGER_ROOM, FINGER_UM,
                       GENERATIONS, LADDER_STEP, MAX_RUNS, PENALTY, PENALTY_UM2, POPSIZE, REFERENCE_UM,
                       ROOM_SHARE, SCREEN_CORNER, SCREEN_MARGIN, SEARCH_LEAST, SEED, SEGMENTS, SWEEP, TIE_MOST,
                       TIE_SHARE, TILE_RUNS, UNIT_STEPS, UNITS_MOST, WORKERS)
from .taper import FANOUT_BEFORE, FANOUT_LAST, FANOUT_PULL, PREDRIVER_FORM, _scaled_stage, stage_most_um, tapered
from .tools import Tools
