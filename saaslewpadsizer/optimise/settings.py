# ==========================================================================
# settings.py  search space, corners and run reserve
# ==========================================================================

from .. import netlist, paramnet

# search space
SEGMENTS     = range(2, 9)
FINGER_UM    = 5.0
FINGER_ROOM  = 2            # fingers above a DC least, each side
ROOM_SHARE   = 0.25         # of an edge least, the room above it, at least FINGER_ROOM
LADDER_STEP  = 0.05
EDGE_RUNS    = 2            # simulated edge runs of the edge least, a segment count
UNITS_MOST   = netlist.UNITS_MOST

# unit counts that the search steps through, every count up to 8 and then about 25 % apart
UNIT_STEPS = (1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 16, 20, 24, 32, 40, 48, 64)

# The kit's pfet model draws up to 1.9 times the current per um at these finger widths.
FINGER_HOLE_UM = (3.0, 3.3)

# differential evolution, one a segment count
POPSIZE     = 2             # times the variables
GENERATIONS = 4
BASE_VARIABLES = 5          # fingers, ladders and unit step, before any Cf
SEED        = 1000          # plus N

SCREEN_CORNER = "ss"        # model screen of the edge rows
DC_CORNER     = "ss"        # the DC table
DIDT_CORNER   = "ff"        # the tie-break's peak dI/dt

SCREEN_MARGIN = 0.15        # model error allowed before the screen drops a candidate
REFERENCE_UM  = 100.0       # device width of the screen's model runs
TIE_SHARE     = 0.02        # of the least area
PENALTY       = 10.0        # a failed or missing figure, in limits
PENALTY_UM2   = 1e6         # objective of a candidate that misses a row, times 1 + its excess
MAX_RUNS      = 400
WORKERS       = 3
DC_WINDOW     = (6, 8)      # finger counts below and above the model's, in one DC batch
DC_ROUNDS     = 3
FINALISTS     = 3           # of one N, in one batch a bench and corner
FINAL_GROUPS  = 1           # finalist batches kept in the run reserve
FAULT_RUNS    = 40          # kept for the fault predictions (36 for the SKY130 run)
TILE_RUNS     = 20          # kept for the tile side: unit, capture and estimate runs, one ff run a side
BANK_RUNS     = 3           # a corner, kept for the refdroop bank (refbank.simulate)
SEARCH_LEAST  = 20          # runs the search needs at the least
TIE_MOST      = 8           # candidates of one N in its dI/dt batch at ff
SWEEP         = 6           # longer ladder pairs at each N's least-area point

BENCHES = {bench: figures for bench, (_, figures) in paramnet.BENCHES.items()}
