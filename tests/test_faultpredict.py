# ==========================================================================
# test_faultpredict.py  model predictions of the planted code faults
# ==========================================================================

import copy
import json
import math
import os

import pytest

from saaslewpadsizer import droop, faultpredict, model, netlist, ngspice, spec
from saaslewpadsizer.faultpredict import FaultError
from saaslewpadsizer.netlist import SizingError
from saaslewpadsizer.ngspice import RunError

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES     = os.path.join(ROOT, "tests", "cases", "faultpredict")
COMMITTED = os.path.join(ROOT, "designs", "sky130", "sizing.json")
SG13G2    = os.path.join(ROOT, "tests", "cases", "kitfiles", "sizing_sg13g2.json")
FIT       = {"form": "elmore", "k": {"sky130": 0.75}}

# The edge model lies within 5 % of ngspice on every case of the prediction check, and the
# bound stays below the 12 % between the faulted rise and fall, so a swapped edge shows.
EDGE_BOUND   = 0.08
# the model's known error
CHANGE_BOUND = 0.35


@pytest.fixture(autouse=True)
def fresh_cache():
    # canned and real runs share deck texts, so no test may see another's cache
    model.clear_cache()
    yield
    model.clear_cache()


def sizing_case():
    with open(os.path.join(CASES, "sizing_n5.json")) as handle:
        return json.load(handle)


def canned_runs():
    with open(os.path.join(CASES, "canned_runs.json")) as handle:
        return json.load(handle)


class CannedRunner:
    """Model runs from the case file; any other deck (or a title in failing) gives a run error."""

    def __init__(self, failing=(), replies=None):
        self.canned = canned_runs()
        self.failing = failing
        self.replies = replies or {}
        self.titles = []

    def run(self, jobs):
        results = []
        for key, deck, figures in jobs:
            title = deck.split("\n")[0]
            self.titles.append(title)
            found = next((values for name, values in {**self.canned, **self.replies}.items() if name in title),
                         None)
            if found is None or any(name in title for name in self.failing):
                found = RunError("ngspice: Timestep too small")
            results.append((key, found))
        return results


# --------------------------------------------------------------------------
# Choosing and judging
# --------------------------------------------------------------------------

def test_choose_greatest_in_both_orders():
    assert faultpredict.choose({"Xrp1": 0.40, "Xrp2": 0.06}) == "Xrp1"
    assert faultpredict.choose({"Xrp2": 0.06, "Xrp1": 0.40}) == "Xrp1"
    assert faultpredict.choose({"Xmp1": 3.1, "Xmp5": 3.4}) == "Xmp5"
    assert faultpredict.choose({"Xmp5": 3.4, "Xmp1": 3.1}) == "Xmp5"


def test_choose_tie_keeps_the_first():
    assert faultpredict.choose({"Xrp2": 0.06, "Xrp3": 0.06}) == "Xrp2"
    assert faultpredict.choose({"Xrp3": 0.06, "Xrp2": 0.06}) == "Xrp3"


@pytest.mark.parametrize("values", [{}, {"Xrp1": float("nan")}, {"Xrp1": 0.4, "Xrp2": "0.5"},
                                    {"Xrp1": True}, {"Xrp1": None}])
def test_choose_refuses(values):
    with pytest.raises(FaultError):
        faultpredict.choose(values)


def row(high=None, low=None):
    return spec.Row("didt_ratio", "didt.ratio", low, high, 0, False, "")


def test_judge_just_past_each_limit():
    assert faultpredict.judge(row(high=0.5), {"tt": 0.5})["verdict"] == "predicted miss"
    assert faultpredict.judge(row(high=0.5), {"tt": 0.5001})["verdict"] == "caught"
    assert faultpredict.judge(row(low=100), {"tt": 100})["verdict"] == "predicted miss"
    assert faultpredict.judge(row(low=100), {"tt": 99.99})["verdict"] == "caught"


def test_judge_worst_corner_in_both_orders():
    for values in ({"tt": 0.3, "ss": 0.6}, {"ss": 0.6, "tt": 0.3}):
        found = faultpredict.judge(row(high=0.5), values)
        assert (found["verdict"], found["corner"], found["didt_ratio"]) == ("caught", "ss", 0.6)
    for values in ({"tt": 120.0, "ff": 90.0}, {"ff": 90.0, "tt": 120.0}):
        assert faultpredict.judge(row(low=100), values)["corner"] == "ff"


@pytest.mark.parametrize("values", [{}, {"tt": float("nan")}, {"tt": "0.3"}])
def test_judge_refuses(values):
    with pytest.raises(FaultError):
        faultpredict.judge(row(high=0.5), values)


def test_row_without_the_name_fails(limits):
    with pytest.raises(FaultError, match="no row 'nodroop'"):
        faultpredict.row_of(limits, "nodroop")


# --------------------------------------------------------------------------
# Faulted sizings in the model, on canned runs
# --------------------------------------------------------------------------

def predict(sizing, limits, corner="tt"):
    return model.predict(sizing, limits, corner, CannedRunner(), FIT)


def test_faulted_copies_leave_the_sizing(limits):
    sizing = sizing_case()
    kept = copy.deepcopy(sizing)
    assert faultpredict.bypassed(sizing, 3)["p_ladder"]["bypassed"] == [3]
    assert faultpredict.half_width(sizing, 2)["pfet_segment"]["widths_um"] == [60, 30, 60, 60, 60]
    assert sizing == kept


def test_stated_intact_ladder_changes_nothing(limits):
    sizing = sizing_case()
    stated = copy.deepcopy(sizing)
    stated["pfet_segment"]["widths_um"] = [60.0] * 5
    stated["p_ladder"]["bypassed"] = []
    assert predict(stated, limits) == predict(sizing, limits)


def test_bypassed_first_resistor_worked(limits):
    intact = predict(sizing_case(), limits)
    found = predict(faultpredict.bypassed(sizing_case(), 1), limits)

    # segment 1's gate on pdrv: 60 um at 0.1 mS/um, pdrv's 10 um nfet at 0.3 mA/um, 90 fF: 200 mA/ns
    assert found["segment_p_didt_ma_per_ns"] == pytest.approx(6e-3 * 3e-3 / 90e-15 * 1e-6)
    assert found["vdd_didt_ma_per_ns"] == pytest.approx(200)
    assert found["ratio"] == pytest.approx(200 / intact["ref_vdd_didt_ma_per_ns"])
    assert found["ref_vdd_didt_ma_per_ns"] == intact["ref_vdd_didt_ma_per_ns"]
    assert found["vss_ratio"] == intact["vss_ratio"]

    # one resistor less in front of the first gate: an earlier rising edge
    assert found["tplh_ns"] < intact["tplh_ns"]
    assert found["tphl_ns"] == pytest.approx(intact["tphl_ns"], rel=1e-3)


def test_bypassed_later_resistor_keeps_the_first_gate(limits):
    intact = predict(sizing_case(), limits)
    for index in (2, 3, 5):
        found = predict(faultpredict.bypassed(sizing_case(), index), limits)
        assert found["segment_p_didt_ma_per_ns"] == pytest.approx(intact["segment_p_didt_ma_per_ns"])
        # the merged gates reach the edge integration
        assert found["tplh_ns"] != pytest.approx(intact["tplh_ns"], rel=1e-4)


def test_half_width_segment(limits):
    intact = predict(sizing_case(), limits)
    found = predict(faultpredict.half_width(sizing_case(), 1), limits)

    # 270 of 300 um: 20 ohm * 300 / 270, with rvdd and rsig of 0.25 ohm, at 8 mA
    assert found["voh_drop_v"] == pytest.approx(8e-3 * (0.5 + 20 * 300 / 270))
    assert intact["voh_drop_v"] == pytest.approx(8e-3 * 20.5)
    assert found["vol_v"] == intact["vol_v"]
    assert found["rise_ns"] > intact["rise_ns"]


@pytest.mark.parametrize("path, value, message", [
    (("pfet_segment", "widths_um"), [60.0] * 4, "must hold 5 values"),
    (("pfet_segment", "widths_um"), [60.0, 0.0, 60.0, 60.0, 60.0], "segment 2"),
    (("pfet_segment", "widths_um"), "60", "list of 5 widths"),
    (("pfet_segment", "widths_um"), [60.0, "60", 60.0, 60.0, 60.0], "segment 2"),
    (("p_ladder", "bypassed"), [0], "not one of 1 to 5"),
    (("p_ladder", "bypassed"), [6], "not one of 1 to 5"),
    (("p_ladder", "bypassed"), [2, 2], "repeat"),
    (("p_ladder", "bypassed"), 1, "must be a list"),
])
def test_garbled_fault_keys_fail(limits, path, value, message):
    sizing = sizing_case()
    sizing[path[0]][path[1]] = value
    with pytest.raises(SizingError, match=message):
        predict(sizing, limits)


# --------------------------------------------------------------------------
# Missing or garbled inputs of the prediction
# --------------------------------------------------------------------------

def test_sizing_without_segments_fails(limits, tmp_path):
    sizing = sizing_case()
    del sizing["segments"]
    with pytest.raises(SizingError, match="no segments"):
        faultpredict.predict(limits, sizing, CannedRunner(), ["tt"], tmp_path, FIT)
    sizing["segments"] = float("nan")
    with pytest.raises(SizingError, match="whole number"):
        faultpredict.predict(limits, sizing, CannedRunner(), ["tt"], tmp_path, FIT)


@pytest.mark.parametrize("corners, error, message", [
    (["tt", "hot"], spec.SpecError, "no corner 'hot'"),
    ([], FaultError, "list of corner names"),
    ("tt", FaultError, "list of corner names"),
    (["tt", "tt"], FaultError, "repeat"),
])
def test_unknown_corner_fails(limits, tmp_path, corners, error, message):
    runner = CannedRunner()
    with pytest.raises(error, match=message):
        faultpredict.predict(limits, sizing_case(), runner, corners, tmp_path, FIT)
    assert runner.titles == []


@pytest.mark.parametrize("kit, other", [("sky130", "sg13g2"), ("sg13g2", "sky130")])
def test_sizing_of_another_kit_fails(tmp_path, kit, other):
    sizing = dict(sizing_case(), kit=kit)
    runner = CannedRunner()
    with pytest.raises(FaultError, match=f"kit {kit} and the specification of {other}"):
        faultpredict.predict(spec.load(os.path.join(ROOT, "signoff", f"clkout_{other}.limits.toml")), sizing,
                             runner, ["tt"], tmp_path, FIT)
    assert runner.titles == []


@pytest.mark.parametrize("kit, sizing", [("sky130", COMMITTED), ("sg13g2", SG13G2)])
def test_command_takes_the_limits_of_the_sizings_kit(tmp_path, capsys, kit, sizing):
    # a corner that neither kit has shows which limits file was read
    assert faultpredict.main([sizing, "--corners", "hot", "--out", str(tmp_path / "runs")]) == 1
    assert f"clkout_{kit}.limits.toml: no corner 'hot'" in capsys.readouterr().err


def test_failed_model_run_fails(limits, tmp_path):
    with pytest.raises(RunError, match="model run failed"):
        faultpredict.predict(limits, sizing_case(), CannedRunner(failing=("ladder resistors",)), ["tt"], tmp_path, FIT)


def test_failed_droop_run_fails(limits, tmp_path):
    runner = CannedRunner(failing=("droop current capture",), replies={"capacitance": {"unit_pf": 2.3}})
    with pytest.raises(RunError, match="droop run capture tt failed"):
        faultpredict.predict(limits, sizing_case(), runner, ["tt"], tmp_path, FIT)


def test_capture_without_currents_fails(limits, tmp_path):
    # the run prints its figure but writes no currents
    runner = CannedRunner(replies={"droop current capture": {"droop_pct": 2.0}, "capacitance": {"unit_pf": 2.3}})
    with pytest.raises(droop.DroopError, match="currents_tt.txt: cannot read"):
        faultpredict.predict(limits, sizing_case(), runner, ["tt"], tmp_path, FIT)


def test_capture_deck_points_at_its_file(limits, tmp_path):
    path = tmp_path / "currents_tt.txt"
    deck = faultpredict.capture_deck(limits, "tt", [tmp_path / "slewpad.spice"], path)
    assert f"wrdata {path} ivdd ivss ipad" in deck
    with pytest.raises(FaultError, match="cannot point"):
        faultpredict.capture_deck(limits, "tt", [tmp_path / "slewpad.spice"], tmp_path / "a b.txt")


# --------------------------------------------------------------------------
# The committed sizing at tt, on ngspice
# --------------------------------------------------------------------------

def edge_deck(limits, sizing, element=None):
    """The edge bench on clkout, with element's fingers halved when given."""
    lines = netlist.cell_lines(sizing, "slewpad")
    if element:
        fingers = sizing["pfet_segment"]["fingers"]
        found = [index for index, line in enumerate(lines) if line.startswith(f"{element} ")]
        assert len(found) == 1 and lines[found[0]].endswith(f" m={fingers}")
        lines[found[0]] = lines[found[0]][:-len(str(fingers))] + str(fingers // 2)
    with open(os.path.join(ROOT, "benches", "edge.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    body = body.replace(".include package.spice", f".include {os.path.join(ROOT, 'benches', 'package.spice')}")
    cells = lines + netlist.cell_lines(sizing, "decaptile") + netlist.cell_lines(sizing, "clkout")
    return "\n".join([f"* edge check, {element or 'intact'}", ngspice.header(limits, "tt"),
                      ngspice.parameters(limits.corner("tt")), *cells, body])


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    limits = spec.load(os.path.join(ROOT, "signoff", "clkout_sky130.limits.toml"))
    sizing = netlist.load_sizing(COMMITTED)
    root = tmp_path_factory.mktemp("faultpredict")
    batch = ngspice.Batch(root / "runs", 3, 20, kit="sky130")

    model.clear_cache()
    faults = faultpredict.predict(limits, sizing, batch, ["tt"], root / "droop")
    runs = batch.runs
    element = faults["pfet_half_width"]["element"]
    swapped = model.predict(faultpredict.half_width(sizing, int(element[3:])), limits, "tt", batch)["fall_ns"]
    model.clear_cache()

    # droop.py's own capture and estimate with no decap, apart from the runner
    netlists = root / "cells"
    netlists.mkdir()
    path = netlists / "slewpad.spice"
    path.write_text("\n".join(netlist.cell_lines(sizing, "slewpad")))
    currents = droop.capture(limits, "tt", [path], root / "capture")
    estimate = droop.estimate(limits, "tt", currents, 0.0, root / "estimate")

    bench = ngspice.Batch(root / "bench", 2, 2, kit="sky130")
    figures = ("rise_ns", "fall_ns")
    edges = dict(bench.run([(name, edge_deck(limits, sizing, name), figures) for name in (None, element)]))
    return {"faults": faults, "runs": runs, "swapped": swapped, "estimate": estimate, "edges": edges,
            "element": element, "sizing": sizing}


def test_prediction_held(committed):
    faults = committed["faults"]

    bypass = faults["gate_resistor_bypassed"]
    assert bypass["element"] in bypass["candidates"]
    assert bypass["faulted"]["didt_ratio"]["tt"] > bypass["intact"]["didt_ratio"]["tt"]
    assert bypass["candidates"][bypass["element"]] == max(bypass["candidates"].values())

    half = faults["pfet_half_width"]
    assert half["faulted"]["rise_ns"]["tt"] > half["intact"]["rise_ns"]["tt"]
    assert half["faulted"]["voh_drop_v"]["tt"] > half["intact"]["voh_drop_v"]["tt"]

    removed = faults["decap_removed"]
    assert removed["element"] == f"Xdecap1..Xdecap{committed['sizing']['decap_tiles']}"
    assert removed["faulted"]["droop_pct"]["tt"] == pytest.approx(committed["estimate"], rel=1e-3)

    # model, capture, unit and two estimates, all through the runner
    assert committed["runs"] == 8
    for entry in faults.values():
        if isinstance(entry, dict):
            assert entry["verdict"] in ("caught", "predicted miss")


def test_half_width_rise_against_the_edge_bench(committed):
    half = committed["faults"]["pfet_half_width"]
    intact, faulted = committed["edges"][None], committed["edges"][committed["element"]]
    predicted = half["faulted"]["rise_ns"]["tt"]

    # the bound resolves a doubled or a swapped edge, and the prediction lies within it
    error = predicted / faulted["rise_ns"] - 1
    assert abs(error) < EDGE_BOUND
    assert abs(2 * predicted / faulted["rise_ns"] - 1) > EDGE_BOUND
    assert abs(committed["swapped"] / faulted["rise_ns"] - 1) > EDGE_BOUND

    # the slowing that the fault adds
    simulated = faulted["rise_ns"] - intact["rise_ns"]
    change = predicted - half["intact"]["rise_ns"]["tt"]
    assert simulated > 0
    assert abs(change / simulated - 1) < CHANGE_BOUND
    assert math.isfinite(error)
