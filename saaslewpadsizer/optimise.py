# ==========================================================================
# optimise.py  least-area sizing of clkout with batch ngspice
# ==========================================================================

import copy
import json
import math
import os
import resource
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import model, netlist, ngspice
from .kits import kit as find_kit
from .ngspice import ROOT, BudgetError, RunError

# search space
SEGMENTS     = range(2, 9)
FINGER_UM    = 5.0
FINGERS_MOST = 40
LADDER_UM    = (0.55, 12.0)
LADDER_STEP  = 0.05
UNITS_MOST   = 64

# The kit's pfet model draws up to 1.9 times the current per um at these finger widths.
FINGER_HOLE_UM = (3.0, 3.3)

# The extracted edges and delays of the hand sizing are about 30 % slower than its schematic.
EDGE_BAND = 1.30
EDGE_ROWS = ("rise_ns", "fall_ns", "tplh_ns", "tphl_ns")

TIE_SHARE   = 0.02      # of the least area
PENALTY     = 10.0      # a failed or missing figure, in limits
MAX_RUNS    = 400
WORKERS     = 3
DC_ROUNDS   = 6
EDGE_ROUNDS = 2
FINALISTS   = 4

CORNERS = ("tt", "ss", "ff")
BENCHES = {
    "edge":  ("slewpad decapunit clkout", ("rise_ns", "fall_ns", "tplh_ns", "tphl_ns")),
    "dc":    ("slewpad decapunit clkout", ("voh_drop_v", "vol_v")),
    "droop": ("slewpad decapunit clkout", ("droop_pct",)),
    "pdn":   ("slewpad decapunit clkout", ("resonance_mhz",)),
    "didt":  ("slewpad refpad", ("slew_vdd_didt", "slew_vss_didt", "ratio", "vss_ratio")),
}

# corner that binds each bench's rows
BINDING = {"edge": "ss", "dc": "ss", "pdn": "ss", "droop": "ff", "didt": "ff"}


class OptimiseError(RuntimeError):
    pass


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
    """Rows that the loop judges; mismatch and refdroop rows stay with sign-off."""
    found = []
    for row in spec.binding_rows():
        bench, _, figure = row.figure.partition(".")
        if row.samples or bench not in BENCHES or figure not in BENCHES[bench][1]:
            continue
        band = EDGE_BAND if bench == "edge" and figure in EDGE_ROWS else 1.0
        found.append(Limit(row.name, bench, figure, row.min, row.max, band))
    if not found:
        raise OptimiseError(f"{spec.path}: no row of the edge, dc, droop, pdn or didt benches")
    return tuple(found)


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
    runs: dict = field(default_factory=dict)       # (corner, bench) -> figures or error text
    area_um2: float = math.inf

    def key(self):
        return (self.segments, self.p_fingers, self.n_fingers, self.p_ladder_um, self.n_ladder_um, self.units)

    def sizing(self, template):
        sizing = copy.deepcopy(template)
        sizing.pop("search", None)
        sizing["segments"] = self.segments
        sizing["pfet_segment"] = {"finger_um": FINGER_UM, "fingers": self.p_fingers}
        sizing["nfet_segment"] = {"finger_um": FINGER_UM, "fingers": self.n_fingers}
        sizing["p_ladder"] = dict(template["p_ladder"], resistor_um=self.p_ladder_um)
        sizing["n_ladder"] = dict(template["n_ladder"], resistor_um=self.n_ladder_um)
        sizing["decap_units"] = self.units
        return sizing

    def excess(self, rows, corners):
        """Summed shortfall of the rows at the given corners; a row's run not made counts as failed."""
        total = 0.0
        for corner in corners:
            for row in rows:
                found = self.runs.get((corner, row.bench))
                total += shortfall(row, found.get(row.figure) if isinstance(found, dict) else None)
        return total

    def peak_didt(self):
        """Larger of slewpad's VDD and VSS peaks at ff in A/ns, infinite when not simulated."""
        found = self.runs.get(("ff", "didt"))
        if not isinstance(found, dict):
            return math.inf
        values = [found.get("slew_vdd_didt"), found.get("slew_vss_didt")]
        return max(values) if all(_finite(value) for value in values) else math.inf

    def record(self, feasible):
        return {"segments": self.segments, "meets_binding_rows": feasible, "pfet_fingers": self.p_fingers, "nfet_fingers": self.n_fingers,
                "p_ladder_um": self.p_ladder_um, "n_ladder_um": self.n_ladder_um, "decap_units": self.units,
                "area_um2": round(self.area_um2, 2), "peak_didt_a_per_ns_ff": _rounded(self.peak_didt())}


def _rounded(value):
    return round(value, 6) if _finite(value) else None


def choose(candidates, rows, corners):
    """Least area among the candidates that meet every row; within TIE_SHARE of it the
    least peak dI/dt at ff, then the least area."""
    feasible = [candidate for candidate in candidates
                if candidate.excess(rows, corners) == 0 and _finite(candidate.area_um2)]
    if not feasible:
        return None
    least = min(candidate.area_um2 for candidate in feasible)
    close = [candidate for candidate in feasible if candidate.area_um2 <= least * (1 + TIE_SHARE)]
    return min(close, key=lambda candidate: (candidate.peak_didt(), candidate.area_um2))


# ==========================================================================
# Decks
# ==========================================================================

def bench_deck(spec, corner, sizing, bench):
    cells, _ = BENCHES[bench]
    path = ROOT / "benches" / f"{bench}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise OptimiseError(f"cannot read {path}: {error.strerror}") from None
    body = "\n".join(text.split("\n")[1:])
    if body.count(".include package.spice") != 1:
        raise OptimiseError(f"{path} does not include package.spice once")
    body = body.replace(".include package.spice", f".include {ROOT / 'benches' / 'package.spice'}")

    lines = [f"* optimiser {bench}, {corner}", ngspice.header(spec, corner) + ngspice.parameters(spec.corner(corner))]
    for cell in cells.split():
        lines += netlist.cell_lines(sizing, cell)
    return "\n".join(lines) + "\n" + body


# ==========================================================================
# Tools: ngspice through one counted batch
# ==========================================================================

class Tools:
    """Simulation, model and area for the search, every ngspice run through one Batch."""

    def __init__(self, spec, root, max_runs, workers=WORKERS):
        self.spec = spec
        self.root = Path(root)
        self.batch = ngspice.Batch(self.root / "runs", workers, max_runs, kit=spec.kit)
        self.limit = max_runs
        self.fit = model.load_fit()

    @property
    def runs(self):
        return self.batch.runs

    @property
    def failed(self):
        return self.batch.failed

    # model runs pass through here, so they count against the same bound
    def run(self, jobs):
        jobs = list(jobs)
        if self.batch.runs + len(jobs) > self.limit:
            raise BudgetError(f"{len(jobs)} more runs would pass the bound of {self.limit} ({self.batch.runs} used)")
        return self.batch.run(jobs)

    def simulate(self, jobs):
        """jobs of (key, sizing, corner, bench); results of (key, figures or exception)."""
        decks = [(key, bench_deck(self.spec, corner, sizing, bench), BENCHES[bench][1])
                 for key, sizing, corner, bench in jobs]
        return self.run(decks)

    def predict(self, sizing, corner):
        return model.predict(sizing, self.spec, corner, self, self.fit)

    def on_resistance(self, corner, kind, width_um, length_um):
        return model.on_resistance(self.spec, corner, kind, width_um, length_um, self)

    def area(self, sizing):
        from .layout import area_um2
        return area_um2(sizing, "clkout")

    def unit_pf(self, sizing, corner):
        folder = self.root / "cells"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "decapunit.spice"
        path.write_text("\n".join(netlist.cell_lines(sizing, "decapunit")))
        from .droop import unit_deck
        ((_, found),) = self.run([("unit", unit_deck(self.spec, corner, [path]), ("unit_pf",))])
        if isinstance(found, Exception):
            raise OptimiseError(f"decapunit capacitance at {corner}: {found}")
        return found["unit_pf"]


# ==========================================================================
# Search
# ==========================================================================

class Search:
    def __init__(self, spec, template, tools, max_runs, log=print):
        self.spec = spec
        self.template = template
        self.tools = tools
        self.max_runs = max_runs
        self.rows = limits(spec)
        self.log = log
        self.screen_failures = 0
        self.rejected = set()
        self.dropped = {}
        self.best = {}
        self.grid = [round(LADDER_UM[0] + index * LADDER_STEP, 2)
                     for index in range(int(round((LADDER_UM[1] - LADDER_UM[0]) / LADDER_STEP)) + 1)]

    # ----------------------------------------------------------------------
    # Runs
    # ----------------------------------------------------------------------

    def reserve(self):
        """Runs kept back for the chosen point's re-run at every corner."""
        return len(CORNERS) * len(BENCHES)

    def simulate(self, pairs, final=False):
        """Runs each (candidate, corner, bench) not yet run; a failed run stays as its error text."""
        wanted = [(candidate, corner, bench) for candidate, corner, bench in pairs
                  if final or (corner, bench) not in candidate.runs]
        if not wanted:
            return
        room = self.max_runs - self.tools.runs - (0 if final else self.reserve())
        if len(wanted) > room:
            raise BudgetError(f"{len(wanted)} more runs would pass the bound of {self.max_runs} "
                              f"({self.tools.runs} used, {self.reserve()} kept for the final re-run)")
        jobs = [(index, candidate.sizing(self.template), corner, bench)
                for index, (candidate, corner, bench) in enumerate(wanted)]
        for index, found in self.tools.simulate(jobs):
            candidate, corner, bench = wanted[index]
            if isinstance(found, Exception):
                candidate.runs[(corner, bench)] = str(found)[:300]
                continue
            figures = BENCHES[bench][1]
            if not all(_finite(found.get(figure)) for figure in figures):
                candidate.runs[(corner, bench)] = f"figures missing or not finite: {found}"
                continue
            candidate.runs[(corner, bench)] = dict(found)

    @property
    def infeasible(self):
        return len(self.rejected)

    def reject(self, candidate, where):
        """Counts each simulated point that misses a row once a stage."""
        self.rejected.add((candidate.key(), where))

    def judge(self, candidate, corners=None):
        """Shortfall at each row's binding corner, or at the given corners."""
        if corners is None:
            excess = sum(self._binding_excess(candidate, row) for row in self.rows)
        else:
            excess = candidate.excess(self.rows, corners)
        if excess > 0:
            self.reject(candidate, corners or "binding")
        return excess

    def _binding_excess(self, candidate, row):
        found = candidate.runs.get((BINDING[row.bench], row.bench))
        return shortfall(row, found.get(row.figure) if isinstance(found, dict) else None)

    def _binding(self, candidate, benches):
        return [(candidate, BINDING[bench], bench) for bench in benches]

    def _bench_excess(self, candidate, bench, side=None):
        total = 0.0
        for row in self.rows:
            if row.bench != bench:
                continue
            if side == "p" and row.figure not in ("voh_drop_v", "rise_ns", "tplh_ns"):
                continue
            if side == "n" and row.figure not in ("vol_v", "fall_ns", "tphl_ns"):
                continue
            total += self._binding_excess(candidate, row)
        return total

    # ----------------------------------------------------------------------
    # Model screen
    # ----------------------------------------------------------------------

    def predict(self, candidate, corner):
        """Model figures, or None when the model cannot give them (an edge that does not end)."""
        try:
            return self.tools.predict(candidate.sizing(self.template), corner)
        except BudgetError:
            raise
        except (model.ModelError, RunError, netlist.SizingError) as error:
            self.screen_failures += 1
            self.log(f"  model, N = {candidate.segments}, ladders {candidate.p_ladder_um:g}/"
                     f"{candidate.n_ladder_um:g} um: {error}")
            return None

    def edge_passes(self, figures, scale):
        """Which ladders the model passes at ss, each edge row's limit scaled by its side's factor."""
        result = {"p": figures is not None, "n": figures is not None}
        if figures is None:
            return result
        for row in self.rows:
            if row.bench != "edge" or row.high is None:
                continue
            side = "p" if row.figure in ("rise_ns", "tplh_ns") else "n"
            value = figures.get(row.figure)
            if not _finite(value) or value * row.band > row.high * scale[side]:
                result[side] = False
        return result

    def ladders(self, candidate, scale):
        """Longest ladders of the grid that the model passes at ss, bisected on both sides at once."""
        low = {"p": 0, "n": 0}
        high = {"p": len(self.grid), "n": len(self.grid)}
        probe = copy.copy(candidate)
        probe.p_ladder_um = probe.n_ladder_um = self.grid[0]
        first = self.edge_passes(self.predict(probe, "ss"), scale)
        for side in ("p", "n"):
            if not first[side]:
                high[side] = 0
        while any(high[side] - low[side] > 1 for side in ("p", "n")):
            middle = {side: (low[side] + high[side]) // 2 if high[side] - low[side] > 1 else low[side]
                      for side in ("p", "n")}
            probe.p_ladder_um, probe.n_ladder_um = self.grid[middle["p"]], self.grid[middle["n"]]
            passes = self.edge_passes(self.predict(probe, "ss"), scale)
            for side in ("p", "n"):
                if high[side] - low[side] > 1:
                    if passes[side]:
                        low[side] = middle[side]
                    else:
                        high[side] = middle[side]
        if high["p"] == 0 or high["n"] == 0:
            return None
        return self.grid[low["p"]], self.grid[low["n"]]

    def dc_fingers(self, segments):
        """First finger counts from the model's on-resistance at ss, eq. 2 and 3."""
        corner = self.spec.corner("ss")
        params = corner.params
        counts = {}
        for kind, row_name, series in (("p", "voh_drop_v", params["rvdd"] + params["rsig"]),
                                       ("n", "vol_v", params["rvss"] + params["rsig"])):
            row = next((row for row in self.rows if row.figure == row_name and row.high is not None), None)
            if row is None:
                counts[kind] = 1
                continue
            width = 100.0
            rp = self.tools.on_resistance(corner, kind, width, self.template["length_um"])
            room = row.high / params["iload"] - series
            needed = rp * width / room if room > 0 else math.inf
            counts[kind] = min(FINGERS_MOST, max(1, math.ceil(needed / (FINGER_UM * segments))))
        return counts

    # ----------------------------------------------------------------------
    # Steps
    # ----------------------------------------------------------------------

    def widths(self, seeds):
        """Least finger counts that meet the DC rows at ss, stepped one finger at a time from the model's."""
        tried = {}
        current = {seed.segments: {"p": seed.p_fingers, "n": seed.n_fingers} for seed in seeds}
        base = {seed.segments: seed for seed in seeds}

        def least(segments, side):
            passing = [fingers for (number, kind, fingers), ok in tried.items()
                       if number == segments and kind == side and ok]
            return min(passing) if passing else None

        def settled(segments, side):
            found = least(segments, side)
            if found is None:
                return tried.get((segments, side, FINGERS_MOST)) is False
            return found == 1 or tried.get((segments, side, found - 1)) is False

        for _ in range(DC_ROUNDS):
            open_segments = [segments for segments in current
                             if not (settled(segments, "p") and settled(segments, "n"))]
            if not open_segments:
                break
            probes = [Candidate(segments, current[segments]["p"], current[segments]["n"],
                                base[segments].p_ladder_um, base[segments].n_ladder_um, 1)
                      for segments in open_segments]
            self.simulate([pair for probe in probes for pair in self._binding(probe, ("dc",))])
            for probe in probes:
                for side in ("p", "n"):
                    fingers = current[probe.segments][side]
                    ok = self._bench_excess(probe, "dc", side) == 0
                    tried[(probe.segments, side, fingers)] = ok
                    if not ok:
                        self.reject(probe, "dc")
                    if settled(probe.segments, side):
                        current[probe.segments][side] = least(probe.segments, side) or fingers
                    elif ok:
                        current[probe.segments][side] = fingers - 1
                    else:
                        current[probe.segments][side] = min(FINGERS_MOST, fingers + 1)

        found = []
        for segments in current:
            counts = {side: least(segments, side) for side in ("p", "n")}
            if None in counts.values() or not all(settled(segments, side) for side in ("p", "n")):
                self.dropped[segments] = f"no finger count up to {FINGERS_MOST} settled on the DC rows"
                continue
            found.append(Candidate(segments, counts["p"], counts["n"], base[segments].p_ladder_um,
                                   base[segments].n_ladder_um, 1))
        return found

    def edges(self, candidates):
        """Ladders from the model, checked on the edge bench at ss and retargeted by the simulated error."""
        scales = {candidate.segments: {"p": 1.0, "n": 1.0} for candidate in candidates}
        kept = []
        pending = list(candidates)
        for round_number in range(EDGE_ROUNDS):
            trying = []
            for candidate in pending:
                found = self.ladders(candidate, scales[candidate.segments])
                if found is None:
                    self.dropped[candidate.segments] = "the model meets the edge rows with no ladder"
                    continue
                trying.append(Candidate(candidate.segments, candidate.p_fingers, candidate.n_fingers,
                                        found[0], found[1], candidate.units))
            self.simulate([pair for candidate in trying for pair in self._binding(candidate, ("edge",))])

            pending = []
            for candidate in trying:
                if self._bench_excess(candidate, "edge") == 0:
                    kept.append(candidate)
                    continue
                self.reject(candidate, "edge")
                self.dropped[candidate.segments] = "the edge bench fails at ss after the retargeted ladders"
                predicted = self.predict(candidate, "ss")
                simulated = candidate.runs.get(("ss", "edge"))
                if predicted is None or not isinstance(simulated, dict):
                    continue
                for side, names in (("p", ("rise_ns", "tplh_ns")), ("n", ("fall_ns", "tphl_ns"))):
                    ratios = [predicted[name] / simulated[name] for name in names
                              if _finite(simulated.get(name)) and simulated[name] > 0]
                    if ratios:
                        scales[candidate.segments][side] *= min(1.0, min(ratios))
                pending.append(candidate)
        return kept

    def units(self, candidates, most, start):
        """Least unit count whose droop at ff holds, from one unit up through the starting value."""
        found = []
        for candidate in candidates:
            probes = {1: candidate}

            def holds(units):
                if units not in probes:
                    probes[units] = Candidate(candidate.segments, candidate.p_fingers, candidate.n_fingers,
                                              candidate.p_ladder_um, candidate.n_ladder_um, units)
                self.simulate(self._binding(probes[units], ("droop",)))
                if self._bench_excess(probes[units], "droop") == 0:
                    return True
                self.reject(probes[units], "droop")
                return False

            if holds(1):
                found.append(candidate)
                continue
            low, high = 1, None
            for upper in sorted({min(start, most), most}):
                if upper <= low:
                    continue
                if holds(upper):
                    high = upper
                    break
                low = upper
            if high is None:
                self.dropped[candidate.segments] = f"droop fails with {most} units"
                continue
            while high - low > 1:
                middle = (low + high) // 2
                if holds(middle):
                    high = middle
                else:
                    low = middle
            found.append(probes[high])
        return found

    # ----------------------------------------------------------------------
    # Whole search
    # ----------------------------------------------------------------------

    def run(self):
        template = self.template
        find_kit(self.spec.kit)
        self.tools.limit = self.max_runs - self.reserve()

        # decap range, the charge rule as the starting value only
        unit_f = max(self.tools.unit_pf(template, corner) for corner in CORNERS) * 1e-12
        ceiling_corner, ceiling_f = model.decap_ceiling_worst(self.spec)
        most = min(UNITS_MOST, math.floor(ceiling_f / unit_f))
        if most < 1:
            raise OptimiseError(f"one decapunit ({unit_f * 1e12:.2f} pF) is above the resonance bound of "
                                f"{ceiling_f * 1e12:.1f} pF at {ceiling_corner}")
        droop_corner = self.spec.corner(BINDING["droop"])
        charge = (droop_corner.params["cload"] + droop_corner.params["csig"]) * droop_corner.vdd
        start_f = model.decap_starting_value(charge, droop_corner.vdd)
        start = max(1, math.ceil(start_f / unit_f))
        self.decap = {"unit_pf": round(unit_f * 1e12, 4), "ceiling_pf": round(ceiling_f * 1e12, 2),
                      "ceiling_units": most, "charge_rule_pf": round(start_f * 1e12, 2), "charge_rule_units": start,
                      "charge_rule_above_ceiling": start > most}
        self.log(f"decap: unit {unit_f * 1e12:.2f} pF, ceiling {most} units, charge rule {start} units")

        # model start, then the DC rows, the edge rows and the droop row by simulation
        seeds = []
        for segments in SEGMENTS:
            counts = self.dc_fingers(segments)
            seeds.append(Candidate(segments, counts["p"], counts["n"], template["p_ladder"]["resistor_um"],
                                   template["n_ladder"]["resistor_um"], 1))
        sized = self.widths(seeds)
        self.log("widths: " + ", ".join(f"N {c.segments} {c.p_fingers}/{c.n_fingers}" for c in sized))
        laddered = self.edges(sized)
        self.log("ladders: " + ", ".join(f"N {c.segments} {c.p_ladder_um:g}/{c.n_ladder_um:g}" for c in laddered))
        decapped = self.units(laddered, most, start)

        # every binding row of each N's candidate
        self.simulate([pair for candidate in decapped for pair in self._binding(candidate, BENCHES)])
        for candidate in decapped:
            candidate.area_um2 = self.tools.area(candidate.sizing(template))
        self.best.update({candidate.segments: candidate for candidate in decapped})
        shortlist = sorted((candidate for candidate in decapped if self.judge(candidate) == 0),
                           key=lambda candidate: candidate.area_um2)
        self.log("shortlist: " + ", ".join(f"N {c.segments} {c.area_um2:.0f} um2" for c in shortlist))
        if not shortlist:
            raise OptimiseError("no candidate meets the rows at their binding corners: "
                                + self._summary(decapped or laddered or sized or seeds))

        # finalists at every corner, in groups by area
        chosen = None
        for first in range(0, len(shortlist), FINALISTS):
            group = shortlist[first:first + FINALISTS]
            self.simulate([(candidate, corner, bench) for candidate in group
                           for corner in CORNERS for bench in BENCHES])
            for candidate in group:
                self.judge(candidate, CORNERS)
            chosen = choose(group, self.rows, CORNERS)
            if chosen is not None:
                break
        if chosen is None:
            raise OptimiseError("no shortlisted candidate meets every row at every corner: " + self._summary(shortlist))

        # fresh runs of the chosen point before it is written
        self.tools.limit = self.max_runs
        again = Candidate(*chosen.key())
        again.area_um2 = chosen.area_um2
        self.simulate([(again, corner, bench) for corner in CORNERS for bench in BENCHES], final=True)
        if self.judge(again, CORNERS) > 0:
            raise OptimiseError("the chosen point fails its re-run: " + self._summary([again]))
        return again

    def records(self):
        found = []
        for segments in SEGMENTS:
            if segments in self.best:
                candidate = self.best[segments]
                feasible = sum(self._binding_excess(candidate, row) for row in self.rows) == 0
                found.append(candidate.record(feasible))
            else:
                found.append({"segments": segments, "dropped": self.dropped.get(segments, "not reached")})
        return found

    def _summary(self, candidates):
        parts = []
        for candidate in candidates[:8]:
            failing = []
            for row in self.rows:
                for corner in CORNERS:
                    found = candidate.runs.get((corner, row.bench))
                    if found is None:
                        continue
                    value = found.get(row.figure) if isinstance(found, dict) else None
                    if shortfall(row, value) > 0:
                        failing.append(f"{row.name} {value if _finite(value) else 'failed'} at {corner}")
            parts.append(f"N {candidate.segments} ({'; '.join(failing) or 'not simulated'})")
        return ", ".join(parts) if parts else "no candidate"


# ==========================================================================
# Entry
# ==========================================================================

def template_for(kit):
    path = ROOT / "designs" / kit / "sizing.json"
    return netlist.load_sizing(path)


def _check_template(template, spec):
    if template.get("kit") != spec.kit:
        raise OptimiseError(f"the sizing form is for kit {template.get('kit')!r}, the specification for '{spec.kit}'")
    for key in ("length_um", "p_ladder", "n_ladder", "predriver", "decapunit"):
        if key not in template:
            raise OptimiseError(f"the sizing form has no '{key}'")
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


def size(spec, out, max_runs=MAX_RUNS, template=None, tools=None, workers=WORKERS, command="", log=print):
    """Searches, re-runs the chosen point at every corner and writes the sizing; no file on failure."""
    find_kit(spec.kit)
    if not isinstance(max_runs, int) or max_runs < 1 or max_runs > MAX_RUNS:
        raise OptimiseError(f"--max-runs must be a count from 1 to {MAX_RUNS}, not {max_runs!r}")
    template = template if template is not None else template_for(spec.kit)
    _check_template(template, spec)
    out = Path(out)
    if not out.parent.is_dir():
        raise netlist.OutputError(f"output folder {out.parent} does not exist")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    scratch = None
    if tools is None:
        scratch = Path(tempfile.mkdtemp(prefix="size_", dir=out.parent))
        tools = Tools(spec, scratch, max_runs, workers)
    search = Search(spec, template, tools, max_runs, log)
    try:
        chosen = search.run()
    except BudgetError as error:
        raise OptimiseError(f"run bound reached before a point was chosen: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    sizing = chosen.sizing(template)
    sizing["source"] = command or "saaslewpadsizer size"
    sizing["search"] = {
        "method": "bounded enumeration over N = 2 to 8, DC fingers stepped by simulation, ladders bisected "
                  "on the model and retargeted by the edge bench, unit count bisected on the droop bench",
        "runs": tools.runs,
        "max_runs": max_runs,
        "core_minutes": round(seconds / 60, 2),
        "failed_runs": tools.failed,
        "model_failures": search.screen_failures,
        "infeasible": search.infeasible,
        "guard_band": {"edges_and_delays": EDGE_BAND, "other_rows": 1.0,
                       "basis": "extracted edges of the hand sizing about 30 % slower than its schematic"},
        "binding_corners": BINDING,
        "decap": search.decap,
        "area_um2": round(chosen.area_um2, 2),
        "peak_didt_a_per_ns_ff": _rounded(chosen.peak_didt()),
        "figures": {corner: {bench: chosen.runs[(corner, bench)] for bench in BENCHES} for corner in CORNERS},
        "best_of_each_n": search.records(),
        "runs_folder": str(scratch) if scratch else None,
    }
    write_sizing(out, sizing)
    return sizing
