# ==========================================================================
# search.py  scipy search of each segment count on batch runs
# ==========================================================================

import math
from concurrent.futures import ThreadPoolExecutor

import numpy
from scipy.optimize import differential_evolution

from .. import model, netlist
from ..kits import bounds
from ..kits import kit as find_kit
from .bound import generations, stated_bound
from .candidate import Candidate, _rounded
from .cf import CfDecision
from .finalists import FinalistChoice
from .rows import OptimiseError, OptimiseInputError, OutOfRuns, _finite, binding_corners, limits, shortfall
from .settings import (BANK_RUNS, BASE_VARIABLES, BENCHES, DC_CORNER, DIDT_CORNER, FAULT_RUNS, FINAL_GROUPS,
                       LADDER_STEP, MAX_RUNS, PENALTY, PENALTY_UM2, POPSIZE, SCREEN_MARGIN, SEARCH_LEAST, SEED,
                       SEGMENTS, SWEEP, TIE_SHARE, TILE_RUNS, UNIT_STEPS, UNITS_MOST)
from .tile import TileChoice
from .widths import WidthSteps


class Search(WidthSteps, CfDecision, TileChoice, FinalistChoice):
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

    # ----------------------------------------------------------------------
    # Whole search
    # ----------------------------------------------------------------------

    def feasible(self, segments=None):
        return [candidate for candidate in self.archive.values()
                if (segments is None or candidate.segments == segments) and not candidate.screened
                and _finite(candidate.area_um2) and math.isfinite(candidate.objective)
                and candidate.objective < PENALTY_UM2]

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
        self.best_of_each_n()

        # finalists at every corner, tied ones by peak dI/dt at ff, then the rest by area
        chosen = self.finalist_choice(everything)
        chosen = self.choose_tile(chosen)

        # the chosen point again, on the plain netlists in fresh folders
        again = Candidate(*chosen.key())
        again.area_um2 = chosen.area_um2
        self.simulate([(bench, corner, [again], "chosen point") for corner in self.corners for bench in BENCHES],
                      plain=True, keep=FAULT_RUNS + self.bank_runs())
        if again.excess(self.rows, self.corners) > 0:
            raise OptimiseError("the chosen point fails its re-run: " + self._summary([again]))
        return again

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
