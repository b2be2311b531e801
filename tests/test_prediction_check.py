# ==========================================================================
# test_prediction_check.py  comparisons of the model check study
# ==========================================================================

import importlib.util
import os

import pytest

from saaslewpadsizer import netlist, spec

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "studies", "prediction_check", "run.py")
CASES = os.path.join(ROOT, "tests", "cases", "prediction_check")


@pytest.fixture(autouse=True)
def pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")


def load_study():
    found = importlib.util.spec_from_file_location("prediction_check", SCRIPT)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


study = load_study()

EDGES = {"rise_ns": 2.56091, "fall_ns": 2.375951, "tplh_ns": 3.265272, "tphl_ns": 3.227424}


# --------------------------------------------------------------------------
# Errors against the bound
# --------------------------------------------------------------------------

def test_error_and_bound_edges():
    assert study.error(1.35, 1.0) == pytest.approx(0.35)
    assert study.caught({"error": 0.35, "doubled": 1.7, "halved": -0.33, "swapped": 0.0})["holds"]
    assert not study.caught({"error": 0.351, "doubled": 1.7, "halved": -0.33, "swapped": 0.0})["holds"]
    assert not study.caught({"error": -0.351, "doubled": 0.3, "halved": -0.68, "swapped": 0.0})["holds"]


def test_trials_catch_double_and_swap():
    predicted = {"rise_ns": 2.5, "fall_ns": 5.0}
    simulated = {"rise_ns": 2.4, "fall_ns": 5.2}
    found = study.trials(predicted, simulated, "rise_ns", "fall_ns")
    assert found["error"] == pytest.approx(2.5 / 2.4 - 1)
    assert found["doubled"] == pytest.approx(5.0 / 2.4 - 1)
    assert found["halved"] == pytest.approx(1.25 / 2.4 - 1)
    assert found["swapped"] == pytest.approx(5.0 / 2.4 - 1)
    assert study.caught(found) == {"holds": True, "doubled": True, "halved": True, "swapped": True}

    # equal counterparts: a swap cannot be told apart, in either order
    for first, second in (("rise_ns", "fall_ns"), ("fall_ns", "rise_ns")):
        found = study.trials({"rise_ns": 2.5, "fall_ns": 2.5}, {"rise_ns": 2.4, "fall_ns": 2.6}, first, second)
        assert not study.caught(found)["swapped"]


@pytest.mark.parametrize("predicted, simulated", [(0.0, 1.0), (1.0, 0.0), (float("nan"), 1.0), (1.0, None),
                                                  (-1.0, 1.0)])
def test_error_refuses(predicted, simulated):
    with pytest.raises(study.CheckError):
        study.error(predicted, simulated)


def test_signoff_gap_just_past_the_limit():
    close = {figure: value * 1.005 for figure, value in EDGES.items()}
    assert max(study.signoff_gap(close, EDGES).values()) == pytest.approx(0.005)
    far = dict(EDGES, tphl_ns=EDGES["tphl_ns"] * 1.0051)
    assert study.signoff_gap(far, EDGES)["tphl_ns"] > study.SIGNOFF_BOUND
    with pytest.raises(study.CheckError, match="no tplh_ns"):
        study.signoff_gap({name: value for name, value in EDGES.items() if name != "tplh_ns"}, EDGES)


# --------------------------------------------------------------------------
# Sign-off's values
# --------------------------------------------------------------------------

def test_read_values():
    assert study.read_values(os.path.join(CASES, "values.csv"), "tt") == pytest.approx(EDGES)


@pytest.mark.parametrize("name, corner, message", [
    ("values.csv", "ss", "no fall_ns, tplh_ns, tphl_ns at ss"),
    ("values_missing.csv", "tt", "no tphl_ns at tt"),
    ("values_failed.csv", "tt", "not a number"),
    ("values_twice.csv", "tt", "rise_ns twice"),
    ("values_not_csv.csv", "tt", "no row, where and value"),
    ("values_absent.csv", "tt", "cannot read"),
])
def test_read_values_refuses(name, corner, message):
    with pytest.raises(study.CheckError, match=message):
        study.read_values(os.path.join(CASES, name), corner)


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def test_decks():
    limits = spec.load(os.path.join(ROOT, "signoff", "clkout_sky130.limits.toml"))
    sizing = netlist.load_sizing(os.path.join(ROOT, "designs", "sky130", "sizing.json"))
    cell = netlist.cell_lines(sizing, "slewpad")

    deck = study.edge_deck(limits, "ss", cell, "edge at ss")
    assert f".include {study.PACKAGE}" in deck and "res_high__cap_high" in deck
    assert deck.count("\n.tran 5p 60n 0 20p\n") == 1

    fine = study.didt_deck(limits, "tt", cell, "slewpad", "fine", 1e-12, gear=True)
    assert ".option method=gear\n.tran 1e-12 5.5e-08 0 1e-12\n" in fine
    assert "\n.tran 5p" not in fine


def test_variant_changes_only_the_n_ladder():
    sizing = netlist.load_sizing(os.path.join(ROOT, "designs", "sky130", "sizing.json"))
    changed = study.variant(sizing)
    assert changed["n_ladder"]["resistor_um"] == 0.5
    assert sizing["n_ladder"]["resistor_um"] == 5.0
    changed["n_ladder"]["resistor_um"] = sizing["n_ladder"]["resistor_um"]
    assert changed == sizing


def test_schematic_must_match_the_sizing():
    sizing = netlist.load_sizing(os.path.join(ROOT, "designs", "sky130", "sizing.json"))
    assert study.schematic(sizing, "slewpad")[3] == ".subckt slewpad IN PAD VDD VSS"
    with pytest.raises(study.CheckError, match="is not the netlist"):
        study.schematic(study.variant(sizing), "slewpad")
