# ==========================================================================
# test_optimise.py  least-area search on fake runs
# ==========================================================================

import dataclasses
import json
import math
import os

import pytest

from saaslewpadsizer import cli, optimise, spec
from saaslewpadsizer.kits import KitError
from saaslewpadsizer.ngspice import BudgetError, RunError
from saaslewpadsizer.optimise import Candidate, OptimiseError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "clkout_sky130.limits.toml")


def limits():
    return spec.load(LIMITS)


def template():
    with open(os.path.join(ROOT, "designs", "sky130", "sizing.json")) as handle:
        return json.load(handle)


# --------------------------------------------------------------------------
# Fakes
# --------------------------------------------------------------------------

class FakeTools:
    """Figures from a few lines of arithmetic; bench(sizing, corner, bench) may be replaced."""

    def __init__(self, max_runs=400, unit_pf=4.0):
        self.runs = 0
        self.failed = 0
        self.limit = max_runs
        self.unit = unit_pf

    def _spend(self, count):
        if self.runs + count > self.limit:
            raise BudgetError(f"{count} more runs would pass {self.limit}")
        self.runs += count

    def edges(self, sizing):
        p_ladder = sizing["p_ladder"]["resistor_um"]
        n_ladder = sizing["n_ladder"]["resistor_um"]
        return {"rise_ns": 2 + 0.2 * p_ladder, "tplh_ns": 3 + 0.2 * p_ladder,
                "fall_ns": 2 + 0.1 * n_ladder, "tphl_ns": 3 + 0.1 * n_ladder}

    def bench(self, sizing, corner, bench):
        segments = sizing["segments"]
        if bench == "edge":
            return self.edges(sizing)
        if bench == "dc":
            return {"voh_drop_v": 8 / (segments * sizing["pfet_segment"]["fingers"]),
                    "vol_v": 3 / (segments * sizing["nfet_segment"]["fingers"])}
        if bench == "droop":
            return {"droop_pct": 3.0}
        if bench == "pdn":
            return {"resonance_mhz": 300.0}
        return {"slew_vdd_didt": 0.02 + 0.001 * segments, "slew_vss_didt": 0.02,
                "ratio": 0.1, "vss_ratio": 0.1}

    def simulate(self, jobs):
        jobs = list(jobs)
        self._spend(len(jobs))
        found = []
        for key, sizing, corner, bench in jobs:
            result = self.bench(sizing, corner, bench)
            if isinstance(result, Exception):
                self.failed += 1
            found.append((key, result))
        return found

    def predict(self, sizing, corner):
        self._spend(1)
        return self.edges(sizing)

    def on_resistance(self, corner, kind, width_um, length_um):
        self._spend(1)
        return 40.0 if kind == "p" else 15.0

    def area(self, sizing):
        return 1000 + 100 * sizing["segments"] + 1000 * sizing["decap_units"]

    def unit_pf(self, sizing, corner):
        self._spend(1)
        return self.unit


def run_size(tmp_path, tools, limits_spec=None, max_runs=400):
    out = tmp_path / "sizing.json"
    sizing = optimise.size(limits_spec or limits(), out, max_runs, template(), tools, log=lambda text: None)
    return out, sizing


def candidate(area, runs, segments=2):
    found = Candidate(segments, 10, 4, 2.0, 5.0, 1, runs=runs)
    found.area_um2 = area
    return found


def passing_runs(didt=0.03):
    tools = FakeTools()
    runs = {}
    for corner in optimise.CORNERS:
        for bench in optimise.BENCHES:
            runs[(corner, bench)] = tools.bench(template(), corner, bench)
        runs[(corner, "didt")]["slew_vdd_didt"] = didt
    return runs


# --------------------------------------------------------------------------
# Judging
# --------------------------------------------------------------------------

def test_shortfall_just_past_each_limit():
    rows = {row.name: row for row in optimise.limits(limits())}
    assert optimise.shortfall(rows["rise_ns"], 5 / 1.3) == 0
    assert optimise.shortfall(rows["rise_ns"], 5 / 1.3 * 1.001) > 0
    assert optimise.shortfall(rows["vol_v"], 0.4) == 0
    assert optimise.shortfall(rows["vol_v"], 0.401) > 0
    assert optimise.shortfall(rows["resonance_mhz"], 100.0) == 0
    assert optimise.shortfall(rows["resonance_mhz"], 99.9) > 0


def test_missing_and_nan_figures_are_a_finite_penalty():
    row = optimise.limits(limits())[0]
    for value in (None, math.nan, math.inf, "0.1"):
        assert optimise.shortfall(row, value) == optimise.PENALTY


@pytest.mark.parametrize("fault", ["error", "missing", "nan"])
@pytest.mark.parametrize("reverse", [False, True])
def test_failed_missing_or_nan_never_chosen(fault, reverse):
    rows = optimise.limits(limits())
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
    assert optimise.choose(pool, rows, optimise.CORNERS) is good


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_within_two_percent_takes_least_didt(reverse):
    rows = optimise.limits(limits())
    least = candidate(1000.0, passing_runs(didt=0.05), segments=2)
    close = candidate(1019.0, passing_runs(didt=0.03), segments=3)
    far = candidate(1030.0, passing_runs(didt=0.01), segments=4)
    pool = [least, close, far]
    pool = pool[::-1] if reverse else pool
    assert optimise.choose(pool, rows, optimise.CORNERS) is close


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_didt_takes_least_area(reverse):
    rows = optimise.limits(limits())
    first = candidate(1000.0, passing_runs(didt=0.03), segments=2)
    second = candidate(1010.0, passing_runs(didt=0.03), segments=3)
    pool = [second, first] if reverse else [first, second]
    assert optimise.choose(pool, rows, optimise.CORNERS) is first


# --------------------------------------------------------------------------
# Whole search on fakes
# --------------------------------------------------------------------------

def test_search_writes_every_key_and_the_record(tmp_path):
    tools = FakeTools()
    out, sizing = run_size(tmp_path, tools)
    written = json.loads(out.read_text())
    assert set(template()) - {"search"} <= set(written)
    record = written["search"]
    assert record["runs"] == tools.runs <= 400
    assert record["guard_band"]["edges_and_delays"] == 1.3
    assert set(record["figures"]) == {"tt", "ss", "ff"}
    assert [entry["segments"] for entry in record["best_of_each_n"]] == list(range(2, 9))
    assert written["pfet_segment"]["finger_um"] == 5.0
    assert 0.55 <= written["p_ladder"]["resistor_um"] <= 12


def test_failed_run_of_least_area_is_counted_and_not_chosen(tmp_path):
    tools = FakeTools()
    plain = tools.bench

    def bench(sizing, corner, name):
        if sizing["segments"] == 2 and name == "didt":
            return RunError("ngspice: simulation(s) aborted")
        if sizing["segments"] == 3 and name == "pdn":
            return {"resonance_mhz": math.nan}
        return plain(sizing, corner, name)

    tools.bench = bench
    out, sizing = run_size(tmp_path, tools)
    assert sizing["segments"] not in (2, 3)
    assert sizing["search"]["failed_runs"] >= 1
    assert sizing["search"]["infeasible"] >= 2


def test_rows_no_candidate_meets_end_with_error_and_no_file(tmp_path):
    base = limits()
    rows = tuple(dataclasses.replace(row, max=0.5) if row.name == "rise_ns" else row for row in base.rows)
    tight = dataclasses.replace(base, rows=rows)
    with pytest.raises(OptimiseError, match="no candidate|no shortlisted"):
        run_size(tmp_path, FakeTools(), tight)
    assert not (tmp_path / "sizing.json").exists()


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


def test_heavy_load_charge_rule_above_ceiling_is_not_refused(tmp_path):
    base = limits()
    corners = tuple(dataclasses.replace(corner, params=dict(corner.params, cload=25e-12)) for corner in base.corners)
    heavy = dataclasses.replace(base, corners=corners)
    tools = FakeTools(unit_pf=4.0)
    plain = tools.bench

    # droop holds from 3 units on
    def bench(sizing, corner, name):
        if name == "droop":
            return {"droop_pct": 25.0 / sizing["decap_units"]}
        return plain(sizing, corner, name)

    tools.bench = bench
    out, sizing = run_size(tmp_path, tools, heavy)
    decap = sizing["search"]["decap"]
    assert decap["charge_rule_above_ceiling"]
    assert decap["charge_rule_units"] > decap["ceiling_units"]
    assert sizing["decap_units"] == 3


@pytest.mark.parametrize("bound", [5, 40, 90])
def test_run_bound_respected(tmp_path, bound):
    tools = FakeTools(max_runs=bound)
    with pytest.raises(OptimiseError, match="run bound"):
        run_size(tmp_path, tools, max_runs=bound)
    assert tools.runs <= bound
    assert not (tmp_path / "sizing.json").exists()


def test_run_bound_above_four_hundred_refused(tmp_path):
    with pytest.raises(OptimiseError, match="max-runs"):
        run_size(tmp_path, FakeTools(), max_runs=401)


def test_final_rerun_that_fails_writes_nothing(tmp_path):
    tools = FakeTools()
    plain = tools.bench
    seen = {}

    # every point holds once, then fails its second run
    def bench(sizing, corner, name):
        key = (json.dumps(sizing, sort_keys=True), corner, name)
        seen[key] = seen.get(key, 0) + 1
        if seen[key] > 1 and name == "edge":
            return RunError("ngspice: Timestep too small")
        return plain(sizing, corner, name)

    tools.bench = bench
    with pytest.raises(OptimiseError, match="re-run"):
        run_size(tmp_path, tools)
    assert not (tmp_path / "sizing.json").exists()
