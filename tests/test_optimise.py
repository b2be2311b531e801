# ==========================================================================
# test_optimise.py  least-area search on fake runs, and against sign-off
# ==========================================================================

import csv
import dataclasses
import json
import math
import os
import subprocess

import pytest

from saaslewpadsizer import cli, model, netlist, optimise, spec
from saaslewpadsizer.kits import KitError
from saaslewpadsizer.ngspice import BudgetError, RunError
from saaslewpadsizer.optimise import Candidate, OptimiseError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "clkout_sky130.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "clkout_sky130.toml")
CORNERS = ("tt", "ss", "ff", "fast_hot", "slow_cold")


def limits():
    return spec.load(LIMITS)


def full():
    return optimise.with_config_corners(limits(), CONFIG)


def template():
    with open(os.path.join(ROOT, "designs", "sky130", "sizing.json")) as handle:
        return json.load(handle)


BANK_FIGURES = {"refpad_rise_pc": 40.0, "refpad_fall_pc": 2.0, "clkout_droop_mv": 50.0, "unit_pf": 2.0}


@pytest.fixture(autouse=True)
def no_model_runs_after_the_search(monkeypatch):
    """The fault predictions and the bank need real runs, so the fake searches leave them out."""
    monkeypatch.setattr(optimise.entry, "fault_predictions", lambda spec, sizing, tools, corners: None)

    def bank(spec, sizing, folder, workers=3, corners=None, runner=None):
        return {corner: dict(BANK_FIGURES) for corner in corners}

    monkeypatch.setattr(optimise.entry.refbank, "simulate", bank)


# --------------------------------------------------------------------------
# Fakes
# --------------------------------------------------------------------------

class FakeTools:
    """Figures from a few lines of arithmetic; bench(sizing, corner, bench) may be replaced.
    Each request is one run, as a batch of one netlist shape is."""

    def __init__(self, max_runs=400, unit_pf=4.0):
        self.runs = 0
        self.failed = 0
        self.failed_candidates = 0
        self.max_runs = max_runs
        self.unit = unit_pf
        self.simulated = []

    def _spend(self, count):
        if self.runs + count > self.max_runs:
            raise BudgetError(f"{count} more runs would pass {self.max_runs}")
        self.runs += count

    @staticmethod
    def edges(sizing):
        p_ladder = sizing["p_ladder"]["resistor_um"]
        n_ladder = sizing["n_ladder"]["resistor_um"]
        return {"rise_ns": 2 + 0.2 * p_ladder, "tplh_ns": 3 + 0.2 * p_ladder,
                "fall_ns": 2 + 0.1 * n_ladder, "tphl_ns": 3 + 0.1 * n_ladder,
                "stagger_p_ns": 0.3 * p_ladder, "stagger_n_ns": 0.2 * n_ladder}

    def bench(self, sizing, corner, bench):
        segments = sizing["segments"]
        if bench == "edge":
            return {name: value for name, value in self.edges(sizing).items() if name in optimise.BENCHES["edge"]}
        if bench == "dc":
            return {"voh_drop_v": 8 / (segments * sizing["pfet_segment"]["fingers"]),
                    "vol_v": 3 / (segments * sizing["nfet_segment"]["fingers"])}
        if bench == "droop":
            return {"droop_pct": 3.0}
        if bench == "pdn":
            return {"resonance_mhz": 300.0}
        slope = 0.03 - 0.001 * sizing["p_ladder"]["resistor_um"]
        return {"slew_vdd_didt": slope, "slew_vss_didt": 0.02, "ref_vdd_didt": 0.4, "ref_vss_didt": 0.3,
                "ratio": slope / 0.4, "vss_ratio": 0.02 / 0.3}

    def count(self, requests, units_most):
        return sum(len(sizings) if plain else 1 for _, _, sizings, plain, _ in requests)

    def batch(self, requests, units_most):
        self._spend(self.count(requests, units_most))
        found = []
        for bench, corner, sizings, plain, note in requests:
            results = []
            for sizing in sizings:
                assert sizing["decap_tiles"] <= units_most
                self.simulated.append((bench, corner, json.dumps(sizing, sort_keys=True)))
                result = self.bench(sizing, corner, bench)
                if isinstance(result, Exception):
                    self.failed_candidates += 1
                results.append(result)
            if all(isinstance(result, Exception) for result in results):
                self.failed += 1
            found.append(results)
        return found

    def run(self, jobs):
        raise AssertionError("the fake search makes no model run")

    def on_resistance(self, corner, kind, width_um, length_um):
        return 40.0 if kind == "p" else 15.0

    def prepare_screen(self, template, grid):
        self._spend(4)

    def screen(self, sizing):
        return self.edges(sizing)

    def area(self, sizing):
        fingers = sizing["pfet_segment"]["fingers"] + sizing["nfet_segment"]["fingers"]
        tile = (sizing["decaptile"]["side_um"] / 34.0) ** 2
        return 1000 + 100 * sizing["segments"] + 10 * fingers * sizing["segments"] + 1000 * tile * sizing["decap_tiles"]

    # the tile side's droop estimate, by the decap's capacitance in F; replace to steer the choice
    def estimate(self, corner, decap_f):
        return 3.0

    def currents(self, sizing, corners):
        self._spend(len(corners))
        return {corner: None for corner in corners}

    def estimates(self, currents, capacitances):
        self._spend(len(capacitances))
        self.estimated = capacitances
        return {corner: [self.estimate(corner, value) for value in values] for corner, values in capacitances.items()}

    def unit_pf(self, sizing, corner):
        self._spend(1)
        return self.unit


def run_size(tmp_path, tools, limits_spec=None, max_runs=400, log=None):
    out = tmp_path / "sizing.json"
    sizing = optimise.size(limits_spec or limits(), out, max_runs, template(), tools,
                           log=log or (lambda text: None), config=CONFIG)
    return out, sizing


def candidate(area, runs, segments=2):
    found = Candidate(segments, 10, 4, 2.0, 5.0, 1, runs=runs)
    found.area_um2 = area
    return found


def passing_runs(didt=0.03):
    tools = FakeTools()
    runs = {}
    for corner in CORNERS:
        for bench in optimise.BENCHES:
            runs[(corner, bench)] = tools.bench(template(), corner, bench)
        runs[(corner, "didt")]["slew_vdd_didt"] = didt
    return runs


# --------------------------------------------------------------------------
# Rows, bands and corners
# --------------------------------------------------------------------------

def test_shortfall_just_past_each_limit():
    rows = {row.name: row for row in optimise.limits(limits())}
    assert optimise.shortfall(rows["rise_ns"], 5 / 1.3) == 0
    assert optimise.shortfall(rows["rise_ns"], 5 / 1.3 * 1.001) > 0
    assert optimise.shortfall(rows["vol_v"], 0.4 / 1.15) == 0
    assert optimise.shortfall(rows["vol_v"], 0.4 / 1.15 * 1.001) > 0
    assert optimise.shortfall(rows["resonance_mhz"], 103.0) == 0
    assert optimise.shortfall(rows["resonance_mhz"], 102.9) > 0
    assert optimise.shortfall(rows["didt_ratio"], 0.5 / 1.1) == 0
    assert optimise.shortfall(rows["didt_ratio"], 0.5 / 1.1 * 1.001) > 0


def test_every_row_kind_has_a_band_above_one():
    rows = optimise.limits(limits())
    assert {row.bench for row in rows} == set(optimise.BENCHES)
    for row in rows:
        assert row.band > 1, row.name
    assert {row.name: row.band for row in rows}["droop_pct"] == 1.10


def test_earlier_schematic_voh_fails_with_the_band():
    rows = {row.name: row for row in optimise.limits(limits())}
    assert optimise.shortfall(rows["voh_drop_v"], 0.376) > 0
    assert optimise.shortfall(rows["voh_drop_v"], 0.294) == 0


def test_missing_and_nan_figures_are_a_finite_penalty():
    row = optimise.limits(limits())[0]
    for value in (None, math.nan, math.inf, "0.1", True):
        assert optimise.shortfall(row, value) == optimise.PENALTY


def test_crossings_come_from_the_configuration():
    extended = full()
    assert [corner.name for corner in extended.corners] == list(CORNERS)
    assert (extended.corner("fast_hot").process, extended.corner("fast_hot").vdd) == ("ff", 3.0)
    binding = optimise.binding_corners(extended, optimise.limits(extended))
    assert binding["didt_ratio"] == "fast_hot"
    assert binding["resonance_mhz"] == "slow_cold"
    assert binding["rise_ns"] == binding["voh_drop_v"] == "ss"
    assert binding["droop_pct"] == "ff"

    # without the crossings the locked corners bind
    alone = optimise.binding_corners(limits(), optimise.limits(limits()))
    assert (alone["didt_ratio"], alone["resonance_mhz"]) == ("ff", "ss")


def test_missing_or_clashing_configuration_refused(tmp_path):
    with pytest.raises(OptimiseError, match="no such configuration"):
        optimise.with_config_corners(limits(), tmp_path / "none.toml")
    clash = tmp_path / "clash.toml"
    clash.write_text(open(CONFIG).read().replace('name    = "fast_hot"', 'name    = "tt"'))
    with pytest.raises(OptimiseError, match="corner tt is already"):
        optimise.with_config_corners(limits(), clash)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(open(CONFIG).read().replace('process = "ff"', 'process = "fx"'))
    with pytest.raises(OptimiseError, match="fx"):
        optimise.with_config_corners(limits(), garbled)


# --------------------------------------------------------------------------
# Choosing
# --------------------------------------------------------------------------

@pytest.mark.parametrize("fault", ["error", "missing", "nan"])
@pytest.mark.parametrize("reverse", [False, True])
def test_failed_missing_or_nan_never_chosen(fault, reverse):
    rows = optimise.limits(full())
    bad_runs = passing_runs(didt=0.001)
    if fault == "error":
        bad_runs[("ss", "edge")] = "ngspice: Error on line 12"
    elif fault == "missing":
        del bad_runs[("ff", "droop")]["droop_pct"]
    else:
        bad_runs[("ss", "dc")]["vol_v"] = math.nan
    bad = candidate(900.0, bad_runs, segments=2)
    good = candidate(1000.0, passing_runs(), segments=3)
    pool = [good, bad][::-1] if reverse else [good, bad]
    assert optimise.choose(pool, rows, CORNERS) is good


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_within_two_percent_takes_least_didt(reverse):
    rows = optimise.limits(full())
    least = candidate(1000.0, passing_runs(didt=0.05), segments=2)
    close = candidate(1019.0, passing_runs(didt=0.03), segments=3)
    far = candidate(1030.0, passing_runs(didt=0.01), segments=4)
    pool = [least, close, far]
    pool = pool[::-1] if reverse else pool
    assert optimise.choose(pool, rows, CORNERS) is close


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_didt_takes_least_area(reverse):
    rows = optimise.limits(full())
    first = candidate(1000.0, passing_runs(didt=0.03), segments=2)
    second = candidate(1010.0, passing_runs(didt=0.03), segments=3)
    pool = [second, first] if reverse else [first, second]
    assert optimise.choose(pool, rows, CORNERS) is first


def test_a_crossing_miss_is_never_chosen():
    rows = optimise.limits(full())
    runs = passing_runs(didt=0.001)
    runs[("slow_cold", "pdn")]["resonance_mhz"] = 101.0
    crossing = candidate(900.0, runs)
    good = candidate(1000.0, passing_runs(), segments=3)
    assert optimise.choose([crossing, good], rows, CORNERS) is good
    assert optimise.choose([good, crossing], rows, CORNERS) is good


# --------------------------------------------------------------------------
# Whole search on fakes
# --------------------------------------------------------------------------

def test_search_writes_every_key_the_record_and_the_netlists(tmp_path):
    tools = FakeTools()
    out, sizing = run_size(tmp_path, tools)
    written = json.loads(out.read_text())
    assert set(template()) - {"search", "faults"} <= set(written)
    for key in ("predriver", "pull_up_um", "pull_down_um", "decapunit", "length_um"):
        assert written[key] == template()[key]
    record = written["search"]
    assert record["runs"] == tools.runs <= 400
    assert record["guard_band"] == optimise.BANDS
    assert set(record["figures"]) == set(CORNERS)
    assert all(set(found) == set(optimise.BENCHES) for found in record["figures"].values())
    assert [entry["segments"] for entry in record["best_of_each_n"]] == list(optimise.SEGMENTS)
    for entry in record["best_of_each_n"]:
        assert entry["area_um2"] > 0 and entry["peak_didt_a_per_ns_ff"] > 0
    assert written["pfet_segment"]["finger_um"] == 5.0
    assert 0.55 <= written["p_ladder"]["resistor_um"] <= 12
    assert 1 <= written["decap_tiles"] <= record["decap"]["ceiling_units"]
    assert record["decap"]["charge_rule_units"] >= 1
    for cell in netlist.CELLS:
        assert (tmp_path / f"{cell}.spice").read_text() == "\n".join(netlist.cell_lines(written, cell))


def test_least_area_among_feasible_and_two_percent_rule(tmp_path):
    out, sizing = run_size(tmp_path, FakeTools())
    best = [entry for entry in sizing["search"]["best_of_each_n"] if "area_um2" in entry]
    least = min(entry["area_um2"] for entry in best)
    assert sizing["search"]["area_um2"] <= least * (1 + optimise.TIE_SHARE)
    assert sizing["decap_tiles"] == 1


def test_failed_run_and_missing_figure_counted_and_not_chosen(tmp_path):
    tools = FakeTools()
    plain = tools.bench

    def bench(sizing, corner, name):
        if sizing["segments"] == 2 and name == "didt":
            return RunError("ngspice: simulation(s) aborted")
        if sizing["segments"] == 3 and name == "pdn":
            return {"resonance_mhz": math.nan}
        if sizing["segments"] == 4 and name == "droop":
            return {}
        return plain(sizing, corner, name)

    tools.bench = bench
    out, sizing = run_size(tmp_path, tools)
    assert sizing["segments"] not in (2, 3, 4)
    assert sizing["search"]["failed_runs"] >= 1
    assert sizing["search"]["failed_candidates"] >= 1
    assert sizing["search"]["infeasible"] >= 3
    dropped = {entry["segments"] for entry in sizing["search"]["best_of_each_n"] if "dropped" in entry}
    assert {2, 3, 4} <= dropped


def test_model_screen_drops_candidates_without_a_run(tmp_path):
    tools = FakeTools()
    plain = tools.edges

    # the model fails wide nfets, which the DC rows allow
    def edges(sizing):
        found = plain(sizing)
        if sizing["segments"] * sizing["nfet_segment"]["fingers"] > 12:
            found["fall_ns"] = 9.0
        return found

    tools.screen = edges
    out, sizing = run_size(tmp_path, tools)
    wide = [bench for bench, corner, text in tools.simulated if bench != "dc"
            and json.loads(text)["segments"] * json.loads(text)["nfet_segment"]["fingers"] > 12]

    # only the edge least's own runs, where the model holds at no width
    assert set(wide) <= {"edge"}
    assert len(wide) <= optimise.EDGE_RUNS * len(optimise.SEGMENTS)
    assert sizing["search"]["screened_out"] > 0
    assert sizing["segments"] * sizing["nfet_segment"]["fingers"] <= 12


def test_rows_no_candidate_meets_end_with_error_and_no_file(tmp_path):
    base = limits()
    rows = tuple(dataclasses.replace(row, max=0.5) if row.name == "droop_pct" else row for row in base.rows)
    tight = dataclasses.replace(base, rows=rows)
    with pytest.raises(OptimiseError, match="no candidate"):
        run_size(tmp_path, FakeTools(), tight)
    assert not (tmp_path / "sizing.json").exists()
    assert not (tmp_path / "slewpad.spice").exists()


def test_nokit_refused(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        run_size(tmp_path, FakeTools(), dataclasses.replace(limits(), kit="nokit"))
    assert not (tmp_path / "sizing.json").exists()


def test_nokit_limits_file_refused_on_the_command_line(tmp_path, capsys):
    text = open(LIMITS).read().replace('kit  = "sky130"', 'kit  = "nokit"')
    assert 'kit  = "nokit"' in text
    path = tmp_path / "nokit.limits.toml"
    path.write_text(text)
    assert cli.main(["size", str(path), "--out", str(tmp_path / "sizing.json")]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "sizing.json").exists()


def test_size_verb_prints_the_chosen_point_and_the_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(optimise.entry, "Tools", lambda *args, **keywords: FakeTools())
    monkeypatch.setattr(optimise.entry.tempfile, "mkdtemp", lambda **keywords: str(tmp_path / "scratch"))
    assert cli.main(["size", "--out", str(tmp_path / "sizing.json")]) == 0
    printed = capsys.readouterr().out
    assert "chosen: N " in printed and "um2" in printed
    assert all(f"  N {segments}: " in printed for segments in optimise.SEGMENTS)
    assert " of 400 runs (0 for the fault predictions)" in printed
    assert (tmp_path / "sizing.json").exists() and (tmp_path / "clkout.spice").exists()


def test_heavy_load_charge_rule_above_ceiling_is_not_refused(tmp_path):
    base = limits()
    corners = tuple(dataclasses.replace(corner, params=dict(corner.params, cload=25e-12)) for corner in base.corners)
    heavy = dataclasses.replace(base, corners=corners)
    tools = FakeTools(unit_pf=4.0)
    plain = tools.bench

    # droop holds from 3 units on
    def bench(sizing, corner, name):
        if name == "droop":
            return {"droop_pct": 25.0 / sizing["decap_tiles"]}
        return plain(sizing, corner, name)

    tools.bench = bench
    out, sizing = run_size(tmp_path, tools, heavy)
    decap = sizing["search"]["decap"]
    assert decap["charge_rule_above_ceiling"]
    assert decap["charge_rule_units"] > decap["ceiling_units"]
    assert 3 <= sizing["decap_tiles"] <= decap["ceiling_units"]


@pytest.mark.parametrize("bound", [5, 40, 131])
def test_small_run_bound_refused_before_any_run(tmp_path, bound):
    tools = FakeTools(max_runs=bound)
    with pytest.raises(OptimiseError, match="run bound"):
        run_size(tmp_path, tools, max_runs=bound)
    assert tools.runs == 0
    assert not (tmp_path / "sizing.json").exists()


def test_run_bound_holds_when_it_cuts_the_searches(tmp_path):
    tools = FakeTools(max_runs=170)
    try:
        out, sizing = run_size(tmp_path, tools, max_runs=170)
    except OptimiseError as error:
        assert "run bound" in str(error)
    else:
        assert sizing["search"]["stopped"]
        assert sizing["search"]["runs"] <= 170
    assert tools.runs <= 170


@pytest.mark.parametrize("bound", [401, 0, True, 2.5])
def test_run_bound_outside_one_to_four_hundred_refused(tmp_path, bound):
    with pytest.raises(OptimiseError, match="max-runs"):
        run_size(tmp_path, FakeTools(), max_runs=bound)


def test_final_rerun_that_fails_writes_nothing(tmp_path):
    tools = FakeTools()
    plain = tools.bench

    # every point holds but the chosen one, whose tile side the search never ran at slow_cold
    def bench(sizing, corner, name):
        if sizing["decaptile"]["side_um"] != 34.0 and name == "edge" and corner == "slow_cold":
            return RunError("ngspice: Timestep too small")
        return plain(sizing, corner, name)

    tools.bench = bench
    with pytest.raises(OptimiseError, match="re-run"):
        run_size(tmp_path, tools)
    assert not (tmp_path / "sizing.json").exists()


def test_fault_predictions_go_under_faults(tmp_path, monkeypatch):
    calls = []

    def predictions(spec, sizing, tools, corners):
        calls.append(list(corners))
        return {"decap_removed": {"verdict": "predicted miss"}}

    monkeypatch.setattr(optimise.entry, "fault_predictions", predictions)
    out, sizing = run_size(tmp_path, FakeTools())
    assert calls == [list(CORNERS)]
    assert json.loads(out.read_text())["faults"] == {"decap_removed": {"verdict": "predicted miss"}}


def test_bank_record_of_the_chosen_point(tmp_path):
    # 40 pC over 50 mV in 2 pF units is 400 units, a bank of 512
    out, sizing = run_size(tmp_path, FakeTools())
    written = json.loads(out.read_text())["refdroop_bank"]
    assert (written["needed_units"], written["units"]) == (400, 512)
    assert sorted(written["corners"]) == sorted(CORNERS)


# --------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------

def test_screen_equals_the_model_on_its_own_runs(tmp_path):
    extended = full()
    tools = optimise.Tools(extended, tmp_path, 20, workers=3, log=lambda text: None)
    try:
        search = optimise.Search(extended, template(), tools, 400)
        tools.prepare_screen(template(), search.grid)
        sizing = Candidate(3, 18, 7, 2.35, 4.4, 1).sizing(template())
        screened = tools.screen(sizing)
        model.clear_cache()
        direct = model.predict(sizing, extended, "ss", tools)
    finally:
        model.clear_cache()
    for figure in ("rise_ns", "fall_ns", "tplh_ns", "tphl_ns", "stagger_p_ns", "stagger_n_ns", "ratio"):
        assert screened[figure] == pytest.approx(direct[figure], rel=0.01), figure
    assert tools.runs == 4 + 4


def signoff_rows(folder, corner):
    with open(folder / "spec" / "values.csv", newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["where"] == corner]
    return {row["row"]: float(row["value"]) for row in rows}


@pytest.mark.slow
def test_chosen_point_against_signoff_sim_at_every_corner(tmp_path):
    """The committed sizing, which is the optimiser's chosen point once adopted, on the
    optimiser's own parameterised decks and on sign-off's schematic runs."""
    sizing = template()
    for cell in netlist.CELLS:
        committed = open(os.path.join(ROOT, "designs", "sky130", f"{cell}.spice")).read()
        assert committed == "\n".join(netlist.cell_lines(sizing, cell)), f"{cell}.spice is not the sizing's"

    extended = full()
    rows = optimise.limits(extended)
    tools = optimise.Tools(extended, tmp_path / "optimiser", 40, workers=3, log=lambda text: None)
    requests = [(bench, corner, [sizing], False, "sign-off check") for corner in CORNERS for bench in optimise.BENCHES]
    found = tools.batch(requests, optimise.UNITS_MOST)
    assert tools.runs == len(requests) and tools.failed == 0

    for corner in CORNERS:
        out = tmp_path / f"signoff_{corner}"
        command = ["signoff", "sim", CONFIG, *optimise.BENCHES, "--schematic", "--corner", corner,
                   "--samples", "0", "--out", str(out)]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
        signed = signoff_rows(out, corner)
        for row in rows:
            (figures,) = found[[index for index, request in enumerate(requests)
                                if request[:2] == (row.bench, corner)][0]]
            assert not isinstance(figures, Exception), figures
            assert figures[row.figure] == pytest.approx(signed[row.name], rel=0.005), (row.name, corner)


# --------------------------------------------------------------------------
# Ladder Cf and the stated run bound
# --------------------------------------------------------------------------

def fake_search(tools=None):
    return optimise.Search(full(), template(), tools or FakeTools(), 400, log=lambda text: None)


def test_cf_stays_zero_when_the_longest_resistor_exceeds_the_need():
    search = fake_search()
    top = len(search.grid) - 1
    decided = search.cf_decision(3, {"p": 10, "n": 4}, {"p": top - 1, "n": top - 100})
    for side in "pn":
        entered, reason = decided[side]
        assert not entered
        assert "so Cf stays zero" in reason
    # the fake's stagger is 0.3 um/ns a um of p ladder, so 12 um over 11.95 um
    assert f"{12.0 / 11.95:.1f} times that" in decided["p"][1]
    assert f"{12.0 / search.grid[top - 100]:.1f} times that" in decided["n"][1]


def test_cf_enters_when_the_longest_resistor_falls_short():
    search = fake_search()
    top = len(search.grid) - 1
    decided = search.cf_decision(3, {"p": 10, "n": 4}, {"p": top, "n": top - 1})
    assert decided["p"][0] and "so Cf enters the search" in decided["p"][1]
    assert not decided["n"][0]


def test_cf_indices_follow_the_entering_ladders():
    search = fake_search()
    search.cf[3] = {"p": (True, ""), "n": (False, "")}
    found = search.candidate(3, [10, 4, 5, 6, 0, 2])
    assert (found.p_cf_ff, found.n_cf_ff) == (search.cf_steps[2], 0.0)
    assert search.cf_columns(found) == [2]
    sizing = found.sizing(template())
    assert sizing["p_ladder"]["cf_fF"] == search.cf_steps[2]
    assert netlist.cf_side(sizing, "p") == netlist.CF_SIDES_UM["sky130"][1]
    assert netlist.cf_side(sizing, "n") is None


def test_stated_bound_of_each_segment_count():
    bound = optimise.stated_bound({segments: 5 for segments in optimise.SEGMENTS}, len(CORNERS))
    assert bound["per_segment_count"]["2"] == (4 + 1) * 2 * 5 + 3 == 53
    assert bound["least_runs"] == optimise.EDGE_RUNS + 1 == 3
    assert bound["finalist_runs"] == 25
    assert bound["total"] == 7 * 53 + 25 == 396 <= 400


@pytest.mark.parametrize("variables, maxiter, runs", [(6, 3, 51), (7, 2, 45)])
def test_a_cf_variable_shortens_its_search(variables, maxiter, runs):
    # a share of (400 - 25) // 7 - 3 = 50 runs a segment count besides its least widths
    bound = optimise.stated_bound({**{segments: 5 for segments in optimise.SEGMENTS}, 4: variables}, len(CORNERS))
    assert bound["maxiter"]["4"] == maxiter and bound["maxiter"]["3"] == 4
    assert bound["per_segment_count"]["4"] == runs
    every = optimise.stated_bound({segments: variables for segments in optimise.SEGMENTS}, len(CORNERS))
    assert every["total"] == 7 * runs + 25 <= 400


def test_stated_bound_past_the_kit_refused_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(optimise.bound, "POPSIZE", 6)
    tools = FakeTools()
    with pytest.raises(optimise.OptimiseInputError, match="stated run bound of 466 runs"):
        run_size(tmp_path, tools)
    assert tools.runs == 0


def test_sizing_records_the_bound_and_each_cf_reason(tmp_path):
    out, sizing = run_size(tmp_path, FakeTools())
    record = sizing["search"]["run_bound"]
    assert record["total"] <= record["max_runs"] == 400
    assert set(record["variables"]) == {str(segments) for segments in optimise.SEGMENTS}
    for side in "pn":
        assert sizing[f"{side}_ladder"]["cf_reason"]
        netlist.cf_side(sizing, side)


# --------------------------------------------------------------------------
# Tile side of the chosen point
# --------------------------------------------------------------------------

def tile_capacitance(side, count, unit_pf=4.0):
    return count * unit_pf * 1e-12 * fake_search().tile_share(side)


def test_tile_of_least_area_when_every_side_holds(tmp_path):
    tools = FakeTools()
    out, sizing = run_size(tmp_path, tools)
    assert sizing["decaptile"] == {"side_um": 10.0}
    assert sizing["decap_tiles"] == 1
    record = sizing["search"]["decap_tile"]
    assert record["side_um"] == 10.0 and record["tiles"] == 1 and "least clkout area" in record["reason"]
    assert set(record["ff_droop_pct"]) == {f"{side:g} um x 1" for side in netlist.TILE_SIDES_UM["sky130"]}
    # one tile of each side and the chosen capacitance of each, all in one batch a corner
    search = fake_search()
    counts = {side: sorted({1, math.ceil(1 / search.tile_share(side) - 1e-9)}) for side in search.tile_sides}
    assert all(len(values) == sum(map(len, counts.values())) for values in tools.estimated.values())
    assert set(tools.estimated) == set(CORNERS)


@pytest.mark.parametrize("failing, chosen", [(10.0, 14.0), (14.0, 10.0)])
def test_tile_side_with_unequal_estimates_in_both_orders(tmp_path, failing, chosen):
    tools = FakeTools()
    bad = tile_capacitance(failing, 1)
    tools.estimate = lambda corner, decap_f: 9.5 if math.isclose(decap_f, bad, rel_tol=1e-9) else 3.0
    out, sizing = run_size(tmp_path, tools)
    assert sizing["decaptile"]["side_um"] == chosen
    assert sizing["search"]["decap_tile"]["estimated_pct"][f"{failing:g} um x 1"]["ff"] == 9.5


@pytest.mark.parametrize("failing, chosen", [(10.0, 14.0), (14.0, 10.0)])
def test_tile_side_whose_ff_run_fails_is_passed_over(tmp_path, failing, chosen):
    tools = FakeTools()
    plain = tools.bench

    def bench(sizing, corner, name):
        if name == "droop" and sizing["decaptile"]["side_um"] == failing:
            return {"droop_pct": 9.2}
        return plain(sizing, corner, name)

    tools.bench = bench
    out, sizing = run_size(tmp_path, tools)
    assert sizing["decaptile"]["side_um"] == chosen
    assert sizing["search"]["decap_tile"]["ff_droop_pct"][f"{failing:g} um x 1"] == 9.2


def test_no_side_holding_keeps_the_search_tile(tmp_path):
    tools = FakeTools()
    tools.estimate = lambda corner, decap_f: 12.0
    out, sizing = run_size(tmp_path, tools)
    assert sizing["decaptile"]["side_um"] == 34.0
    assert "search tile stays" in sizing["search"]["decap_tile"]["reason"]


def test_tile_counts_one_and_the_same_capacitance():
    search = fake_search()
    search.tile_pf = {"tt": 4.0}
    found = search.tile_counts(Candidate(3, 10, 4, 2.0, 5.0, 3))
    assert found[34.0] == [1, 3]
    share = search.tile_share(10.0)
    assert share == pytest.approx((10.15 / 34.15) ** 2)
    assert found[10.0] == [1, math.ceil(3 / share)]
    assert search.tile_counts(Candidate(3, 10, 4, 2.0, 5.0, 1))[10.0] == [1, math.ceil(1 / share)]
    assert search.tile_counts(Candidate(3, 10, 4, 2.0, 5.0, 1))[34.0] == [1]


@pytest.mark.parametrize("units, side, tiles", [(1, 10.0, 12), (3, 10.0, 34), (64, 34.0, 64), (12, 20.0, 35)])
def test_search_area_on_the_smallest_side_of_equal_capacitance(units, side, tiles):
    search = fake_search()
    sizing = search.area_sizing(Candidate(3, 10, 4, 2.0, 5.0, units))
    assert sizing["decaptile"] == {"side_um": side} and sizing["decap_tiles"] == tiles
    assert tiles * search.tile_share(side) >= units
    assert (tiles - 1) * search.tile_share(side) < units


def test_a_cf_that_the_search_tile_would_hide_costs_area(tmp_path):
    # the fake's Cf lowers the peak dI/dt and adds 10 % to the area of the smaller tiles alone
    tools = FakeTools()
    plain_area, plain_bench = tools.area, tools.bench

    def area(sizing):
        found = plain_area(sizing)
        if sizing["decaptile"]["side_um"] < 34.0 and (sizing["p_ladder"]["cf_fF"] or sizing["n_ladder"]["cf_fF"]):
            found *= 1.1
        return found

    def bench(sizing, corner, name):
        found = plain_bench(sizing, corner, name)
        if name == "didt" and (sizing["p_ladder"]["cf_fF"] or sizing["n_ladder"]["cf_fF"]):
            found = dict(found, slew_vdd_didt=0.5 * found["slew_vdd_didt"], ratio=0.5 * found["ratio"])
        return found

    tools.area, tools.bench = area, bench
    out, sizing = run_size(tmp_path, tools)
    assert sizing["p_ladder"]["cf_fF"] == 0 and sizing["n_ladder"]["cf_fF"] == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_prefers_no_cf_over_a_lower_didt(reverse):
    runs = passing_runs(didt=0.03)
    quiet = passing_runs(didt=0.01)
    plain = candidate(1000, runs)
    with_cf = candidate(1010, quiet)
    with_cf.n_cf_ff = 34.4
    rows = optimise.limits(full())
    group = [with_cf, plain][::-1] if reverse else [with_cf, plain]
    assert optimise.choose(group, rows, CORNERS) is plain
    # past the tie share the least area wins, Cf or not
    with_cf.area_um2 = 900
    assert optimise.choose(group, rows, CORNERS) is with_cf
