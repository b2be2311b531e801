# ==========================================================================
# test_ngspice.py  corner headers, log reading and batch runs
# ==========================================================================

import math
import os

import pytest

from saaslewpadsizer import ngspice, spec
from saaslewpadsizer.ngspice import BudgetError, RunError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURES = os.path.join(ROOT, "tests", "fixtures")
KITS = ("sky130", "sg13g2")
CORNERS = ("tt", "ss", "ff")


def limits(kit):
    return spec.load(os.path.join(ROOT, "signoff", f"clkout_{kit}.limits.toml"))


def fixture_lines(name):
    with open(os.path.join(FIXTURES, name)) as handle:
        return [line.rstrip() for line in handle.read().split("\n")[1:] if line.strip()]


# --------------------------------------------------------------------------
# Headers against sign-off's decks
# --------------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("corner", CORNERS)
def test_header_is_signoffs(kit, corner):
    found = limits(kit)
    expected = fixture_lines(f"signoff_header_{kit}_{corner}.spice")
    header = ngspice.header(found, corner).rstrip("\n").split("\n")
    parameters = ngspice.parameters(found.corner(corner)).rstrip("\n").split("\n")
    assert header + parameters == expected
    assert header[-1] == f".temp {found.corner(corner).temp}"


def test_header_by_kit_name():
    found = limits("sky130")
    assert ngspice.header("sky130", found.corner("ss")) == ngspice.header(found, "ss")
    assert "rescap/res_high__cap_high.spice" in ngspice.header(found, "ss")
    assert "rescap/res_low__cap_low__lin.spice" in ngspice.header(found, "ff")
    with pytest.raises(RunError, match="no model header for kit 'nokit'"):
        ngspice.header("nokit", found.corner("tt"))


def test_header_without_kit_files(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RunError, match="cannot read the model library"):
        ngspice.header(limits("sky130"), "tt")
    with pytest.raises(RunError, match="no OSDI models"):
        ngspice.init("sg13g2")


@pytest.mark.parametrize("kit", KITS)
def test_init_is_signoffs(kit):
    expected = fixture_lines(f"signoff_spiceinit_{kit}")
    found = ngspice.init(kit).rstrip("\n").split("\n")
    assert found[:-1] == expected[:-1]
    assert found[-1] == f"setcs sourcepath = ( $sourcepath '{ROOT}' )"


# --------------------------------------------------------------------------
# Reading a log
# --------------------------------------------------------------------------

GOOD = """
No. of Data Rows : 3028
rise_s              =  3.242233e-09 targ=  1.098421e-08 trig=  7.741978e-09
rise_ns = 3.2422330000e+00
fall_ns = 3.1334680000e+00
x = 1
Note: Simulation executed from .control section
"""


def test_parse_good():
    assert ngspice.parse(GOOD, ["rise_ns", "fall_ns", "rise_s", "x"]) == {
        "rise_ns": 3.242233, "fall_ns": 3.133468, "rise_s": 3.242233e-09, "x": 1.0}
    assert ngspice.parse(GOOD, ["fall_ns"]) == {"fall_ns": 3.133468}


@pytest.mark.parametrize("line, message", [
    (" meas tran rise_s trig v(board) val=0.33 rise=1 targ v(board) val=2.97 rise=1 failed!", "failed"),
    ("Error: measure  rise_s  trig(TRIG) : out of interval", "Error: measure"),
    ("tphl_s = failed", "failed"),
    ("Error: no such vector board", "no such vector"),
    ("Warning from checkvalid: vector tphl_ns is not available or has zero length.", "not available"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node \"pad\"",
     "doAnalyses"),
    ("Timestep too small", "Timestep too small"),
    ("simulation(s) aborted", "aborted"),
    ("Warning: 'r1 a b' is not a valid resistor instance line, ignored!", "ignored"),
])
def test_parse_error_lines(line, message):
    with pytest.raises(RunError, match=message):
        ngspice.parse(GOOD + line + "\n", ["rise_ns"])


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("fall_ns = 3.1334680000e+00\n", ""), "not printed: fall_ns"),
    (GOOD.replace("3.1334680000e+00", "nan"), "'nan' is not a finite number"),
    (GOOD.replace("3.1334680000e+00", "-nan"), "'-nan' is not a finite number"),
    (GOOD.replace("3.1334680000e+00", "inf"), "'inf' is not a finite number"),
    (GOOD.replace("3.1334680000e+00", "3.13x"), "'3.13x' is not a finite number"),
    (GOOD.replace("3.1334680000e+00", "1e999"), "'1e999' is not a finite number"),
    ("", "not printed: rise_ns, fall_ns"),
])
def test_parse_refused(text, message):
    with pytest.raises(RunError, match=message):
        ngspice.parse(text, ["rise_ns", "fall_ns"])


# --------------------------------------------------------------------------
# Real runs
# --------------------------------------------------------------------------

# 1 kohm and 1 pF, so the 10-90 % rise is RC ln 9 = 2.1972 ns
RC = """* rc.sp  rise of an RC step response
v1 in 0 pulse(0 1 1n 1p 1p 20n 40n)
r1 in out 1k
c1 out 0 1p
.tran 1p 12n
.control
set num_threads=1
run
meas tran rise_s trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
meas tran {second} trig v(out) val={level} rise=1 targ v(out) val=0.9 rise=1
let rise_ns = rise_s*1e9
print rise_ns
.endc
.end
"""
GOOD_DECK = RC.format(second="again_s", level=0.1)
FAILING_DECK = RC.format(second="never_s", level=2)


def test_run_rc(tmp_path):
    found = ngspice.run(GOOD_DECK, tmp_path / "rc", ["rise_ns"])
    assert found["rise_ns"] == pytest.approx(1e-9 * math.log(9) * 1e9, rel=0.01)
    assert (tmp_path / "rc" / "run.sp").read_text() == GOOD_DECK
    assert "rise_ns = " in (tmp_path / "rc" / "run.log").read_text()


def test_run_failed_measure(tmp_path):
    with pytest.raises(RunError, match="never_s"):
        ngspice.run(FAILING_DECK, tmp_path, ["rise_ns"])


def test_run_bad_line(tmp_path):
    with pytest.raises(RunError, match="exit code 1"):
        ngspice.run(GOOD_DECK.replace("c1 out 0 1p", "c1 out 0 1p\nq9 nowhere"), tmp_path, ["rise_ns"])


def test_run_dropped_line(tmp_path):
    # ngspice drops an element line it cannot read with a warning and simulates without it
    with pytest.raises(RunError, match="ignored"):
        ngspice.run(GOOD_DECK.replace("c1 out 0 1p", "c1 out 0 1p\nr9 out"), tmp_path, ["rise_ns"])


def test_run_needs_one_thread(tmp_path):
    with pytest.raises(RunError, match="num_threads=1"):
        ngspice.run(GOOD_DECK.replace("set num_threads=1\n", ""), tmp_path / "rc", ["rise_ns"])
    with pytest.raises(RunError, match="num_threads=1"):
        ngspice.run(GOOD_DECK.replace("set num_threads=1", "set num_threads=4"), tmp_path / "rc", ["rise_ns"])
    assert not (tmp_path / "rc").exists()


def test_run_hang_guard(tmp_path):
    slow = GOOD_DECK.replace(".tran 1p 12n", ".tran 1f 1u")
    with pytest.raises(RunError, match="still running"):
        ngspice.run(slow, tmp_path, ["rise_ns"], limit_seconds=1)


# one nfet at DC through each corner's header
DEVICE = {"sky130": "xn d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5",
          "sg13g2": "xn d g 0 0 sg13_hv_nmos w=10u l=0.45u"}


def device_deck(found, corner):
    return (f"* nfet.sp  drain current at vdd\n{ngspice.header(found, corner)}"
            f"{ngspice.parameters(found.corner(corner))}"
            f"vd d 0 {{vdd}}\nvg g 0 {{vdd}}\n{DEVICE[found.kit]}\n.op\n"
            ".control\nset num_threads=1\nrun\nlet id_ma = -i(vd)*1000\nprint id_ma\n.endc\n.end\n")


@pytest.mark.parametrize("kit", KITS)
def test_run_kit_corners(kit, tmp_path):
    found = limits(kit)
    current = {corner: ngspice.run(device_deck(found, corner), tmp_path / corner, ["id_ma"], kit=kit)["id_ma"]
               for corner in CORNERS}
    assert 0 < current["ss"] < current["tt"] < current["ff"]


def test_run_sg13g2_needs_its_models(tmp_path):
    with pytest.raises(RunError, match="exit code 1"):
        ngspice.run(device_deck(limits("sg13g2"), "tt"), tmp_path, ["id_ma"])


# --------------------------------------------------------------------------
# Batches
# --------------------------------------------------------------------------

def test_batch_counts_and_refuses(tmp_path):
    batch = ngspice.Batch(tmp_path, 2, 3)
    results = batch.run([("a", GOOD_DECK, ["rise_ns"]), ("b", GOOD_DECK, ["rise_ns"])])
    assert [key for key, _ in results] == ["a", "b"]
    assert batch.runs == 2 and batch.failed == 0

    with pytest.raises(BudgetError, match="budget of 3"):
        batch.run([("c", GOOD_DECK, ["rise_ns"]), ("d", GOOD_DECK, ["rise_ns"])])
    assert batch.runs == 2

    batch.run([("c", GOOD_DECK, ["rise_ns"])])
    assert batch.runs == 3
    assert sorted(os.listdir(tmp_path)) == ["run_0001", "run_0002", "run_0003"]
    with pytest.raises(BudgetError):
        batch.run([("d", GOOD_DECK, ["rise_ns"])])


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_batch_keeps_failures(order, tmp_path):
    decks = {"good": GOOD_DECK, "bad": FAILING_DECK}
    batch = ngspice.Batch(tmp_path, 2, 10)
    results = dict(batch.run([(key, decks[key], ["rise_ns"]) for key in order]))
    assert list(results) == list(order)
    assert results["good"]["rise_ns"] == pytest.approx(2.1972, rel=0.01)
    assert isinstance(results["bad"], RunError) and "never_s" in str(results["bad"])
    assert batch.runs == 2 and batch.failed == 1


CONFIG_CORNERS = {"sky130": ("fast_hot", "slow_cold"),
                  "sg13g2": ("fast_hot", "slow_cold", "ss_bcs", "ss_highv_cold_bcs", "ss_lowv_cold_bcs")}


@pytest.mark.parametrize("kit, corner", [(kit, corner) for kit, names in CONFIG_CORNERS.items() for corner in names])
def test_header_is_signoffs_at_the_configured_crossings(kit, corner):
    found = spec.with_project_corners(limits(kit), os.path.join(ROOT, "signoff", f"clkout_{kit}.toml"))
    expected = fixture_lines(f"signoff_header_{kit}_{corner}.spice")
    header = ngspice.header(found, corner).rstrip("\n").split("\n")
    parameters = ngspice.parameters(found.corner(corner)).rstrip("\n").split("\n")
    assert [line.rstrip() for line in header + parameters] == expected


def test_every_configured_corner_has_a_header_fixture():
    for kit, names in CONFIG_CORNERS.items():
        found = spec.with_project_corners(limits(kit), os.path.join(ROOT, "signoff", f"clkout_{kit}.toml"))
        assert tuple(corner.name for corner in found.corners) == ("tt", "ss", "ff") + names
