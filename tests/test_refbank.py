# ==========================================================================
# test_refbank.py  charge rule that sizes the equal-droop bank
# ==========================================================================

import json
import math

import pytest

from saaslewpadsizer import kitfiles, netlist, ngspice, refbank, spec
from saaslewpadsizer.refbank import BankError

SIZING = refbank.ROOT / "designs" / "sky130" / "sizing.json"
CASE   = refbank.ROOT / "tests" / "cases" / "kitfiles" / "sizing_sg13g2.json"
SIZINGS = {"sky130": SIZING, "sg13g2": CASE}


def corner_figures(charge=40.0, droop=50.0, unit=2.0):
    return {"refpad_rise_pc": charge, "refpad_fall_pc": charge / 20, "clkout_droop_mv": droop, "unit_pf": unit}


# ==========================================================================
# Rule
# ==========================================================================

@pytest.mark.parametrize("needed, units", [(1, 2), (2, 4), (3, 4), (511, 512), (512, 1024)])
def test_whole_bank_holds_the_need(needed, units):
    # charge over droop is needed units of 1 pF, just at each power of two
    assert refbank.bank_units(needed * 1e-12 * 0.1, 0.1, 1e-12) == (needed, units)


def test_need_just_past_a_unit():
    assert refbank.bank_units(511.01e-12 * 0.1, 0.1, 1e-12) == (512, 1024)


@pytest.mark.parametrize("values", [
    (0.0, 0.1, 1e-12), (1e-11, -0.1, 1e-12), (1e-11, 0.1, 0.0), (math.nan, 0.1, 1e-12),
    (1e-11, math.inf, 1e-12), (True, 0.1, 1e-12), ("40p", 0.1, 1e-12), (None, 0.1, 1e-12),
])
def test_rule_refuses_garbled_numbers(values):
    with pytest.raises(BankError):
        refbank.bank_units(*values)


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_worst_of_each_figure(first, second):
    # the greatest charge, the least droop and the least unit, each at its own corner, in both orders
    figures = {first: corner_figures(charge=44.0, droop=60.0, unit=2.5),
               second: corner_figures(charge=36.0, droop=40.0, unit=2.0)}
    found = refbank.record(figures)
    assert (found["charge_corner"], found["droop_corner"], found["unit_corner"]) == (first, second, second)
    assert found["needed_units"] == 550
    assert found["units"] == 1024


def test_falling_charge_counts_when_larger():
    figures = {"a": dict(corner_figures(), refpad_fall_pc=80.0)}
    assert refbank.record(figures)["charge_pc"] == 80.0


@pytest.mark.parametrize("figures", [{}, {"a": {"refpad_rise_pc": 40.0}}, {"a": dict(corner_figures(), unit_pf=math.nan)}])
def test_record_refuses_missing_figures(figures):
    with pytest.raises((BankError, KeyError, ValueError)):
        refbank.record(figures)


# ==========================================================================
# Simulated charge against a hand calculation
# ==========================================================================

def test_rising_charge_is_the_load_charge(tmp_path):
    # refpad's rising edge draws (cload + csig) * vdd from VDD, plus its crowbar and predriver
    limits = spec.load(kitfiles.limits("sky130"))
    sizing = netlist.load_sizing(SIZING)
    corner = limits.corner("tt")
    deck = refbank.charge_deck(limits, corner, refbank._cells(sizing, ["refpad"]))
    found = ngspice.run(deck, tmp_path, ("refpad_rise_pc", "refpad_fall_pc"), kit="sky130")
    load_pc = (corner.params["cload"] + corner.params["csig"]) * corner.vdd * 1e12
    assert load_pc < found["refpad_rise_pc"] < 1.15 * load_pc
    assert 0 < found["refpad_fall_pc"] < 0.1 * load_pc


def test_committed_record_gives_the_committed_bank():
    sizing = json.loads(SIZING.read_text())
    record = sizing["refdroop_bank"]
    needed, units = refbank.bank_units(record["charge_pc"] * 1e-12, record["droop_mv"] * 1e-3,
                                       record["unit_pf"] * 1e-12)
    assert (needed, units) == (record["needed_units"], record["units"])
    assert f".param bank_units={units}\n" in (refbank.BENCHES / "refdroop.sp").read_text()


def test_command_refuses_nokit(tmp_path):
    sizing = json.loads(SIZING.read_text())
    sizing["kit"] = "nokit"
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    assert refbank.main([str(path), "--runs", str(tmp_path / "runs")]) == 2
    assert json.loads(path.read_text())["kit"] == "nokit"


# ==========================================================================
# Kit of the sizing
# ==========================================================================

@pytest.mark.parametrize("kit", ("sky130", "sg13g2"))
def test_files_of_the_sizings_kit(kit):
    sizing = json.loads(SIZINGS[kit].read_text())
    assert refbank.files(sizing) == (kitfiles.limits(kit), kitfiles.config(kit))
    assert refbank.files(sizing, "given.limits.toml", "given.toml") == ("given.limits.toml", "given.toml")


@pytest.mark.parametrize("kit, other", [("sky130", "sg13g2"), ("sg13g2", "sky130")])
def test_clkdroop_deck_of_each_kit(kit, other):
    deck = refbank.clkdroop_deck(spec.load(kitfiles.limits(kit)), "tt", "")
    assert f"* {kitfiles.deck_name(kit, 'clkdroop')}.sp  clkout's droop" in deck
    assert f"* {kitfiles.deck_name(other, 'clkdroop')}.sp  " not in deck


@pytest.mark.parametrize("kit, other", [("sky130", "sg13g2"), ("sg13g2", "sky130")])
def test_sizing_of_another_kit_is_refused(tmp_path, kit, other):
    class Refused:
        def run(self, jobs):
            raise AssertionError("no run may start")

    sizing = json.loads(SIZINGS[kit].read_text())
    with pytest.raises(BankError, match=f"kit {kit} and the specification of {other}"):
        refbank.simulate(spec.load(kitfiles.limits(other)), sizing, tmp_path, runner=Refused())


def test_missing_clkdroop_deck_fails(monkeypatch):
    monkeypatch.setitem(kitfiles.DECKS, "sg13g2", {"refdroop": "refdroop_sg13g2", "clkdroop": "clkdroop_missing"})
    with pytest.raises(BankError, match="make_refdroop.py --kit sg13g2 --only clkdroop"):
        refbank.clkdroop_deck(spec.load(kitfiles.limits("sg13g2")), "tt", "")
