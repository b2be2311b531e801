# ==========================================================================
# optimise.py  least-area sizing of clkout, scipy search on batch ngspice
# ==========================================================================

import copy
import json
import math
import os
import resource
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy.optimize import differential_evolution

from . import droop, faultpredict, model, netlist, paramnet, refbank
from . import spec as limits_file
from .kits import kit as find_kit
from .kits import bounds, widest_fingers
from .ngspice import ROOT, BudgetError, RunError
from .ranges import check_ranges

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

# Extracted over schematic figures of the hand sizing at ss (CI sign-off run); a figure
# is multiplied by its band against a max and divided by it against a min.
BANDS = {
    "rise_ns": 1.30, "fall_ns": 1.30, "tplh_ns": 1.30, "tphl_ns": 1.30,
    "voh_drop_v": 1.15, "vol_v": 1.15,
    "resonance_mhz": 1.03,
    "droop_pct": 1.10, "ratio": 1.10, "vss_ratio": 1.10,
}
BAND_BASIS = {
    "edges_and_delays": "extracted edges and delays about 1.30 times the schematic's",
    "dc": "voh_drop_v 0.327 V extracted against 0.294 V schematic at ss (1.11), vol_v 0.345 V against 0.302 V (1.14)",
    "resonance": "235 MHz extracted against 240.7 MHz schematic at ss (1.024)",
    "droop_and_didt": "1.10 where no figure binds it (extracted droop fell to 0.53 to 0.56 of the schematic's "
                      "and didt_ratio grew by at most 1.064)",
}

# corners that bind each figure (studies/crossings), the first one configured
BINDING = {
    "rise_ns": ("ss",), "fall_ns": ("ss",), "tplh_ns": ("ss",), "tphl_ns": ("ss",),
    "voh_drop_v": ("ss",), "vol_v": ("ss",),
    "droop_pct": ("ff",),
    "resonance_mhz": ("slow_cold", "ss"),
    "ratio": ("fast_hot", "ff"),
    "vss_ratio": ("tt",),
}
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


class OptimiseError(RuntimeError):
    pass


class OptimiseInputError(OptimiseError):
    """A bound or sizing form that the search cannot start from."""


class OutOfRuns(RuntimeError):
    pass


# ==========================================================================
# Run bound
# ==========================================================================

# edge runs and the DC batch that covers the room, a segment count
LEAST_RUNS = EDGE_RUNS + 1


def generations(variables, corners):
    """maxiter of a segment count's search: GENERATIONS, fewer where a Cf variable would
    take the count past its share of the kit's runs, and at least one."""
    share = (MAX_RUNS - corners * len(BENCHES)) // len(SEGMENTS) - LEAST_RUNS
    return max(1, min(GENERATIONS, share // (POPSIZE * variables) - 1))


def stated_bound(variables, corners):
    """(maxiter + 1) x popsize x variables for each segment count and the runs of its
    least widths, plus one finalist group's runs at every corner; variables maps N to
    its search's variable count."""
    maxiter = {segments: generations(count, corners) for segments, count in variables.items()}
    per_count = {segments: (maxiter[segments] + 1) * POPSIZE * count + LEAST_RUNS
                 for segments, count in variables.items()}
    finalists = corners * len(BENCHES)
    return {"formula": "(maxiter + 1) x popsize x variables a segment count, plus its edge runs and DC batch "
                       "of the least widths, plus the finalists' runs at every corner",
            "popsize": POPSIZE,
            "least_runs": LEAST_RUNS,
            "maxiter": {str(segments): value for segments, value in maxiter.items()},
            "variables": {str(segments): count for segments, count in variables.items()},
            "per_segment_count": {str(segments): runs for segments, runs in per_count.items()},
            "finalist_runs": finalists, "total": sum(per_count.values()) + finalists, "max_runs": MAX_RUNS}


# ==========================================================================
# Predriver taper
# ==========================================================================

# Stages of the hand sizing, which the SKY130 block keeps; each is a floor.
PREDRIVER_FORM = {
    "sky130": {"pen": {"p_um": 8.0, "n_um": 4.0}, "pdrv": {"p_um": 20.0, "n_um": 10.0},
               "yb": {"p_um": 8.0, "n_um": 4.0}, "ndrv": {"p_um": 12.0, "n_um": 6.0},
               "pull_up_um": 2.0, "pull_down_um": 1.0},
}

# Gate width driven over gate width of the stage. The last stage and the pull devices
# keep the fan-outs of the form at Wp = 270 um (pdrv 30 um, pull-up 2 um on a 135 um
# segment); the stage before them keeps refpad's stage ratio.
FANOUT_LAST   = 9.0
FANOUT_BEFORE = 4.0
FANOUT_PULL   = 68.0


def stage_most_um(kit_name):
    """Widest stage device that the sizing check accepts."""
    return min(bounds(kit_name, f"predriver.{stage}.{side}_um")[1]
               for stage in ("pen", "pdrv", "yb", "ndrv") for side in "pn")


def _scaled_stage(form, load_um, fanout, most_um):
    """A stage of the form, widened so that its gate width is at least load / fan-out;
    neither device passes most_um."""
    total = form["p_um"] + form["n_um"]
    scale = max(1.0, load_um / fanout / total)
    scale = min(scale, max(1.0, most_um / max(form["p_um"], form["n_um"])))
    return {side: round(form[side] * scale, 2) for side in ("p_um", "n_um")}


def tapered(sizing):
    """The sizing with pen, pdrv, yb, ndrv and the pull devices scaled to the output
    gates that they drive, each at least its form's width."""
    form = PREDRIVER_FORM.get(sizing.get("kit"))
    if form is None:
        raise OptimiseInputError(f"no predriver form for kit {sizing.get('kit')!r}")
    segments = int(sizing["segments"])
    width = {side: float(sizing[f"{kind}_segment"]["finger_um"]) * int(sizing[f"{kind}_segment"]["fingers"])
             for side, kind in (("p", "pfet"), ("n", "nfet"))}
    most = stage_most_um(sizing["kit"])

    # pull devices, each on one segment's gate
    pull = {"p": max(form["pull_up_um"], round(min(width["p"] / FANOUT_PULL, most), 2)),
            "n": max(form["pull_down_um"], round(min(width["n"] / FANOUT_PULL, most), 2))}

    # last stages on the ladders, then the stages that drive them and the pulls
    stages = dict(sizing["predriver"])
    for side, last, before in (("p", "pdrv", "pen"), ("n", "ndrv", "yb")):
        stages[last] = _scaled_stage(form[last], width[side] * segments, FANOUT_LAST, most)
        load = stages[last]["p_um"] + stages[last]["n_um"] + segments * pull[side]
        stages[before] = _scaled_stage(form[before], load, FANOUT_BEFORE, most)
    return dict(sizing, predriver=stages, pull_up_um=pull["p"], pull_down_um=pull["n"])


# ==========================================================================
# Corners of the project's configuration
# ==========================================================================

def config_for(kit):
    return ROOT / "signoff" / f"clkout_{kit}.toml"


def with_config_corners(spec, config):
    """The specification with the [[corner]] tables of the project's configuration
    after its own; the configuration must include a limits file of the same kit."""
    try:
        return limits_file.with_project_corners(spec, config)
    except limits_file.SpecError as error:
        raise OptimiseError(str(error)) from None


# ==========================================================================
# Rows and judging
# ==========================================================================

@dataclass(frozen=True)
class Limit:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    band: float


def limits(spec):
    """Rows that the loop judges, each with its band; mismatch and refdroop rows stay with sign-off."""
    found = []
    for row in spec.binding_rows():
        bench, _, figure = row.figure.partition(".")
        if row.samples or bench not in BENCHES or figure not in BENCHES[bench]:
            continue
        if figure not in BANDS:
            raise OptimiseError(f"row {row.name}: no guard band for {row.figure}")
        found.append(Limit(row.name, bench, figure, row.min, row.max, BANDS[figure]))
    if not found:
        raise OptimiseError(f"{spec.path}: no row of the edge, dc, droop, pdn or didt benches")
    return tuple(found)


def binding_corners(spec, rows):
    """Corner of each row, the first of its BINDING entry that the specification holds."""
    names = [corner.name for corner in spec.corners]
    found = {}
    for row in rows:
        choices = [name for name in BINDING.get(row.figure, ()) if name in names]
        if not choices:
            raise OptimiseError(f"row {row.name}: none of the corners {BINDING.get(row.figure)} is configured")
        found[row.name] = choices[0]
    return found


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def shortfall(limit, value):
    """0 when the row holds with its band, else the excess in limits; a missing or
    non-finite figure is the finite PENALTY."""
    if not _finite(value):
        return PENALTY
    excess = 0.0
    if limit.high is not None:
        excess = max(excess, (value * limit.band - limit.high) / max(abs(limit.high), 1e-12))
    if limit.low is not None:
        excess = max(excess, (limit.low - value / limit.band) / max(abs(limit.low), 1e-12))
    return excess


# ==========================================================================
# Candidates
# ==========================================================================

@dataclass
class Candidate:
    segments: int
    p_fingers: int
    n_fingers: int
    p_ladder_um: float
    n_ladder_um: float
    units: int
    p_cf_ff: float = 0.0
    n_cf_ff: float = 0.0
    tile_um: float | None = None                   # side of the decap tile, the template's when None
    runs: dict = field(default_factory=dict)       # (corner, bench) -> figures or error text
    area_um2: float = math.inf
    screened: str = ""                             # why the model screen dropped it
    objective: float = math.nan

    def key(self):
        return (self.segments, self.p_fingers, self.n_fingers, self.p_ladder_um, self.n_ladder_um, self.units,
                self.p_cf_ff, self.n_cf_ff, self.tile_um)

    def sizing(self, template):
        sizing = copy.deepcopy(template)
        for key in ("search", "faults"):
            sizing.pop(key, None)
        sizing["segments"] = self.segments
        sizing["pfet_segment"] = {"finger_um": FINGER_UM, "fingers": self.p_fingers}
        sizing["nfet_segment"] = {"finger_um": FINGER_UM, "fingers": self.n_fingers}
        sizing["p_ladder"] = dict(template["p_ladder"], resistor_um=self.p_ladder_um, cf_fF=self.p_cf_ff)
        sizing["n_ladder"] = dict(template["n_ladder"], resistor_um=self.n_ladder_um, cf_fF=self.n_cf_ff)
        sizing["decap_tiles"] = self.units
        if self.tile_um is not None:
            sizing["decaptile"] = {"side_um": self.tile_um}
        return tapered(sizing)

    def value(self, corner, row):
        found = self.runs.get((corner, row.bench))
        return found.get(row.figure) if isinstance(found, dict) else None

    def excess(self, rows, corners):
        """Summed shortfall of the rows at the given corners; a row's run not made counts as failed."""
        return sum(shortfall(row, self.value(corner, row)) for corner in corners for row in rows)

    def peak_didt(self, corner=DIDT_CORNER):
        """Larger of slewpad's VDD and VSS peaks in A/ns, infinite when not simulated."""
        found = self.runs.get((corner, "didt"))
        if not isinstance(found, dict):
            return math.inf
        values = [found.get("slew_vdd_didt"), found.get("slew_vss_didt")]
        return max(values) if all(_finite(value) for value in values) else math.inf

    def record(self):
        return {"segments": self.segments, "pfet_fingers": self.p_fingers, "nfet_fingers": self.n_fingers,
                "p_ladder_um": self.p_ladder_um, "n_ladder_um": self.n_ladder_um,
                "p_cf_fF": self.p_cf_ff, "n_cf_fF": self.n_cf_ff, "decap_tiles": self.units,
                "tile_um": self.tile_um,
                "area_um2": _rounded(self.area_um2, 2), "peak_didt_a_per_ns_ff": _rounded(self.peak_didt())}


def _rounded(value, digits=6):
    return round(value, digits) if _finite(value) else None


def choose(candidates, rows, corners):
    """Least area among the candidates that meet every row; within TIE_SHARE of it by
    tie_key."""
    feasible = [candidate for candidate in candidates
                if candidate.excess(rows, corners) == 0 and _finite(candidate.area_um2)]
    if not feasible:
        return None
    least = min(candidate.area_um2 for candidate in feasible)
    close = [candidate for candidate in feasible if candidate.area_um2 <= least * (1 + TIE_SHARE)]
    return min(close, key=tie_key)


def tie_key(candidate):
    """Order among candidates within TIE_SHARE of the least area: those without Cf first,
    because a Cf row costs more area once the small tile is chosen than the search's area
    shows, then the least peak dI/dt at ff, then the least area."""
    return (candidate.p_cf_ff + candidate.n_cf_ff > 0, candidate.peak_didt(), candidate.area_um2)


# ==========================================================================
# Model screen without a run a candidate
# ==========================================================================

class ModelScreen:
    """model.predict at one corner. Its device runs are made once at REFERENCE_UM and
    scaled to each width by eq. 2 (within 0.6 % from 20 to 300 um), and its ladder
    resistors come from one run over the whole length grid, so a candidate costs no run."""

    def __init__(self, spec, corner, tools, template, grid, fit):
        self.spec = spec
        self.corner = spec.corner(corner)
        self.fit = fit
        self.length = float(netlist.lookup(template, "length_um"))
        self.width = float(netlist.lookup(template, "p_ladder", "width_um"))
        self.known = {}

        chain = model.chain_deck(spec, self.corner, self.length)
        chain_figures = tuple(f"{edge}{fanout}_s" for edge in ("rise", "fall") for fanout in model.FANOUTS)
        ladder = model.resistor_deck(spec, self.corner, grid, self.width)
        jobs = [("chain", chain, chain_figures), ("ladder", ladder, [f"rg{index}_ohm" for index in range(len(grid))])]
        found = dict(tools.run(jobs))
        for key, result in found.items():
            if isinstance(result, Exception):
                raise OptimiseError(f"model screen, {key} run at {self.corner.name}: {result}")

        # through the model's cache, so the DC start reads the same runs
        try:
            self.reference = {kind: model.device(spec, self.corner, kind, REFERENCE_UM, self.length, tools)
                              for kind in ("p", "n")}
        except (model.ModelError, RunError) as error:
            raise OptimiseError(f"model screen, device runs at {self.corner.name}: {error}") from None
        self.known[chain] = found["chain"]
        self.ladder = {round(length, 2): found["ladder"][f"rg{index}_ohm"] for index, length in enumerate(grid)}

    # the model's runner, answering only the decks prepared for the sizing
    def run(self, jobs):
        found = []
        for key, deck, figures in jobs:
            if deck not in self.known:
                raise model.ModelError(f"model screen has no run for the {key} deck")
            found.append((key, self.known[deck]))
        return found

    def _scaled(self, kind, width_um):
        share = width_um / REFERENCE_UM
        return {name: value / share if name == "rp_ohm" else value if name == "cg_f_per_um" else value * share
                for name, value in self.reference[kind].items()}

    def predict(self, sizing):
        segments = int(sizing["segments"])
        for kind, side in (("p", "pfet_segment"), ("n", "nfet_segment")):
            width = float(sizing[side]["finger_um"]) * float(sizing[side]["fingers"]) * segments
            deck = model.device_deck(self.spec, self.corner, kind, width, self.length)
            self.known.setdefault(deck, self._scaled(kind, width))
        lengths = [float(sizing["p_ladder"]["resistor_um"]), float(sizing["n_ladder"]["resistor_um"])]
        if any(round(length, 2) not in self.ladder for length in lengths):
            raise model.ModelError(f"ladder lengths {lengths} are not on the screen's grid")
        deck = model.resistor_deck(self.spec, self.corner, lengths, self.width)
        self.known.setdefault(deck, {"rg0_ohm": self.ladder[round(lengths[0], 2)],
                                     "rg1_ohm": self.ladder[round(lengths[1], 2)]})
        return model.predict(sizing, self.spec, self.corner, self, self.fit)


# ==========================================================================
# Tools: every ngspice run through one counted runner
# ==========================================================================

class Tools:
    """Benches, model runs and area for the search, every ngspice process through one Runner."""

    def __init__(self, spec, root, max_runs, workers=WORKERS, log=print):
        self.spec = spec
        self.root = Path(root)
        self.runner = paramnet.Runner(self.root / "runs", workers, max_runs, spec.kit, log)
        self.fit = model.load_fit()
        self.screen_model = None

    @property
    def runs(self):
        return self.runner.runs

    @property
    def failed(self):
        return self.runner.failed

    @property
    def failed_candidates(self):
        return self.runner.failed_candidates

    @property
    def max_runs(self):
        return self.runner.max_runs

    # model and fault runs, (key, deck, figures) in and (key, figures or error) out
    def run(self, jobs):
        return self.runner.run_decks(jobs)

    def plan(self, requests, units_most):
        """Jobs of each request (bench, corner, sizings, plain, note), as paramnet or single decks."""
        planned = []
        for bench, corner, sizings, plain, note in requests:
            if plain:
                jobs = [paramnet.Job([index], paramnet.plain_deck(self.spec, corner, bench, sizing), BENCHES[bench])
                        for index, sizing in enumerate(sizings)]
            else:
                jobs = paramnet.bench_jobs(self.spec, corner, bench, sizings, units_most, note)
            planned.append(jobs)
        return planned

    def count(self, requests, units_most):
        return sum(len(jobs) for jobs in self.plan(requests, units_most))

    def batch(self, requests, units_most):
        """Results of each request, one list a request with one entry a sizing; all
        requests run at once on the workers."""
        planned = self.plan(requests, units_most)
        jobs, notes = [], []
        for (bench, corner, sizings, plain, note), group in zip(requests, planned):
            for job in group:
                count = job.count or 1
                notes.append(f"{bench} at {corner}, {note}: {count} candidate{'s' if count > 1 else ''}")
                jobs.append(job)
        results = self.runner.run(jobs, notes)

        found = [[None] * len(request[2]) for request in requests]
        place = 0
        for number, group in enumerate(planned):
            for job in group:
                _, result = results[place]
                place += 1
                if job.count is None:
                    result = [result]
                for index, value in zip(job.key, result):
                    found[number][index] = value
        return found

    def on_resistance(self, corner, kind, width_um, length_um):
        return model.on_resistance(self.spec, corner, kind, width_um, length_um, self)

    def prepare_screen(self, template, grid):
        self.screen_model = ModelScreen(self.spec, SCREEN_CORNER, self, template, grid, self.fit)

    def screen(self, sizing):
        return self.screen_model.predict(sizing)

    def area(self, sizing):
        from .layout import area_um2
        return area_um2(sizing, "clkout")

    def currents(self, sizing, corners):
        """slewpad's port currents on the package at each corner, one capture run a corner."""
        folder = self.root / "tile"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "slewpad.spice"
        path.write_text("\n".join(netlist.cell_lines(sizing, "slewpad")))
        jobs = []
        for corner in corners:
            written = (folder / f"currents_{corner}.txt").resolve()
            if written.exists():
                written.unlink()
            jobs.append((corner, faultpredict.capture_deck(self.spec, corner, [path], written), ("droop_pct",)))
        found = {}
        for corner, result in self.run(jobs):
            if isinstance(result, Exception):
                raise OptimiseError(f"current capture at {corner}: {result}")
            found[corner] = droop.read_currents(folder / f"currents_{corner}.txt", result["droop_pct"])
        return found

    def estimates(self, currents, capacitances):
        """Estimated droop_pct of each corner's currents with each of its capacitances,
        one batch run a corner; a failed estimate is its RunError."""
        jobs = [paramnet.Job(corner, droop.estimate_batch_deck(self.spec, corner, currents[corner], values),
                             ("droop_pct",), len(values)) for corner, values in capacitances.items()]
        return {corner: [found.get("droop_pct") if isinstance(found, dict) else found for found in result]
                for corner, result in self.runner.run(jobs)}

    def unit_pf(self, sizing, corner):
        """Capacitance of the sizing's decap tile at the corner, pF."""
        folder = self.root / "cells"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "decaptile.spice"
        path.write_text("\n".join(netlist.cell_lines(sizing, "decaptile")))
        from .droop import unit_deck
        ((_, found),) = self.run([("unit", unit_deck(self.spec, corner, [path], "decaptile"), ("unit_pf",))])
        if isinstance(found, Exception):
            raise OptimiseError(f"decaptile capacitance at {corner}: {found}")
        return found["unit_pf"]


# ==========================================================================
# Search
# ==========================================================================

class Search:
    def __init__(self, spec, template, tools, max_runs, log=print):
        self.spec = spec

        # the search steps through tiles of the largest side, the densest, and the side
        # is chosen for the chosen point
        self.tile_sides = netlist.TILE_SIDES_UM[spec.kit]
        self.search_tile = max(self.tile_sides)
        self.template = dict(template, decaptile={"side_um": self.search_tile})
        self.tools = tools
        self.max_runs = max_runs
        self.log = log
        self.rows = limits(spec)
        self.binding = binding_corners(spec, self.rows)
        self.corners = tuple(corner.name for corner in spec.corners)
        self.pairs = sorted({(row.bench, self.binding[row.name]) for row in self.rows if row.bench != "dc"})
        shortest, longest = bounds(spec.kit, "p_ladder.resistor_um")
        self.grid = [round(shortest + index * LADDER_STEP, 2)
                     for index in range(int(round((longest - shortest) / LADDER_STEP)) + 1)]
        self.archive = {}
        self.dc_table = {}
        self.dropped = {}
        self.stopped = {}
        self.best = {}
        self.finalists = []
        self.model_failures = 0
        self.units_most = UNITS_MOST
        self.unit_steps = list(UNIT_STEPS)
        self.unit_f = None
        self.tile_pf = {}            # corner -> search tile's capacitance, pF
        self.tile = {}
        self.decap = {}
        self.cf_steps = sorted(netlist.cf_drawn(spec.kit))
        self.cf = {}                 # N -> side -> (enters the search, reason)
        self.variables = {}          # N -> variables of its scipy search
        self.widths = {}             # N -> DC least, edge least, room and the edge runs
        self.top = {}                # N -> most fingers of each side in its search
        self.probes = []             # DC and edge-least candidates, simulated outside the archive

    # ----------------------------------------------------------------------
    # Runs and judging
    # ----------------------------------------------------------------------

    def bank_runs(self):
        return BANK_RUNS * len(self.corners)

    def reserve(self):
        """Runs kept back for the dI/dt runs at ff, the finalists, the chosen point's re-run and the faults."""
        final = len(self.corners) * len(BENCHES)
        return final * (FINAL_GROUPS + 1) + len(SEGMENTS) + FAULT_RUNS + TILE_RUNS + self.bank_runs()

    def simulate(self, requests, plain=False, keep=0):
        """Runs the requests (bench, corner, candidates, note) when they fit the bound
        less keep; stores each candidate's figures or error text."""
        sized = [(bench, corner, [self.searched_sizing(candidate) for candidate in group], plain, note)
                 for bench, corner, group, note in requests if group]
        if not sized:
            return
        needed = self.tools.count(sized, self.units_most)
        if self.tools.runs + needed > self.max_runs - keep:
            raise OutOfRuns(f"{needed} more runs would pass the bound of {self.max_runs} "
                            f"({self.tools.runs} used, {keep} kept back)")
        results = self.tools.batch(sized, self.units_most)
        self._store([request for request in requests if request[2]], results)

    def searched_sizing(self, candidate):
        """The candidate's sizing, each ladder whose Cf its N searches marked, so that the
        parameterised netlists of that N share one shape."""
        sizing = candidate.sizing(self.template)
        for side in "pn":
            if self.cf.get(candidate.segments, {}).get(side, (False, ""))[0]:
                sizing[f"{side}_ladder"]["cf_searched"] = True
        return sizing

    def _store(self, requests, results):
        for (bench, corner, group, _), found in zip(requests, results):
            for candidate, result in zip(group, found):
                if isinstance(result, Exception) or result is None:
                    candidate.runs[(corner, bench)] = str(result)[:300]
                elif not all(_finite(result.get(figure)) for figure in BENCHES[bench]):
                    candidate.runs[(corner, bench)] = f"figures missing or not finite: {result}"
                else:
                    candidate.runs[(corner, bench)] = dict(result)

    def binding_excess(self, candidate):
        return sum(shortfall(row, candidate.value(self.binding[row.name], row)) for row in self.rows)

    def failing(self, candidate, corners):
        found = []
        for row in self.rows:
            for corner in corners:
                if (corner, row.bench) not in candidate.runs:
                    continue
                value = candidate.value(corner, row)
                if shortfall(row, value) > 0:
                    found.append(f"{row.name} {value:.4g} at {corner}" if _finite(value)
                                 else f"{row.name} failed at {corner}")
        return found

    # ----------------------------------------------------------------------
    # Decap range
    # ----------------------------------------------------------------------

    def decap_range(self):
        self.tile_pf = {corner: self.tools.unit_pf(self.template, corner) for corner in ("tt", "ss", "ff")}
        unit_f = max(self.tile_pf.values()) * 1e-12
        ceiling_corner, ceiling_f = model.decap_ceiling_worst(self.spec)
        most = min(UNITS_MOST, math.floor(ceiling_f / unit_f))
        if most < 1:
            raise OptimiseError(f"one decapunit ({unit_f * 1e12:.2f} pF) is above the resonance bound of "
                                f"{ceiling_f * 1e12:.1f} pF at {ceiling_corner}")

        # charge rule, the search's starting value and never a bound
        droop_rows = [row.name for row in self.rows if row.bench == "droop"]
        droop = self.spec.corner(self.binding[droop_rows[0]] if droop_rows else "ff")
        charge = (droop.params["cload"] + droop.params["csig"]) * droop.vdd
        start_f = model.decap_starting_value(charge, droop.vdd)
        start = max(1, math.ceil(start_f / unit_f))
        self.unit_f = unit_f
        self.units_most = most
        self.unit_steps = [count for count in UNIT_STEPS if count < most] + [most]
        self.decap = {"unit_pf": round(unit_f * 1e12, 4), "ceiling_pf": round(ceiling_f * 1e12, 2),
                      "ceiling_corner": ceiling_corner, "ceiling_units": most,
                      "charge_rule_pf": round(start_f * 1e12, 2), "charge_rule_units": start,
                      "charge_rule_above_ceiling": start > most}
        self.log(f"decap: unit {unit_f * 1e12:.2f} pF, resonance bound {most} units, charge rule {start} units")
        return min(range(len(self.unit_steps)), key=lambda index: abs(self.unit_steps[index] - min(start, most)))

    # ----------------------------------------------------------------------
    # DC rows by one batch at ss
    # ----------------------------------------------------------------------

    def dc_start(self, segments):
        """First finger counts from the model's on-resistance at ss, eq. 2 and 3, with the band."""
        corner = self.spec.corner(DC_CORNER)
        params = corner.params
        counts = {}
        for kind, figure, series in (("p", "voh_drop_v", params["rvdd"] + params["rsig"]),
                                     ("n", "vol_v", params["rvss"] + params["rsig"])):
            row = next((row for row in self.rows if row.figure == figure and row.high is not None), None)
            if row is None:
                counts[kind] = 1
                continue
            rp = self.tools.on_resistance(corner, kind, REFERENCE_UM, self.template["length_um"])
            room = row.high / row.band / params["iload"] - series
            most = self.widest(kind, segments)
            if room <= 0:
                counts[kind] = most
                continue
            counts[kind] = max(1, min(most, math.ceil(rp * REFERENCE_UM / room / (FINGER_UM * segments))))
        return counts

    def dc_least(self, table, side):
        """Least count of the table from which every larger count meets its side's DC rows."""
        figure = "voh_drop_v" if side == "p" else "vol_v"
        rows = [row for row in self.rows if row.figure == figure]
        counts = sorted(table)
        least = None
        for count in reversed(counts):
            if any(shortfall(row, table[count].get(figure) if isinstance(table[count], dict) else None) > 0
                   for row in rows):
                break
            least = count
        return least

    def dc_fingers(self, segments):
        """Least finger counts on each side that meet the DC rows at ss."""
        start = self.dc_start(segments)
        tables = {"p": {}, "n": {}}
        low = {side: max(1, start[side] - DC_WINDOW[0]) for side in "pn"}
        high = {side: start[side] + DC_WINDOW[1] for side in "pn"}
        for _ in range(DC_ROUNDS):
            wanted = {side: [count for count in range(low[side], high[side] + 1) if count not in tables[side]]
                      for side in "pn"}
            size = max(len(wanted["p"]), len(wanted["n"]))
            if size:
                pairs = [(wanted["p"][min(index, len(wanted["p"]) - 1)] if wanted["p"] else low["p"],
                          wanted["n"][min(index, len(wanted["n"]) - 1)] if wanted["n"] else low["n"])
                         for index in range(size)]
                self.dc_batch(segments, pairs, tables, "DC table")

            settled = True
            for side in "pn":
                least = self.dc_least(tables[side], side)
                counts = sorted(tables[side])
                if least is None:
                    low[side], high[side] = counts[-1] + 1, counts[-1] + DC_WINDOW[0] + DC_WINDOW[1]
                    settled = False
                elif least == counts[0] and least > 1:
                    low[side], high[side] = max(1, least - DC_WINDOW[0] - DC_WINDOW[1]), least - 1
                    settled = False
            if settled:
                self.dc_table[segments] = tables
                return {side: self.dc_least(tables[side], side) for side in "pn"}
        self.dropped[segments] = f"the DC rows did not settle in {DC_ROUNDS} DC batches"
        return None

    def dc_batch(self, segments, pairs, tables, note):
        """One DC batch at ss of the (p, n) finger pairs, entered in each side's table."""
        probes = [Candidate(segments, p, n, self.template["p_ladder"]["resistor_um"],
                            self.template["n_ladder"]["resistor_um"], 1) for p, n in pairs]
        self.simulate([("dc", DC_CORNER, probes, f"N {segments}, {note}")], keep=self.reserve())
        self.probes += probes
        for probe in probes:
            found = probe.runs[(DC_CORNER, "dc")]
            tables["p"].setdefault(probe.p_fingers, found)
            tables["n"].setdefault(probe.n_fingers, found)

    def dc_cover(self, segments, low, high):
        """DC figures of every count from low to high of each side, in one more batch where
        the table lacks some."""
        tables = self.dc_table[segments]
        wanted = {side: [count for count in range(low[side], high[side] + 1) if count not in tables[side]]
                  for side in "pn"}
        size = max(len(wanted["p"]), len(wanted["n"]))
        if size:
            pairs = [(wanted["p"][min(index, len(wanted["p"]) - 1)] if wanted["p"] else low["p"],
                      wanted["n"][min(index, len(wanted["n"]) - 1)] if wanted["n"] else low["n"])
                     for index in range(size)]
            self.dc_batch(segments, pairs, tables, "DC room")

    # ----------------------------------------------------------------------
    # Widths: the larger of the DC least and the edge least
    # ----------------------------------------------------------------------

    def widest(self, side, segments):
        """Most fingers a segment that the sizing check accepts at N."""
        return widest_fingers(self.spec.kit, side, FINGER_UM, segments)

    def edge_rows(self, side):
        figures = ("rise_ns", "tplh_ns") if side == "p" else ("fall_ns", "tphl_ns")
        return [row for row in self.rows if row.bench == "edge" and row.figure in figures and row.high is not None]

    def edge_excess(self, figures, side, scale=None):
        """Summed excess of the model's figures over a side's edge rows with their band and
        no margin, each scaled by scale (figure -> simulated over model) where given; 0 when
        they hold."""
        scale = scale or {}
        excess = 0.0
        for row in self.edge_rows(side):
            value = (figures or {}).get(row.figure)
            if not _finite(value):
                return math.inf
            excess += max(0.0, value * scale.get(row.figure, 1.0) * row.band / row.high - 1)
        return excess

    def edge_passes(self, figures, side, scale=None):
        return self.edge_excess(figures, side, scale) == 0

    def edge_model_least(self, segments, floor, scale=None):
        """Least fingers of each side, from floor up to the widest, at which the model's edge
        rows hold with the shortest ladders, the other side at its floor, and the sides
        that hold nowhere. The delays grow again on wide drivers, where the ladder's RC
        takes over, so the count grows by about a tenth until the rows hold and is then
        bisected back. A side that holds nowhere gets the count of its least excess."""
        scale = scale or {}
        found, nowhere = {}, set()
        for side in "pn":
            most = self.widest(side, segments)

            def excess(count):
                fingers = dict(floor, **{side: count})
                probe = Candidate(segments, fingers["p"], fingers["n"], self.grid[0], self.grid[0], 1)
                return self.edge_excess(self.predict(probe), side, scale.get(side))

            tried = {}
            missed, count, least = floor[side] - 1, floor[side], None
            while least is None:
                tried[count] = excess(count)
                if tried[count] == 0:
                    least = count
                elif count >= most:
                    break
                else:
                    missed, count = count, min(most, max(count + 1, math.ceil(count * 1.1)))
            if least is None:
                found[side] = min(tried, key=lambda count: (tried[count], count))
                nowhere.add(side)
                continue
            while least - missed > 1:
                middle = (least + missed) // 2
                if excess(middle) == 0:
                    least = middle
                else:
                    missed = middle
            found[side] = least
        return found, nowhere

    def edge_least(self, segments, start, nowhere=()):
        """The model's edge least, confirmed by a simulated edge run at ss with the shortest
        ladders. Where the run misses a side's rows, the model is scaled by the run's figures
        over its own and that side's least found again, at most EDGE_RUNS runs. A side that
        the model holds nowhere is run once at its least excess. Returns the fingers, or
        None with the N's drop reason set."""
        most = {side: self.widest(side, segments) for side in "pn"}
        fingers = dict(start)
        corner = next((self.binding[row.name] for row in self.rows if row.bench == "edge"), SCREEN_CORNER)
        tried = []
        for _ in range(EDGE_RUNS):
            probe = Candidate(segments, fingers["p"], fingers["n"], self.grid[0], self.grid[0], 1)
            self.simulate([("edge", corner, [probe], f"N {segments}, edge least")], keep=self.reserve())
            self.probes.append(probe)
            found = probe.runs[(corner, "edge")]
            if not isinstance(found, dict):
                self.dropped[segments] = (f"the edge run at {corner} with {fingers['p']}/{fingers['n']} fingers "
                                          f"failed: {found}")
                return None
            missed = {side: [row for row in self.edge_rows(side) if shortfall(row, found[row.figure]) > 0]
                      for side in "pn"}
            tried.append(f"{fingers['p']}/{fingers['n']} fingers: " + ", ".join(
                f"{row.name} {found[row.figure]:.3g}" for side in "pn" for row in self.edge_rows(side)))
            self.widths.setdefault(segments, {})["edge_runs"] = tried
            if not missed["p"] and not missed["n"]:
                return fingers
            if any(missed[side] and side in nowhere for side in "pn"):
                self.dropped[segments] = (f"the model meets the edge rows at {corner} at no accepted width, and "
                                          f"the run at its least excess misses, tried {'; '.join(tried)}")
                return None
            if any(missed[side] and fingers[side] >= most[side] for side in "pn"):
                self.dropped[segments] = (f"the edge rows miss at {corner} with the widest accepted driver, "
                                          f"tried {'; '.join(tried)}")
                return None

            # the model scaled to this run, each missed side from one finger more
            figures = self.predict(probe) or {}
            scale, floor = {}, dict(fingers)
            for side in "pn":
                if missed[side]:
                    scale[side] = {row.figure: found[row.figure] / figures[row.figure]
                                   if _finite(figures.get(row.figure)) and figures[row.figure] > 0 else math.inf
                                   for row in self.edge_rows(side)}
                    floor[side] = fingers[side] + 1
            stepped, nowhere = self.edge_model_least(segments, floor, scale)
            nowhere = {side for side in nowhere if missed[side]}
            if nowhere:
                self.dropped[segments] = (f"the model scaled to the edge run at {corner} meets the "
                                          f"{'/'.join(sorted(nowhere))} side's edge rows at no accepted width, "
                                          f"tried {'; '.join(tried)}")
                return None
            fingers = {side: stepped[side] if missed[side] else fingers[side] for side in "pn"}
        self.dropped[segments] = (f"the edge rows still miss at {corner} after {EDGE_RUNS} edge runs, "
                                  f"tried {'; '.join(tried)}")
        return None

    @staticmethod
    def room(least, dc_least):
        """Fingers above a side's least in its search. Where the DC rows set the least, the
        edges have slack for longer ladders at that width. Where the edge rows set it, each
        step of stagger costs width, so the room grows with the least."""
        if least <= dc_least:
            return FINGER_ROOM
        return max(FINGER_ROOM, math.ceil(ROOM_SHARE * least))

    def least_fingers(self, segments):
        """Least fingers of each side, the larger of the DC least and the edge least, and the
        top of the search's room above it; None when the N is dropped."""
        dc = self.dc_fingers(segments)
        if dc is None:
            return None
        most = {side: self.widest(side, segments) for side in "pn"}
        self.widths[segments] = {"dc_least": dict(dc), "widest": most}
        for side in "pn":
            if dc[side] > most[side]:
                self.dropped[segments] = (f"the DC rows need {dc[side]} {side}fet fingers a segment, past the "
                                          f"widest accepted {most[side]}")
                return None
        model_least, nowhere = self.edge_model_least(segments, dc)
        self.widths[segments]["edge_model_least"] = dict(model_least)
        least = self.edge_least(segments, model_least, nowhere)
        if least is None:
            return None
        top = {side: min(most[side], least[side] + self.room(least[side], dc[side])) for side in "pn"}
        self.dc_cover(segments, least, top)
        self.widths[segments].update({"least": dict(least), "top": top})
        return least, top

    # ----------------------------------------------------------------------
    # Model screen
    # ----------------------------------------------------------------------

    def predict(self, candidate):
        """Model figures at ss, or None when the model gives none."""
        try:
            return self.tools.screen(candidate.sizing(self.template))
        except (model.ModelError, netlist.SizingError) as error:
            self.model_failures += 1
            self.log(f"  model, N {candidate.segments}, {candidate.p_fingers}/{candidate.n_fingers} fingers, "
                     f"ladders {candidate.p_ladder_um:g}/{candidate.n_ladder_um:g} um: {error}")
            return None

    def screen_excess(self, figures, sides=("p", "n")):
        """Model excess over the edge rows with band and margin, of the given ladder sides."""
        excess = 0.0
        for row in self.rows:
            if row.bench != "edge" or row.high is None:
                continue
            side = "p" if row.figure in ("rise_ns", "tplh_ns") else "n"
            if side not in sides:
                continue
            value = figures.get(row.figure)
            if not _finite(value):
                excess += PENALTY
            else:
                excess += max(0.0, value * row.band / (row.high * (1 + SCREEN_MARGIN)) - 1)
        return excess

    def resonance_excess(self, candidate, decap_f=None):
        """Model resonance with the candidate's units, or with decap_f, at each resonance
        row's binding corner."""
        decap_f = candidate.units * self.unit_f if decap_f is None else decap_f
        excess = 0.0
        for row in self.rows:
            if row.figure != "resonance_mhz" or row.low is None:
                continue
            corner = self.spec.corner(self.binding[row.name])
            inductance = corner.params["lvdd"] + corner.params["lvss"]
            mhz = model.resonance_hz(inductance, corner.params["cdie"] + decap_f) / 1e6
            excess += max(0.0, row.low * (1 - SCREEN_MARGIN) * row.band / mhz - 1)
        return excess

    def screen(self, candidate):
        """Reason the model already fails the candidate, or '' when it goes on to ngspice."""
        resonance = self.resonance_excess(candidate)
        if resonance > 0:
            return resonance, "model resonance below the band"
        figures = self.predict(candidate)
        if figures is None:
            return 0.0, ""
        excess = self.screen_excess(figures)
        return (excess, "model edges past the band and margin") if excess > 0 else (0.0, "")

    def ladder_bounds(self, segments, fingers):
        """Longest grid ladders that the screen passes at the least fingers, bisected on both sides at once."""
        low = {"p": 0, "n": 0}
        high = {"p": len(self.grid), "n": len(self.grid)}
        probe = Candidate(segments, fingers["p"], fingers["n"], self.grid[0], self.grid[0], 1)
        figures = self.predict(probe)
        if figures is None:
            return None
        for side in "pn":
            if self.screen_excess(figures, (side,)) > 0:
                return None
        while any(high[side] - low[side] > 1 for side in "pn"):
            middle = {side: (low[side] + high[side]) // 2 if high[side] - low[side] > 1 else low[side]
                      for side in "pn"}
            probe.p_ladder_um, probe.n_ladder_um = self.grid[middle["p"]], self.grid[middle["n"]]
            figures = self.predict(probe)
            for side in "pn":
                if high[side] - low[side] <= 1:
                    continue
                if figures is not None and self.screen_excess(figures, (side,)) == 0:
                    low[side] = middle[side]
                else:
                    high[side] = middle[side]
        return low

    # ----------------------------------------------------------------------
    # Objective of one population, one batch a bench at its binding corner
    # ----------------------------------------------------------------------

    def candidate(self, segments, column):
        """The candidate of one scipy column: fingers, ladder indices, unit step, then a Cf
        index for each ladder whose Cf enters the search at this N."""
        values = [int(round(value)) for value in column]
        cf = {"p": 0.0, "n": 0.0}
        extra = iter(values[5:])
        for side in "pn":
            if self.cf.get(segments, {}).get(side, (False, ""))[0]:
                cf[side] = self.cf_steps[next(extra)]
        top = self.top.get(segments, {"p": values[0], "n": values[1]})
        found = Candidate(segments, min(values[0], top["p"]), min(values[1], top["n"]), self.grid[values[2]],
                          self.grid[values[3]], self.unit_steps[values[4]], cf["p"], cf["n"])
        return self.archive.setdefault(found.key(), found)

    def cf_decision(self, segments, fingers, ladders):
        """For each ladder, whether its Cf enters the search at N and why. It enters only
        where the screen still passes the longest drawn Rg, so that Rg alone cannot reach
        the longest stagger that the edge rows allow."""
        top = len(self.grid) - 1
        longest = Candidate(segments, fingers["p"], fingers["n"], self.grid[top], self.grid[top], 1)
        bound = Candidate(segments, fingers["p"], fingers["n"], self.grid[ladders["p"]], self.grid[ladders["n"]], 1)
        most, need = self.predict(longest) or {}, self.predict(bound) or {}
        found = {}
        for side in "pn":
            most_ns, need_ns = most.get(f"stagger_{side}_ns"), need.get(f"stagger_{side}_ns")
            stagger = (f"{most_ns:.2f} ns" if _finite(most_ns) else "no model figure")
            if ladders[side] >= top:
                found[side] = (len(self.cf_steps) > 1,
                               f"the longest drawn Rg of {self.grid[top]:g} um gives {stagger} of stagger at ss and "
                               "the edge rows allow more, so Cf enters the search"
                               + ("" if len(self.cf_steps) > 1 else ", but the kit draws no Cf"))
            elif _finite(most_ns) and _finite(need_ns) and need_ns > 0:
                found[side] = (False,
                               f"Rg of {self.grid[ladders[side]]:g} um reaches the longest stagger that the edge rows "
                               f"allow at ss ({need_ns:.2f} ns), and the longest drawn {self.grid[top]:g} um gives "
                               f"{most_ns:.2f} ns, {most_ns / need_ns:.1f} times that, so Cf stays zero")
            else:
                found[side] = (False, f"Rg of {self.grid[ladders[side]]:g} um reaches the longest stagger that the "
                                      f"edge rows allow at ss, short of the longest drawn {self.grid[top]:g} um, "
                                      "so Cf stays zero")
        return found

    def dc_figures(self, candidate):
        tables = self.dc_table[candidate.segments]
        p = tables["p"].get(candidate.p_fingers)
        n = tables["n"].get(candidate.n_fingers)
        if not isinstance(p, dict) or not isinstance(n, dict):
            return "no DC table entry"
        return {"voh_drop_v": p["voh_drop_v"], "vol_v": n["vol_v"]}

    def evaluate(self, segments, candidates, keep):
        """Screens and simulates the candidates not yet judged, and sets each one's objective."""
        unique = {candidate.key(): candidate for candidate in candidates}
        fresh = [candidate for candidate in unique.values() if math.isnan(candidate.objective)]
        passing = []
        for candidate in fresh:
            candidate.runs[(DC_CORNER, "dc")] = self.dc_figures(candidate)
            excess, reason = self.screen(candidate)
            if reason:
                candidate.screened = reason
                candidate.objective = PENALTY_UM2 * (1 + excess)
            else:
                passing.append(candidate)

        if passing:
            requests = [(bench, corner, passing, f"N {segments}") for bench, corner in self.pairs]

            # areas are drawn while ngspice runs
            with ThreadPoolExecutor(1) as side:
                pending = side.submit(self.simulate, requests, False, keep)
                for candidate in passing:
                    candidate.area_um2 = self.tools.area(self.area_sizing(candidate))
                pending.result()

        for candidate in passing:
            excess = self.binding_excess(candidate)
            candidate.objective = self.tie_weight(candidate) if excess == 0 else PENALTY_UM2 * (1 + excess)

    def tie_weight(self, candidate):
        """Area raised by at most half of TIE_SHARE with the larger dI/dt ratio at the
        binding corner, so that equal areas part by dI/dt and no area step is undone."""
        found = candidate.runs.get((self.binding_didt(), "didt"))
        ratios = [found.get(name) for name in ("ratio", "vss_ratio")] if isinstance(found, dict) else []
        share = min(1.0, max(ratios)) if ratios and all(_finite(ratio) for ratio in ratios) else 1.0
        return candidate.area_um2 * (1 + TIE_SHARE / 2 * share)

    def search_segments(self, segments, start_step, keep):
        try:
            self._search_segments(segments, start_step, keep)
        except OutOfRuns as error:
            self.stopped[segments] = str(error)
            self.log(f"N {segments}: search stopped, {error}")

    def _search_segments(self, segments, start_step, keep):
        found = self.least_fingers(segments)
        if found is None:
            return
        fingers, top = found
        ladders = self.ladder_bounds(segments, fingers)
        if ladders is None:
            self.dropped[segments] = (f"the model misses the edge rows with the shortest ladders at the least "
                                      f"fingers {fingers['p']}/{fingers['n']}, which the edge run holds")
            return
        self.log(f"N {segments}: least fingers {fingers['p']}/{fingers['n']} (DC "
                 f"{self.widths[segments]['dc_least']['p']}/{self.widths[segments]['dc_least']['n']}), room up to "
                 f"{top['p']}/{top['n']}, model ladders up to "
                 f"{self.grid[ladders['p']]:g}/{self.grid[ladders['n']]:g} um")

        # A side at the widest gets a bound of one more, which candidate() takes back.
        self.top[segments] = top
        self.cf[segments] = self.cf_decision(segments, fingers, ladders)
        bounds = [(fingers["p"], max(top["p"], fingers["p"] + 1)), (fingers["n"], max(top["n"], fingers["n"] + 1)),
                  (0, max(ladders["p"], 1)), (0, max(ladders["n"], 1)), (0, max(len(self.unit_steps) - 1, 1))]
        first = [fingers["p"], fingers["n"], ladders["p"], ladders["n"], start_step]
        for side in "pn":
            if self.cf[segments][side][0]:
                bounds.append((0, len(self.cf_steps) - 1))
                first.append(0)
        self.variables[segments] = len(bounds)

        def objective(columns):
            columns = numpy.atleast_2d(numpy.asarray(columns).T).T
            found = [self.candidate(segments, column) for column in columns.T]
            self.evaluate(segments, found, keep)
            return numpy.array([candidate.objective for candidate in found])

        differential_evolution(objective, bounds, integrality=[True] * len(bounds), vectorized=True,
                               updating="deferred", popsize=POPSIZE,
                               maxiter=generations(len(bounds), len(self.corners)), seed=SEED + segments,
                               polish=False, init="latinhypercube", x0=first)
        self.sweep(segments, ladders, keep)

    def sweep(self, segments, ladders, keep):
        """The least-area point of N again with longer ladders up to the model's and with fewer
        units, each of them also without its Cf, in one batch a bench. Ladders below about 8 um leave the
        area alone, and the tie-break wants the least dI/dt among equal areas."""
        found = self.feasible(segments)
        if not found:
            return
        base = min(found, key=lambda candidate: candidate.objective)
        start = {"p": self.grid.index(base.p_ladder_um), "n": self.grid.index(base.n_ladder_um)}
        points = []
        for step in range(1, SWEEP + 1):
            index = {side: start[side] + round(max(0, ladders[side] - start[side]) * step / SWEEP) for side in "pn"}
            points.append(self.candidate(segments, [base.p_fingers, base.n_fingers, index["p"], index["n"],
                                                    self.unit_steps.index(base.units)] + self.cf_columns(base)))
        for step in range(max(0, self.unit_steps.index(base.units) - SWEEP), self.unit_steps.index(base.units)):
            points.append(self.candidate(segments, [base.p_fingers, base.n_fingers, start["p"], start["n"], step]
                                         + self.cf_columns(base)))

        # A Cf costs area, so every point is also tried with each searched Cf at zero. The
        # twins share the batch's netlist shape and add no run.
        columns = self.cf_columns(base)
        if any(columns):
            twins = [self.candidate(segments, [point.p_fingers, point.n_fingers, self.grid.index(point.p_ladder_um),
                                               self.grid.index(point.n_ladder_um), self.unit_steps.index(point.units)]
                                    + [0] * len(columns)) for point in [base] + points]
            points += twins
        self.evaluate(segments, points, keep)

    def cf_columns(self, candidate):
        """The Cf indices of a candidate in the order of its N's scipy columns."""
        return [self.cf_steps.index(getattr(candidate, f"{side}_cf_ff")) for side in "pn"
                if self.cf.get(candidate.segments, {}).get(side, (False, ""))[0]]

    # ----------------------------------------------------------------------
    # Whole search
    # ----------------------------------------------------------------------

    def feasible(self, segments=None):
        return [candidate for candidate in self.archive.values()
                if (segments is None or candidate.segments == segments) and not candidate.screened
                and _finite(candidate.area_um2) and math.isfinite(candidate.objective)
                and candidate.objective < PENALTY_UM2]

    def ties(self, candidates):
        if not candidates:
            return []
        least = min(candidate.area_um2 for candidate in candidates)
        return [candidate for candidate in candidates if candidate.area_um2 <= least * (1 + TIE_SHARE)]

    def run(self):
        find_kit(self.spec.kit)
        if self.max_runs < self.reserve() + SEARCH_LEAST:
            raise OutOfRuns(f"the run bound of {self.max_runs} leaves fewer than {SEARCH_LEAST} runs for the search "
                            f"beside the {self.reserve()} kept for the finalists, the re-run and the faults")
        planned = stated_bound({segments: BASE_VARIABLES for segments in SEGMENTS}, len(self.corners))
        if planned["total"] > MAX_RUNS:
            raise OptimiseInputError(f"the stated run bound of {planned['total']} runs passes the kit's {MAX_RUNS}")
        start_step = self.decap_range()
        self.tools.prepare_screen(self.template, self.grid)

        # each N by its own scipy search at the binding corners
        for number, segments in enumerate(SEGMENTS):
            left = len(SEGMENTS) - number
            share = (self.max_runs - self.reserve() - self.tools.runs) // left
            keep = self.max_runs - self.tools.runs - share
            self.search_segments(segments, start_step, keep)
            found = self.feasible(segments)
            if found:
                self.log(f"N {segments}: {len(found)} candidates meet the binding rows, least area "
                         f"{min(candidate.area_um2 for candidate in found):.0f} um2")
            elif segments not in self.dropped:
                least, top = self.widths.get(segments, {}).get("least"), self.top.get(segments)
                tried = (f", tried {least['p']} to {top['p']} pfet and {least['n']} to {top['n']} nfet fingers "
                         "a segment" if least and top else "")
                self.dropped[segments] = "no candidate met the rows at their binding corners" + tried

        everything = self.feasible()
        if not everything:
            stopped = " (searches stopped at the run bound)" if self.stopped else ""
            missed = self.width_misses()
            widths = (f"no accepted width meets {'; '.join(missed)}, each the best over every simulated "
                      "candidate; ") if missed else ""
            raise OptimiseError(f"no candidate meets the rows at their binding corners{stopped}: {widths}"
                                + self._summary())

        # peak dI/dt at ff of each N's ties
        requests = []
        for segments in SEGMENTS:
            tied = sorted(self.ties(self.feasible(segments)), key=lambda candidate: (
                candidate.p_cf_ff + candidate.n_cf_ff > 0, candidate.peak_didt(self.binding_didt()),
                candidate.area_um2))[:TIE_MOST]
            if tied:
                requests.append(("didt", DIDT_CORNER, tied, f"N {segments}, ties"))
        self.simulate(requests, keep=self.reserve() - len(SEGMENTS))
        for segments in SEGMENTS:
            tied = [candidate for candidate in self.ties(self.feasible(segments))
                    if math.isfinite(candidate.peak_didt())]
            if tied:
                self.best[segments] = min(tied, key=tie_key)
            elif self.feasible(segments):
                self.best[segments] = min(self.feasible(segments), key=lambda candidate: candidate.area_um2)

        # finalists at every corner, tied ones by peak dI/dt at ff, then the rest by area
        ordered = sorted(self.ties(everything), key=tie_key)
        ordered += sorted((candidate for candidate in everything if candidate not in ordered),
                          key=lambda candidate: candidate.area_um2)
        chosen = None
        final = len(self.corners) * len(BENCHES)
        while ordered and chosen is None:
            segments = ordered[0].segments
            group = [candidate for candidate in ordered if candidate.segments == segments][:FINALISTS]
            ordered = [candidate for candidate in ordered if candidate not in group]
            requests = [(bench, corner, group, f"N {segments}, finalists")
                        for corner in self.corners for bench in BENCHES
                        if (bench, corner) == ("dc", DC_CORNER)
                        or not all(isinstance(candidate.runs.get((corner, bench)), dict) for candidate in group)]
            try:
                self.simulate(requests, keep=final + FAULT_RUNS + TILE_RUNS + self.bank_runs())
            except OutOfRuns as error:
                self.log(f"finalists stopped, {error}")
                break
            self.finalists += group
            chosen = choose(self.finalists, self.rows, self.corners)
        if chosen is None:
            raise OptimiseError("no finalist meets every row at every corner: " + self._summary(self.finalists))
        chosen = self.choose_tile(chosen)

        # the chosen point again, on the plain netlists in fresh folders
        again = Candidate(*chosen.key())
        again.area_um2 = chosen.area_um2
        self.simulate([(bench, corner, [again], "chosen point") for corner in self.corners for bench in BENCHES],
                      plain=True, keep=FAULT_RUNS + self.bank_runs())
        if again.excess(self.rows, self.corners) > 0:
            raise OptimiseError("the chosen point fails its re-run: " + self._summary([again]))
        return again

    # ----------------------------------------------------------------------
    # Tile side of the chosen point
    # ----------------------------------------------------------------------

    def tile_share(self, side):
        """Tile capacitance over the search tile's, from the MIM area with its edge growth."""
        grow = netlist.MIM[self.spec.kit]["grow_um"]
        return ((side + grow) / (self.search_tile + grow)) ** 2

    def area_sizing(self, candidate):
        """The candidate's sizing with its decap as the array of the smallest side that holds
        the same capacitance in at most UNITS_MOST tiles. The search's area is taken on it,
        so that a part of slewpad that the tall search tile would hide, a Cf row for one,
        still costs area, as it will once the tile side is chosen."""
        sizing = candidate.sizing(self.template)
        for side in sorted(self.tile_sides):
            count = math.ceil(candidate.units / self.tile_share(side) - 1e-9)
            if count <= UNITS_MOST:
                sizing["decaptile"] = {"side_um": side}
                sizing["decap_tiles"] = count
                break
        return sizing

    def tile_counts(self, chosen):
        """Counts of each side to estimate: one tile, and the count of the chosen point's
        capacitance."""
        counts = {}
        for side in self.tile_sides:
            same = min(self.units_most_of(side), math.ceil(chosen.units / self.tile_share(side) - 1e-9))
            counts[side] = sorted({1, max(1, same)})
        return counts

    def units_most_of(self, side):
        """Most tiles of a side under the resonance bound, and at most UNITS_MOST."""
        if "ceiling_pf" not in self.decap:
            return UNITS_MOST
        largest = max(self.tile_pf.values()) * self.tile_share(side)
        return min(UNITS_MOST, max(1, math.floor(self.decap["ceiling_pf"] / largest)))

    def tile_least(self, side, counts, estimated):
        """Least count of a side whose estimated droop meets the droop rows at every corner and
        whose capacitance keeps the model resonance in the band, or None."""
        rows = [row for row in self.rows if row.bench == "droop"]
        for count in counts:
            values = estimated[(side, count)]
            if all(shortfall(row, values.get(corner)) == 0 for row in rows for corner in self.corners) \
                    and self.resonance_excess(None, count * max(self.tile_pf.values()) * 1e-12
                                              * self.tile_share(side)) == 0:
                return count
        return None

    def choose_tile(self, chosen):
        """The chosen point with the tile side of least clkout area: for each side its least
        count by the droop estimate at every corner, then one ff droop run a side."""
        for corner in self.corners:
            if corner not in self.tile_pf:
                self.tile_pf[corner] = self.tools.unit_pf(self.template, corner)
        counts = self.tile_counts(chosen)
        pairs = [(side, count) for side in self.tile_sides for count in counts[side]]
        currents = self.tools.currents(chosen.sizing(self.template), self.corners)
        capacitances = {corner: [count * self.tile_pf[corner] * 1e-12 * self.tile_share(side)
                                 for side, count in pairs] for corner in self.corners}
        found = self.tools.estimates(currents, capacitances)
        estimated = {pair: {corner: found[corner][index] for corner in self.corners}
                     for index, pair in enumerate(pairs)}

        group = []
        for side in self.tile_sides:
            count = self.tile_least(side, counts[side], estimated)
            if count is None:
                continue
            option = Candidate(*chosen.key()[:5], count, chosen.p_cf_ff, chosen.n_cf_ff, side)
            option.area_um2 = self.tools.area(option.sizing(self.template))
            group.append(option)
        rows = [row for row in self.rows if row.bench == "droop"]
        corner = self.binding[rows[0].name] if rows else "ff"
        self.simulate([("droop", corner, group, "tile sides")], plain=True,
                      keep=FAULT_RUNS + self.bank_runs() + len(self.corners) * len(BENCHES))
        holding = [option for option in group if all(shortfall(row, option.value(corner, row)) == 0 for row in rows)]

        self.tile = {"search_side_um": self.search_tile, "estimated_pct": {
            f"{side:g} um x {count}": {corner: _rounded(value, 4) for corner, value in values.items()
                                       if _finite(value)} for (side, count), values in estimated.items()},
            "ff_droop_pct": {f"{option.tile_um:g} um x {option.units}": _rounded(option.value(corner, rows[0]), 4)
                             for option in group} if rows else {},
            "area_um2": {f"{option.tile_um:g} um x {option.units}": _rounded(option.area_um2, 2) for option in group}}
        if not holding:
            self.tile["reason"] = "no side's estimate and ff run held the droop rows, so the search tile stays"
            kept = Candidate(*chosen.key()[:8], self.search_tile)
            kept.runs = chosen.runs
            kept.area_um2 = self.tools.area(kept.sizing(self.template))
            return kept
        best = min(holding, key=lambda option: (option.area_um2, -option.tile_um))
        self.tile["side_um"], self.tile["tiles"] = best.tile_um, best.units
        self.tile["reason"] = (f"{best.units} tile{'s' if best.units > 1 else ''} of {best.tile_um:g} um, the least "
                               f"clkout area among the sides whose estimate holds the droop rows at every corner and "
                               f"whose ff droop run holds them")
        self.log(f"decap tile: {self.tile['reason']}, {best.area_um2:.0f} um2")
        return best

    def width_misses(self):
        """Each edge, delay and DC row that no simulated candidate meets at its binding
        corner, with the best figure found; these are the rows that width improves."""
        simulated = list(self.archive.values()) + self.probes
        found = []
        for row in self.rows:
            if row.bench not in ("edge", "dc"):
                continue
            corner = self.binding[row.name]
            values = [value for value in (candidate.value(corner, row) for candidate in simulated) if _finite(value)]
            if not values:
                found.append(f"{row.name} (no simulated figure at {corner})")
                continue
            best = min(values, key=lambda value: shortfall(row, value))
            if shortfall(row, best) > 0:
                limit = f"at most {row.high:g}" if row.high is not None else f"at least {row.low:g}"
                found.append(f"{row.name} {best:.4g} at {corner} ({limit} with the band {row.band:g})")
        return found

    def binding_didt(self):
        return next((self.binding[row.name] for row in self.rows if row.figure == "ratio"), DIDT_CORNER)

    @property
    def infeasible(self):
        return sum(1 for candidate in self.archive.values()
                   if candidate.screened or (math.isfinite(candidate.objective) and candidate.objective >= PENALTY_UM2))

    @property
    def screened_out(self):
        return sum(1 for candidate in self.archive.values() if candidate.screened)

    @property
    def simulated(self):
        return sum(1 for candidate in self.archive.values()
                   if not candidate.screened and math.isfinite(candidate.objective))

    def records(self):
        found = []
        for segments in SEGMENTS:
            if segments in self.best:
                candidate = self.best[segments]
                record = candidate.record()
                record["stagger_ns_ss"] = self.stagger(candidate)
                found.append(record)
            else:
                found.append({"segments": segments,
                              "dropped": self.dropped.get(segments) or self.stopped.get(segments, "not reached")})
        return found

    def stagger(self, candidate):
        """Fitted ladder stagger of each side at ss, from the screen's model."""
        try:
            figures = self.tools.screen(candidate.sizing(self.template))
        except (model.ModelError, netlist.SizingError):
            return None
        return {side: _rounded(figures.get(f"stagger_{side}_ns"), 4) for side in "pn"}

    def _summary(self, candidates=None):
        if candidates is None:
            candidates = sorted(self.archive.values(), key=lambda candidate: candidate.objective)
        parts = []
        for candidate in list(candidates)[:6]:
            failing = candidate.screened or "; ".join(self.failing(candidate, self.corners)) or "not simulated"
            parts.append(f"N {candidate.segments} {candidate.p_fingers}/{candidate.n_fingers} fingers "
                         f"({failing})")
        dropped = [f"N {segments}: {reason}" for segments, reason in sorted(self.dropped.items())]
        return ", ".join(parts + dropped) if parts or dropped else "no candidate"


# ==========================================================================
# Entry
# ==========================================================================

def template_for(kit):
    path = ROOT / "designs" / kit / "sizing.json"
    return netlist.load_sizing(path)


def _check_template(template, spec):
    if template.get("kit") != spec.kit:
        raise OptimiseInputError(f"the sizing form is for kit {template.get('kit')!r}, the specification for '{spec.kit}'")
    for key in ("length_um", "p_ladder", "n_ladder", "predriver", "decapunit"):
        if key not in template:
            raise OptimiseInputError(f"the sizing form has no '{key}'")
    low, high = FINGER_HOLE_UM
    if low <= FINGER_UM <= high:
        raise OptimiseError(f"finger width {FINGER_UM} um is inside {low} to {high} um")


def write_sizing(path, sizing):
    path = Path(path)
    if not path.parent.is_dir():
        raise netlist.OutputError(f"output folder {path.parent} does not exist")
    text = json.dumps(sizing, indent=2) + "\n"
    handle, scratch = tempfile.mkstemp(dir=path.parent, suffix=".json")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(scratch, path)
    return path


def fault_predictions(spec, sizing, tools, corners):
    """DR-8 predictions of saaslewpadsizer/faultpredict.py, every run counted by the tools."""
    try:
        return faultpredict.predict(spec, sizing, tools, list(corners))
    except Exception as error:
        raise OptimiseError(f"fault predictions: {error}") from None


def size(spec, out, max_runs=MAX_RUNS, template=None, tools=None, workers=WORKERS, command="", log=print,
         config=None):
    """Searches, re-runs the chosen point at every corner and writes the sizing and
    its netlists beside it; no file on failure."""
    find_kit(spec.kit)
    if isinstance(max_runs, bool) or not isinstance(max_runs, int) or not 1 <= max_runs <= MAX_RUNS:
        raise OptimiseInputError(f"--max-runs must be a count from 1 to {MAX_RUNS}, not {max_runs!r}")
    spec = with_config_corners(spec, config or config_for(spec.kit))
    template = template if template is not None else template_for(spec.kit)
    _check_template(template, spec)
    check_ranges(template)
    out = Path(out)
    if not out.parent.is_dir():
        raise netlist.OutputError(f"output folder {out.parent} does not exist")

    started = time.monotonic()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    scratch = None
    if tools is None:
        (ROOT / "build").mkdir(exist_ok=True)
        scratch = Path(tempfile.mkdtemp(prefix="size_", dir=ROOT / "build"))
        tools = Tools(spec, scratch, max_runs, workers, log)
    search = Search(spec, template, tools, max_runs, log)
    try:
        chosen = search.run()
        stagger = search.stagger(chosen)
        best = search.records()
    except (BudgetError, OutOfRuns) as error:
        raise OptimiseError(f"run bound reached before a point was chosen: {error}") from None
    except paramnet.ParamError as error:
        raise OptimiseError(f"parameterised decks: {error}") from None
    finally:
        # the screen's scaled device figures must not reach later model calls
        model.clear_cache()
    sizing = chosen.sizing(template)
    for side in "pn":
        entered, reason = search.cf.get(chosen.segments, {}).get(side, (False, "no Cf decision was made"))
        if entered:
            value = sizing[f"{side}_ladder"]["cf_fF"]
            reason += f", which chose {value:g} fF" if value else ", which chose none"
        sizing[f"{side}_ladder"]["cf_reason"] = reason

    # DR-8 fault predictions, under sizing["faults"]
    searched = tools.runs
    faults = fault_predictions(spec, sizing, tools, search.corners)
    predicted = tools.runs

    # the equal-droop bank of the chosen point, by the charge rule
    try:
        bank = refbank.record(refbank.simulate(spec, sizing, scratch or out.parent, corners=search.corners,
                                               runner=tools))
    except (refbank.BankError, RunError) as error:
        raise OptimiseError(f"refdroop bank: {error}") from None
    sizing["refdroop_bank"] = bank

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    mine = resource.getrusage(resource.RUSAGE_SELF)
    ngspice_seconds = (after.ru_utime + after.ru_stime) - (children.ru_utime + children.ru_stime)
    own_seconds = (mine.ru_utime + mine.ru_stime) - (own.ru_utime + own.ru_stime)

    sizing["source"] = command or "saaslewpadsizer size"
    sizing["search"] = {
        "method": f"scipy differential evolution a segment count (N = {SEGMENTS.start} to {SEGMENTS.stop - 1}) "
                  "on parameterised netlists, model screen at ss, candidates at each row's binding corner, "
                  "finalists and the chosen point at every corner",
        "runs": tools.runs,
        "search_runs": searched,
        "fault_runs": predicted - searched,
        "bank_runs": tools.runs - predicted,
        "max_runs": max_runs,
        "core_minutes": round(ngspice_seconds / 60, 2),
        "sizer_cpu_minutes": round(own_seconds / 60, 2),
        "wall_minutes": round((time.monotonic() - started) / 60, 2),
        "workers": workers,
        "failed_runs": tools.failed,
        "failed_candidates": tools.failed_candidates,
        "model_failures": search.model_failures,
        "candidates": len(search.archive),
        "simulated": search.simulated,
        "screened_out": search.screened_out,
        "infeasible": search.infeasible,
        "guard_band": dict(BANDS),
        "guard_band_basis": dict(BAND_BASIS),
        "screen_margin": SCREEN_MARGIN,
        "binding_corners": dict(search.binding),
        "corners": list(search.corners),
        "decap": search.decap,
        "decap_tile": search.tile,
        "area_um2": _rounded(chosen.area_um2, 2),
        "peak_didt_a_per_ns_ff": _rounded(chosen.peak_didt()),
        "stagger_ns_ss": stagger,
        "figures": {corner: {bench: chosen.runs[(corner, bench)] for bench in BENCHES} for corner in search.corners},
        "best_of_each_n": best,
        "run_bound": stated_bound({segments: search.variables.get(segments, BASE_VARIABLES)
                                   for segments in SEGMENTS}, len(search.corners)),
        "stopped": {str(segments): reason for segments, reason in search.stopped.items()},
        "widths": {str(segments): found for segments, found in search.widths.items()},
        "room": {"fingers_above_a_dc_least": FINGER_ROOM, "share_of_an_edge_least": ROOM_SHARE},
        "predriver_taper": {"form": PREDRIVER_FORM[spec.kit], "fanout_last": FANOUT_LAST,
                            "fanout_before": FANOUT_BEFORE, "fanout_pull": FANOUT_PULL,
                            "stage_most_um": stage_most_um(spec.kit)},
        "runs_folder": str(scratch) if scratch else None,
    }

    sizing["faults"] = faults

    check_ranges(sizing)
    for cell in netlist.CELLS:
        netlist.cell_lines(sizing, cell)
    write_sizing(out, sizing)
    for cell in netlist.CELLS:
        netlist.write(sizing, cell, str(out.parent))
    return sizing
