# ==========================================================================
# test_model.py  equation model against worked numbers
# ==========================================================================

import dataclasses
import importlib.util
import json
import math
import os

import numpy
import pytest

from saaslewpadsizer import model, ngspice, spec
from saaslewpadsizer.model import ModelError
from saaslewpadsizer.netlist import SizingError
from saaslewpadsizer.ngspice import RunError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIT = {"form": "elmore", "k": {"sky130": 0.75}}


@pytest.fixture(autouse=True)
def fresh_cache(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    model.clear_cache()
    yield
    model.clear_cache()


def limits(kit="sky130"):
    return spec.load(os.path.join(ROOT, "signoff", f"clkout_{kit}.limits.toml"))


def two_corners(first, second):
    """A specification of two corners in the given order, each (name, vdd, lvdd)."""
    base = limits().corner("tt")
    corners = tuple(dataclasses.replace(base, name=name, vdd=vdd, params=dict(base.params, lvdd=lvdd))
                    for name, vdd, lvdd in (first, second))
    return spec.Spec("sky130", corners, (), (), "two corners")


# --------------------------------------------------------------------------
# Eq. 3 and eq. 2
# --------------------------------------------------------------------------

def test_segment_resistance_worked():
    # 5 segments of a 300 um device of 22.9 ohm: 114.5 ohm each
    assert model.segment_resistance(22.9, 5) == pytest.approx(114.5)
    assert model.segment_resistance(22.9, 1) == pytest.approx(22.9)
    # eq. 2: half the width, twice the resistance
    assert model.scaled_resistance(22.9, 300, 150) == pytest.approx(45.8)


@pytest.mark.parametrize("rp, segments", [(22.9, 0), (0.0, 5), (-1.0, 5), (22.9, 2.5), (float("nan"), 5),
                                          ("22.9", 5), (22.9, True)])
def test_segment_resistance_refuses(rp, segments):
    with pytest.raises(ModelError):
        model.segment_resistance(rp, segments)


# --------------------------------------------------------------------------
# Eq. 4 and the fitted form
# --------------------------------------------------------------------------

def test_eq4_at_four_segments():
    # Rg = 3 kohm, Cf = 75 fF: Rg*Cf = 225 ps, Td4 = 225 + 9 * 225 = 2250 ps
    assert model.ladder_delay_eq4(4, 3e3, 75e-15) == pytest.approx(2250e-12)
    assert model.ladder_delay_eq4(4, 3e3, 75e-15, td1_s=100e-12) == pytest.approx(2125e-12)
    assert model.ladder_delay_eq4(1, 3e3, 75e-15) == pytest.approx(225e-12)


def test_fitted_forms_at_four_segments():
    # Elmore: 0.75 * 225 ps * 4 * 5 / 2 = 1687.5 ps; gate 2 of 4: 0.75 * 225 * (8 - 1)
    assert model.ladder_delay(4, 3e3, 75e-15, "sky130", FIT) == pytest.approx(1687.5e-12)
    assert model.ladder_delay(4, 3e3, 75e-15, "sky130", FIT, node=2) == pytest.approx(1181.25e-12)
    # eq. 4 form: 225 + 0.5 * 9 * 225 = 1237.5 ps
    fit = {"form": "eq4", "k": {"sky130": 0.5}}
    assert model.ladder_delay(4, 3e3, 75e-15, "sky130", fit) == pytest.approx(1237.5e-12)
    # inverse: the Rg*Cf that gives 1687.5 ps at N = 4
    assert model.ladder_unit(4, 1687.5e-12, "sky130", FIT) == pytest.approx(225e-12)


def test_fitted_form_refuses():
    with pytest.raises(ModelError, match="past the last"):
        model.ladder_delay(4, 3e3, 75e-15, "sky130", FIT, node=5)
    with pytest.raises(ModelError, match="no coefficient for kit 'nokit'"):
        model.ladder_delay(4, 3e3, 75e-15, "nokit", FIT)
    with pytest.raises(ModelError, match="segments"):
        model.ladder_delay(0, 3e3, 75e-15, "sky130", FIT)


def test_committed_fit_loads():
    fit = model.load_fit()
    assert fit["form"] in model.FORMS
    assert set(fit["k"]) == {"sky130", "sg13g2"}
    assert all(0.5 < k < 1.0 for k in fit["k"].values())


def test_missing_fit_fails(tmp_path):
    with pytest.raises(ModelError, match="no ladder fit"):
        model.load_fit(tmp_path / "fit.json")


@pytest.mark.parametrize("text, message", [
    ("{not json", "unreadable"),
    ('{"form": "cubic", "k": {"sky130": 0.75}}', "'form'"),
    ('{"form": "elmore"}', "'k'"),
    ('{"form": "elmore", "k": {}}', "'k'"),
    ('{"form": "elmore", "k": {"sky130": -0.75}}', "positive"),
    ('{"form": "elmore", "k": {"sky130": "0.75"}}', "positive"),
    ('[1, 2]', "'form'"),
])
def test_garbled_fit_fails(tmp_path, text, message):
    path = tmp_path / "fit.json"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        model.load_fit(path)


# --------------------------------------------------------------------------
# Decap starting value, section III.1
# --------------------------------------------------------------------------

def test_decap_start_worked():
    # 11.5 pF * 3.3 V = 38 pC over one edge, dV = 0.33 V: 115 pF
    assert model.decap_starting_value(38e-12, 3.3) == pytest.approx(115.15e-12, rel=1e-3)


def test_decap_start_is_where_droop_is_ten_percent():
    start = model.decap_starting_value(38e-12, 3.3)
    assert 38e-12 / start == pytest.approx(0.33)
    assert 38e-12 / (start * 0.99) > 0.33


def test_decap_start_of_a_large_load_passes_the_ceiling():
    # a 25 pF load draws (25 + 1.5) pF * 3.3 V, which asks for more than the resonance allows
    start = model.decap_starting_value(26.5e-12 * 3.3, 3.3)
    assert start == pytest.approx(265e-12)
    assert start > model.decap_ceiling(limits().corner("tt"))


@pytest.mark.parametrize("charge, vdd", [(0.0, 3.3), (-1e-12, 3.3), (38e-12, 0.0), (float("inf"), 3.3)])
def test_decap_start_refuses(charge, vdd):
    with pytest.raises(ModelError):
        model.decap_starting_value(charge, vdd)


def test_edge_charge_worked():
    # 10 mA for 1 ns, then a ramp to zero over 1 ns: 10 pC + 5 pC
    times = [0.0, 1e-9, 2e-9, 3e-9]
    currents = [10e-3, 10e-3, 0.0, 0.0]
    assert model.edge_charge(times, currents, 0.0, 3e-9) == pytest.approx(15e-12)
    assert model.edge_charge(times, currents, 0.5e-9, 1.5e-9) == pytest.approx(5e-12 + 3.75e-12)


@pytest.mark.parametrize("times, currents, start, stop, message", [
    ([0.0, 1e-9], [1e-3, float("nan")], 0.0, 1e-9, "not finite"),
    ([0.0, 1e-9], [1e-3, 1e-3], 0.0, 2e-9, "outside"),
    ([0.0, 1e-9], [1e-3, 1e-3], 1e-9, 0.0, "empty"),
    ([0.0], [1e-3], 0.0, 1e-9, "two samples"),
    ([0.0, 1e-9, 1e-9], [1e-3, 1e-3, 1e-3], 0.0, 1e-9, "do not rise"),
])
def test_edge_charge_refuses(times, currents, start, stop, message):
    with pytest.raises(ModelError, match=message):
        model.edge_charge(times, currents, start, stop)


# --------------------------------------------------------------------------
# Resonance bound, section III.2
# --------------------------------------------------------------------------

def test_resonance_ceiling_worked():
    # 1 / ((2 pi 100 MHz)^2 * 10 nH) = 253.3 pF, less 10 pF of die
    corner = limits().corner("tt")
    assert model.decap_ceiling(corner) == pytest.approx(243.30e-12, abs=0.01e-12)


def test_resonance_just_past_the_ceiling():
    corner = limits().corner("tt")
    ceiling = model.decap_ceiling(corner)
    inductance = corner.params["lvdd"] + corner.params["lvss"]
    die = corner.params["cdie"]
    assert model.resonance_hz(inductance, die + ceiling) == pytest.approx(100e6)
    assert model.resonance_hz(inductance, die + ceiling + 1e-12) < 100e6
    assert model.resonance_hz(inductance, die + ceiling - 1e-12) > 100e6


@pytest.mark.parametrize("missing", ["fband", "lvdd", "lvss", "cdie"])
def test_resonance_needs_each_parameter(missing):
    corner = limits().corner("tt")
    params = {name: value for name, value in corner.params.items() if name != missing}
    with pytest.raises(ModelError, match=f"no parameter '{missing}'"):
        model.decap_ceiling(dataclasses.replace(corner, params=params))


# --------------------------------------------------------------------------
# Worst corner
# --------------------------------------------------------------------------

def test_worst_corner_both_orders():
    assert model.worst_corner({"tt": 1.0, "ss": 2.0}) == "ss"
    assert model.worst_corner({"ss": 2.0, "tt": 1.0}) == "ss"
    assert model.worst_corner({"tt": 1.0, "ss": 2.0}, greatest=False) == "tt"
    assert model.worst_corner({"ss": 2.0, "tt": 1.0}, greatest=False) == "tt"


@pytest.mark.parametrize("values", [{}, {"tt": 1.0, "ss": float("nan")}, {"ss": float("nan"), "tt": 1.0},
                                    {"tt": None}, {"tt": True}])
def test_worst_corner_refuses(values):
    with pytest.raises(ModelError):
        model.worst_corner(values)


def test_decap_ceiling_worst_both_orders():
    # more inductance, lower ceiling
    for order in ((("a", 3.3, 5e-9), ("b", 3.3, 6e-9)), (("b", 3.3, 6e-9), ("a", 3.3, 5e-9))):
        name, ceiling = model.decap_ceiling_worst(two_corners(*order))
        assert name == "b"
        assert ceiling == pytest.approx(1 / ((2 * math.pi * 100e6) ** 2 * 11e-9) - 10e-12)


def test_decap_start_worst_both_orders():
    # the same charge at a lower VDD needs more capacitance
    for order in ((("a", 3.3, 5e-9), ("b", 3.0, 5e-9)), (("b", 3.0, 5e-9), ("a", 3.3, 5e-9))):
        found = two_corners(*order)
        name, start = model.decap_start_worst({"a": 38e-12, "b": 38e-12}, found)
        assert (name, start) == ("b", pytest.approx(38e-12 / 0.3))
        name, start = model.decap_start_worst({"a": 50e-12, "b": 38e-12}, found)
        assert (name, start) == ("a", pytest.approx(50e-12 / 0.33))


# --------------------------------------------------------------------------
# Predriver and prediction, on canned run figures
# --------------------------------------------------------------------------

def table(siemens, threshold_step=6):
    """Transfer table of a device that conducts siemens*(VGS - Vt) above Vt = 6/24 of 3.3 V."""
    return {f"id{step:02d}_a": siemens * 3.3 / 24 * max(0, step - threshold_step) for step in range(25)}


# 300 um of pfet and 100 um of nfet: 100 and 150 uS/um above threshold, 0.15 and 0.3 mA/um at VDS = vdd/2,
# and the tables' last points at VDS = vdd (0.03 * 2.475 V and 0.015 * 2.475 V)
CANNED = {
    "p device": {"rp_ohm": 20.0, "isat_a": 0.07425, "ihalf_a": 0.045, "cg_f_per_um": 1.5e-15, **table(0.03)},
    "n device": {"rp_ohm": 20.0, "isat_a": 0.037125, "ihalf_a": 0.03, "cg_f_per_um": 2e-15, **table(0.015)},
    "unit inverter chains": {"rise1_s": 60e-12, "rise4_s": 210e-12, "fall1_s": 60e-12, "fall4_s": 210e-12},
    "ladder resistors": {"rg0_ohm": 3e3, "rg1_ohm": 6e3},
}

SIZING = {
    "kit": "sky130", "length_um": 0.5, "segments": 5,
    "pfet_segment": {"finger_um": 5.0, "fingers": 12},
    "nfet_segment": {"finger_um": 5.0, "fingers": 4},
    "p_ladder": {"resistor_um": 2.0, "width_um": 0.35, "cf_fF": 0},
    "n_ladder": {"resistor_um": 5.0, "width_um": 0.35, "cf_fF": 0},
    "pull_up_um": 2.0, "pull_down_um": 1.0,
    "predriver": {name: {"n_um": n, "p_um": p} for name, n, p in (
        ("in1", 1, 2), ("in2", 2, 4), ("nand", 4, 4), ("nor", 2, 8),
        ("pen", 4, 8), ("pdrv", 10, 20), ("yb", 4, 8), ("ndrv", 6, 12))},
}


class CannedRunner:
    def __init__(self, canned=CANNED, failing=()):
        self.canned = canned
        self.failing = failing
        self.decks = []

    def run(self, jobs):
        results = []
        for key, deck, figures in jobs:
            self.decks.append(deck)
            title = deck.split("\n")[0]
            found = next(values for name, values in self.canned.items() if name in title)
            if any(name in title for name in self.failing):
                found = RunError("ngspice: Timestep too small")
            results.append((key, found))
        return results


def test_predriver_stage_worked():
    # pen (8 um p) is 4 units and drives pdrv: 20 * 1.5 + 10 * 2 = 50 fF against
    # 4 * 5 fF, a fan-out of 2.5: 10 ps + 50 ps * 2.5
    devices = {"p": CANNED["p device"], "n": CANNED["n device"]}
    path = (("pen", "p", 1, ("pdrv",)),)
    delay = model.predriver_delay(SIZING, path, 5, devices, CANNED["unit inverter chains"])
    assert delay == pytest.approx(135e-12)
    # the NAND's two nfets in series count as one of half the width
    path = (("nand", "n", 2, ("pen",)),)
    delay = model.predriver_delay(SIZING, path, 5, devices, CANNED["unit inverter chains"])
    assert delay == pytest.approx(10e-12 + 50e-12 * 20e-15 / (2 * 5e-15))


def test_predict_worked():
    runner = CannedRunner()
    found = model.predict(SIZING, limits(), "tt", runner, FIT)

    # p ladder: Cf = 60 um * 1.5 fF, Rg*Cf = 270 ps; first 0.75 * 270, last 0.75 * 270 * 15
    assert found["cf_p_ff"] == pytest.approx(90)
    assert found["stagger_p_ns"] == pytest.approx(0.75 * 0.270 * 14)
    assert found["segment_rp_ohm"] == pytest.approx(100)

    # pen's 8 um pfet (0.2475 mA/um) swings 81 fF across 3.3 V in 135 ps; yb's 4 um nfet
    # (0.37125 mA/um) swings 54 fF in 120 ps
    assert found["ramp_rise_ns"] == pytest.approx(3.3 * 81e-15 / 1.98e-3 * 1e9)
    assert found["ramp_fall_ns"] == pytest.approx(3.3 * 54e-15 / 1.485e-3 * 1e9)

    # the edges are integrated with both sides, pen and yb switching pdrv (20/10 um) with the
    # 2 um pull-ups and ndrv (12/6 um) with the 1 um pull-downs at their own predriver delays.
    # The other ramps: yb's 8 um pfet (1.98 mA) into 54 fF, 90 ps; pen's 4 um nfet (1.485 mA)
    # into 81 fF, 180 ps.
    devices = {"p": CANNED["p device"], "n": CANNED["n device"]}

    def start(path, name):
        index = [entry[0] for entry in path].index(name)
        return model.predriver_delay(SIZING, path[:index + 1], 5, devices, CANNED["unit inverter chains"])

    corner = limits().corner("tt")
    curves = {kind: model.output_curve(CANNED[f"{kind} device"], width, 3.3) for kind, width in (("p", 300), ("n", 100))}
    rise = model.pad_edge("p", corner, curves, {
        "p": model.Side(5, 60, 90e-15, 3e3, 20, 10, 2, start(model.RISE_PATH, "pen"), 135e-12),
        "n": model.Side(5, 20, 40e-15, 6e3, 12, 6, 1, start(model.RISE_PATH, "yb"), 90e-12)})
    fall = model.pad_edge("n", corner, curves, {
        "p": model.Side(5, 60, 90e-15, 3e3, 20, 10, 2, start(model.FALL_PATH, "pen"), 180e-12),
        "n": model.Side(5, 20, 40e-15, 6e3, 12, 6, 1, start(model.FALL_PATH, "yb"), 120e-12)})
    assert found["predriver_rise_ns"] == pytest.approx(start(model.RISE_PATH, "pen") * 1e9)
    assert found["predriver_fall_ns"] == pytest.approx(start(model.FALL_PATH, "yb") * 1e9)
    assert found["rise_ns"] == pytest.approx((rise["t90_s"] - rise["t10_s"]) * 1e9, rel=1e-9)
    assert found["tplh_ns"] == pytest.approx(rise["t50_s"] * 1e9, rel=1e-9)
    assert found["fall_ns"] == pytest.approx((fall["t90_s"] - fall["t10_s"]) * 1e9, rel=1e-9)
    assert found["tphl_ns"] == pytest.approx(fall["t50_s"] * 1e9, rel=1e-9)
    assert found["tplh_ns"] > found["predriver_rise_ns"]

    # slower than every segment on at once, ln 9 * 20 ohm * 11.5 pF = 0.505 ns
    assert found["rise_ns"] > math.log(9) * 20 * 11.5e-3

    # falling input: pen's 4 um nfet (0.3 mA/um) drives 81 fF (pdrv 20/10, nor 8/2, five 2 um
    # pull-ups), and pdrv's 20 um pfet turns on at 0.1 mS/um: 2 mS * 1.2 mA / 81 fF
    assert found["turnoff_fall_didt_ma_per_ns"] == pytest.approx(2e-3 * 1.2e-3 / 81e-15 * 1e-6)
    # rising input: yb's 8 um pfet (0.15 mA/um) into 54 fF (ndrv 12/6, nand 4/4, five 1 um
    # pull-downs), ndrv's 6 um nfet at 0.15 mS/um: 0.9 mS * 1.2 mA / 54 fF = 20 mA/ns
    assert found["turnoff_rise_didt_ma_per_ns"] == pytest.approx(20.0)

    # first p gate heads for 1.65 V with 3 kohm * 90 fF / 2 = 135 ps; largest at step 7
    # (0.9625 V), where 6 mS * (1.65 - 0.9625) V / 135 ps = 30.56 mA/ns
    assert found["segment_p_didt_ma_per_ns"] == pytest.approx(6e-3 * 0.6875 / 135e-12 * 1e-6)
    # first n gate: 6 kohm * 40 fF / 2 = 120 ps, 3 mS * 0.6875 V / 120 ps = 17.19 mA/ns
    assert found["segment_n_didt_ma_per_ns"] == pytest.approx(3e-3 * 0.6875 / 120e-12 * 1e-6)

    # VDD takes the p segment, VSS the falling input's turn-off
    assert found["vdd_didt_ma_per_ns"] == pytest.approx(found["segment_p_didt_ma_per_ns"])
    assert found["vss_didt_ma_per_ns"] == pytest.approx(found["turnoff_fall_didt_ma_per_ns"])

    # refpad: 300 um pfet (30 mS) whose gate, 455 fF with the feedback inverter, is pulled by
    # the last p-chain nfet of 25 um (7.5 mA); 100 um nfet (15 mS), 205 fF, 16.67 um pfet
    assert found["ref_vdd_didt_ma_per_ns"] == pytest.approx(0.03 * 7.5e-3 / 455e-15 * 1e-6)
    assert found["ref_vss_didt_ma_per_ns"] == pytest.approx(0.015 * 16.67 * 1.5e-4 / 205e-15 * 1e-6)
    assert found["ratio"] == pytest.approx(found["vdd_didt_ma_per_ns"] / found["ref_vdd_didt_ma_per_ns"])
    assert found["vss_ratio"] == pytest.approx(found["vss_didt_ma_per_ns"] / found["ref_vss_didt_ma_per_ns"])

    # every figure finite, and a second call runs nothing new
    assert all(math.isfinite(value) for value in found.values())
    count = len(runner.decks)
    assert count == 4
    model.predict(SIZING, limits(), "tt", runner, FIT)
    assert len(runner.decks) == count


def test_predict_follows_the_corner():
    runner = CannedRunner()
    found = limits()
    decks = []
    for name in ("ss", "ff"):
        model.predict(SIZING, found, name, runner, FIT)
        decks.append("\n".join(runner.decks[-4:]))
    assert "parameters_res_high.spice" in decks[0] and ".temp 125" in decks[0]
    assert "parameters_res_low.spice" in decks[1] and ".temp -40" in decks[1]


@pytest.mark.parametrize("failing", ["p device", "unit inverter chains", "ladder resistors"])
def test_predict_failed_run_fails(failing):
    with pytest.raises(RunError, match="model run failed"):
        model.predict(SIZING, limits(), "tt", CannedRunner(failing=(failing,)), FIT)


@pytest.mark.parametrize("missing", ["cg_f_per_um", "ihalf_a", "id05_a"])
def test_predict_missing_figure_fails(missing):
    device = {name: value for name, value in CANNED["n device"].items() if name != missing}
    with pytest.raises(RunError, match=f"printed no {missing}"):
        model.predict(SIZING, limits(), "tt", CannedRunner(dict(CANNED, **{"n device": device})), FIT)


@pytest.mark.parametrize("figure, value, message", [
    ("id24_a", 0.0, "does not rise"),
    ("id07_a", -1e-3, "at least 0"),
    ("id07_a", float("nan"), "at least 0"),
    ("id07_a", "1e-3", "at least 0"),
    ("ihalf_a", 0.0, "ihalf_a"),
])
def test_predict_garbled_device_figure_fails(figure, value, message):
    device = dict(CANNED["p device"], **{figure: value})
    with pytest.raises(ModelError, match=message):
        model.predict(SIZING, limits(), "tt", CannedRunner(dict(CANNED, **{"p device": device})), FIT)


def garbled(path, value):
    sizing = json.loads(json.dumps(SIZING))
    node = sizing
    for key in path[:-1]:
        node = node[key]
    if value is None:
        del node[path[-1]]
    else:
        node[path[-1]] = value
    return sizing


@pytest.mark.parametrize("path, value, message", [
    (("segments",), "five", "segments must be a number"),
    (("segments",), 2.5, "must be whole"),
    (("segments",), 0, "at least 1"),
    (("nfet_segment",), None, "no nfet_segment.finger_um"),
    (("p_ladder", "resistor_um"), -2.0, "resistor_um"),
    (("predriver", "pen", "p_um"), None, "predriver.pen.p_um"),
    (("kit",), "nokit", "kit 'nokit'"),
])
def test_predict_garbled_sizing_fails(path, value, message):
    with pytest.raises(SizingError, match=message):
        model.predict(garbled(path, value), limits(), "tt", CannedRunner(), FIT)


def test_predict_corner_missing_a_parameter_fails():
    found = limits()
    corner = found.corner("tt")
    params = {name: value for name, value in corner.params.items() if name != "csig"}
    with pytest.raises(ModelError, match="no parameter 'csig'"):
        model.predict(SIZING, found, dataclasses.replace(corner, params=params), CannedRunner(), FIT)
    with pytest.raises(spec.SpecError, match="no corner 'hot'"):
        model.predict(SIZING, found, "hot", CannedRunner(), FIT)


def test_predict_without_fit_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "FIT_PATH", tmp_path / "fit.json")
    with pytest.raises(ModelError, match="no ladder fit"):
        model.predict(SIZING, limits(), "tt", CannedRunner())


# --------------------------------------------------------------------------
# Output curve and edge integration
# --------------------------------------------------------------------------

def square_law(knee, modulation, saturated=0.05):
    """Run figures of a 100 um device whose table follows the square law and whose
    output curve at full drive is (1 + modulation*VDS)*tanh(VDS/knee)."""
    def shape(volts):
        return (1 + modulation * volts) * math.tanh(volts / knee)
    return {"isat_a": saturated, "ihalf_a": saturated * shape(1.65) / shape(3.3),
            "rp_ohm": 0.1 / (saturated * shape(0.1) / shape(3.3)),
            **{f"id{step:02d}_a": saturated * (step / 24) ** 2 for step in range(25)}}


def test_output_curve_worked():
    # knee 0.5 V and 0.05 /V: 46.33 mA at vdd/2 and 8.513 mA at 0.1 V (11.746 ohm) of 50 mA
    data = square_law(0.5, 0.05)
    assert data["ihalf_a"] == pytest.approx(46.333e-3, rel=1e-4)
    assert data["rp_ohm"] == pytest.approx(11.746, rel=1e-4)
    curve = model.output_curve(data, 100, 3.3)
    assert curve.knee_v == pytest.approx(0.5, rel=1e-6)
    assert curve.modulation == pytest.approx(0.05, rel=1e-6)

    # at VGS = vdd/2 the table gives a quarter of 0.5 mA/um and the knee halves to 0.25 V:
    # 0.125 mA * (1.0125 / 1.165) * tanh(1) / tanh(13.2) = 82.74 uA/um at VDS = 0.25 V
    current, by_vgs, by_vds = model.drain_current(curve, 1.65, 0.25)
    assert current == pytest.approx(0.125e-3 * 1.0125 / 1.165 * math.tanh(1) / math.tanh(13.2))
    assert current == pytest.approx(82.74e-6, rel=1e-4)

    # slopes against central differences, inside a table step and past the knee
    for vgs, vds in ((1.71, 0.25), (2.9, 1.0), (3.3, 0.05), (1.0, -0.2)):
        current, by_vgs, by_vds = model.drain_current(curve, vgs, vds)
        assert by_vgs == pytest.approx((model.drain_current(curve, vgs + 1e-6, vds)[0]
                                        - model.drain_current(curve, vgs - 1e-6, vds)[0]) / 2e-6, rel=1e-5)
        assert by_vds == pytest.approx((model.drain_current(curve, vgs, vds + 1e-6)[0]
                                        - model.drain_current(curve, vgs, vds - 1e-6)[0]) / 2e-6, rel=1e-5)


@pytest.mark.parametrize("figure, value, message", [
    ("ihalf_a", 0.06, "must rise with VDS"),
    ("rp_ohm", 1.0, "must rise with VDS"),
    ("isat_a", None, "isat_a"),
    ("rp_ohm", float("nan"), "rp_ohm"),
    ("id24_a", 0.0, "does not rise"),
])
def test_output_curve_refuses(figure, value, message):
    data = dict(square_law(0.5, 0.05), **{figure: value})
    with pytest.raises(ModelError, match=message):
        model.output_curve(data, 100, 3.3)


def ideal_package():
    """The tt corner with the package's series parts nearly gone."""
    corner = limits().corner("tt")
    small = {"lvdd": 1e-15, "lvss": 1e-15, "lsig": 1e-15, "rvdd": 1e-6, "rvss": 1e-6, "rsig": 1e-6}
    return dataclasses.replace(corner, params=dict(corner.params, **small))


def ohmic(conductance_per_um):
    """A curve that conducts conductance_per_um at any gate voltage, linear in VDS."""
    current = conductance_per_um * 3.3
    return model.Curve(numpy.full(25, current), 3.3 / 24, 3.3, current, 1e6, 0.0)


def two_sides(p_start=1e-9, n_start=1e-9, p_rg=1e3):
    """Two segments of 50 um a side, 1 um stage and pull devices, 0.2 ns ramps."""
    return {"p": model.Side(2, 50, 50e-15, p_rg, 1, 1, 1, p_start, 0.2e-9),
            "n": model.Side(2, 50, 50e-15, 1e3, 1, 1, 1, n_start, 0.2e-9)}


def test_pad_edge_rc_limit():
    # two always-on pfet segments of 50 um at 0.1 mS/um are 100 ohm on csig + cload = 11.5 pF,
    # and the nfets conduct nothing: tau = 1.15 ns, 10-90 % in ln 9 * tau = 2.527 ns, 50 % at
    # ln 2 * tau = 0.797 ns after the integration starts, half a ramp before the inputs cross
    # vdd/2 at 1 ns. The 20 ps step of backward Euler lengthens tau by 0.9 %.
    found = model.pad_edge("p", ideal_package(), {"p": ohmic(1e-4), "n": ohmic(1e-16)}, two_sides())
    assert found["t90_s"] - found["t10_s"] == pytest.approx(math.log(9) * 1.15e-9, rel=0.015)
    assert found["t50_s"] == pytest.approx(0.9e-9 + math.log(2) * 1.15e-9, rel=0.015)

    # the falling pad mirrors it
    found = model.pad_edge("n", ideal_package(), {"p": ohmic(1e-16), "n": ohmic(1e-4)}, two_sides())
    assert found["t90_s"] - found["t10_s"] == pytest.approx(math.log(9) * 1.15e-9, rel=0.015)
    assert found["t50_s"] == pytest.approx(0.9e-9 + math.log(2) * 1.15e-9, rel=0.015)


def canned_curves():
    return {kind: model.output_curve(CANNED[f"{kind} device"], width, 3.3) for kind, width in (("p", 300), ("n", 100))}


def test_pad_edge_longer_ladder_slower():
    # the same segments behind 3 kohm and 30 kohm: the longer stagger sets the edge
    corner = limits().corner("tt")
    edges = [model.pad_edge("p", corner, canned_curves(), two_sides(p_start=0.8e-9, n_start=0.5e-9, p_rg=rg))
             for rg in (3e3, 30e3)]
    rises = [found["t90_s"] - found["t10_s"] for found in edges]
    assert rises[0] < rises[1]
    assert edges[0]["t10_s"] < edges[0]["t50_s"] < edges[0]["t90_s"]


def test_pad_edge_late_turn_off_slows_the_edge():
    # the nfets turning off after the pfets turn on draw a crowbar current, in either order of the calls
    corner = limits().corner("tt")
    for order in ((0.5e-9, 1.5e-9), (1.5e-9, 0.5e-9)):
        found = {n_start: model.pad_edge("p", corner, canned_curves(), two_sides(p_start=0.8e-9, n_start=n_start))
                 for n_start in order}
        assert found[1.5e-9]["t50_s"] > found[0.5e-9]["t50_s"]


@pytest.mark.parametrize("kind, side, change, message", [
    ("x", "p", {}, "edge kind"),
    ("p", "p", {"rg_ohm": -1e3}, "p side rg_ohm"),
    ("n", "n", {"gate_f": 0.0}, "n side gate_f"),
    ("p", "n", {"segments": 0}, "n segments"),
    ("p", "n", {"ramp_s": float("nan")}, "n side ramp_s"),
    ("n", "p", {"start_s": 0.0}, "p side start_s"),
])
def test_pad_edge_refuses(kind, side, change, message):
    sides = two_sides()
    sides[side] = dataclasses.replace(sides[side], **change)
    with pytest.raises(ModelError, match=message):
        model.pad_edge(kind, ideal_package(), {"p": ohmic(1e-4), "n": ohmic(1e-4)}, sides)


def test_pad_edge_that_never_ends_fails(monkeypatch):
    # pfets that never conduct leave the pad at VSS
    monkeypatch.setattr(model, "EDGE_STEPS", 50)
    with pytest.raises(ModelError, match="does not reach 90 %"):
        model.pad_edge("p", ideal_package(), {"p": ohmic(1e-16), "n": ohmic(1e-4)}, two_sides())


def test_pad_edge_needs_the_package():
    corner = ideal_package()
    corner = dataclasses.replace(corner, params={name: value for name, value in corner.params.items()
                                                 if name != "lsig"})
    with pytest.raises(ModelError, match="no parameter 'lsig'"):
        model.pad_edge("p", corner, {"p": ohmic(1e-4), "n": ohmic(1e-4)}, two_sides())


# --------------------------------------------------------------------------
# Supply dI/dt terms
# --------------------------------------------------------------------------

def test_driven_didt_worked():
    # 2 mS * 1.2 mA / 81 fF = 29.63 mA/ns
    assert model.driven_didt(2e-3, 1.2e-3, 81e-15) == pytest.approx(29.63e6, rel=1e-4)


@pytest.mark.parametrize("gm, drive, capacitance", [(0.0, 1e-3, 1e-13), (1e-3, -1e-3, 1e-13),
                                                    (1e-3, 1e-3, 0.0), (float("nan"), 1e-3, 1e-13)])
def test_driven_didt_refuses(gm, drive, capacitance):
    with pytest.raises(ModelError):
        model.driven_didt(gm, drive, capacitance)


def test_first_gate_worked():
    # 1 mS/um above Vt = 0.825 V on a 0.1375 V table. With a ladder behind it the gate heads for
    # 1.65 V with 1 kohm * 100 fF / 2 = 50 ps: at step 6 half the gm, 0.5 mS * 0.825 V, at step 7
    # 1 mS * 0.6875 V, the largest, so 10 um give 10 mS * 0.6875 V / 50 ps = 137.5 mA/ns.
    currents = model.transfer(table(1e-3), 1.0)
    assert model.first_gate_didt(currents, 3.3, 10, 1e3, 100e-15, 5) == pytest.approx(137.5e6)
    # one segment alone heads for 3.3 V with 100 ps: 10 mS * 2.3375 V / 100 ps
    assert model.first_gate_didt(currents, 3.3, 10, 1e3, 100e-15, 1) == pytest.approx(233.75e6)
    # mid-rail transconductance of the same table
    assert model.transconductance(currents, 3.3, 12) == pytest.approx(1e-3)


def test_first_gate_threshold_at_the_target():
    # conduction from step 11 still counts below 1.65 V, from step 12 nothing is left
    assert model.first_gate_didt(model.transfer(table(1e-3, 11), 1.0), 3.3, 10, 1e3, 100e-15, 5) > 0
    with pytest.raises(ModelError, match="no rising current below"):
        model.first_gate_didt(model.transfer(table(1e-3, 12), 1.0), 3.3, 10, 1e3, 100e-15, 5)


def test_transfer_refuses():
    with pytest.raises(ModelError, match="id24_a"):
        model.transfer({name: value for name, value in table(1e-3).items() if name != "id24_a"}, 1.0)
    with pytest.raises(ModelError, match="does not rise"):
        model.transfer(dict(table(1e-3), id24_a=0.0), 1.0)
    with pytest.raises(ModelError, match="inner step"):
        model.transconductance(model.transfer(table(1e-3), 1.0), 3.3, 24)


def test_unknown_kit_has_no_devices():
    found = dataclasses.replace(limits(), kit="nokit")
    with pytest.raises(ModelError, match="kit 'nokit'"):
        model.device_deck(found, found.corner("tt"), "p", 300, 0.5)


# --------------------------------------------------------------------------
# One real device run
# --------------------------------------------------------------------------

def test_device_run_sky130(tmp_path):
    batch = ngspice.Batch(tmp_path, 1, 1, kit="sky130")
    found = model.device(limits(), "tt", "p", 300, 0.5, batch)

    # thick-oxide pfet, 300 um: tens of ohms and tens of mA
    assert 10 < found["rp_ohm"] < 50
    assert 0.02 < found["isat_a"] < 0.1
    assert 1e-15 < found["cg_f_per_um"] < 3e-15

    # the table's last point is the saturation bias, and half the drain voltage gives less
    assert found["id24_a"] == pytest.approx(found["isat_a"], rel=1e-4)
    assert found["id00_a"] < 1e-6 < found["ihalf_a"] < found["isat_a"]
    assert model.transfer(found, 300) == sorted(model.transfer(found, 300))
    assert model.on_resistance(limits(), "tt", "p", 300, 0.5, batch) == found["rp_ohm"]
    assert batch.runs == 1


# --------------------------------------------------------------------------
# Ladder study fit
# --------------------------------------------------------------------------

def study():
    path = os.path.join(ROOT, "studies", "ladder_delay", "run.py")
    loaded = importlib.util.spec_from_file_location("ladder_delay_run", path)
    module = importlib.util.module_from_spec(loaded)
    loaded.loader.exec_module(module)
    return module


def test_study_fit_recovers_coefficients():
    run = study()
    points = [(n, 2e-10, 0.76 * 2e-10 * n * (n + 1) / 2) for n in range(2, 17)]
    assert run.relative_fit(points, "elmore") == pytest.approx(0.76)
    assert max(abs(value) for value in run.residuals(points, "elmore", 0.76)) < 1e-12
    points = [(n, 2e-10, 2e-10 + 0.5 * 2e-10 * (n - 1) ** 2) for n in range(2, 17)]
    assert run.relative_fit(points, "eq4") == pytest.approx(0.5)
    assert run.worst([0.01, -0.03, 0.02]) == -0.03
    assert run.worst([-0.03, 0.04]) == 0.04
