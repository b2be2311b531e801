# ==========================================================================
# test_droop.py  droop estimate from captured port currents
# ==========================================================================

import dataclasses
import math
import os

import numpy as np
import pytest

from saaslewpadsizer import droop, ngspice, paramnet
from saaslewpadsizer.droop import Currents, DroopError
from saaslewpadsizer.ngspice import RunError

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

NS     = 1e-9
DECAP  = 30e-12
HEADER = "time ivdd ivss ipad"

# Stand-in driver with Gaussian pulses from VDD into VSS and from VDD out of PAD. The PAD pulse
# sets the droop, so a PAD current of the wrong sign shows.
STAND_IN = """* stand-in slewpad and clkout
.subckt slewpad IN PAD VDD VSS
bdraw VDD VSS i = 5m*exp(-((time-20n)/2n)*((time-20n)/2n)/2)
bpad VDD PAD i = 20m*exp(-((time-60n)/1n)*((time-60n)/1n)/2)
rin IN 0 1meg
rpad PAD 0 1meg
.ends
.subckt clkout IN PAD VDD VSS
xdriver IN PAD VDD VSS slewpad
cdecap VDD VSS {decap}
.ends
""".format(decap=DECAP)


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    path = tmp_path_factory.mktemp("cells") / "stand_in.spice"
    path.write_text(STAND_IN)
    return path


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# ==========================================================================
# Estimate against hand values and the droop bench
# ==========================================================================

def test_step_into_capacitor(limits, tmp_path):
    # 100 mA for 2 ns out of 10 nF and cdie, short against the package's 63 ns period
    current, length, decap = 0.1, 2 * NS, 10e-9
    time = np.array([0, 10, 10.001, 12, 12.001, 40]) * NS
    drawn = np.array([0, 0, current, current, 0, 0])
    currents = Currents(time, drawn, drawn, np.zeros(len(time)))
    found = droop.estimate(limits, "tt", currents, decap, tmp_path)

    corner = limits.corner("tt")
    expected = 100 * current * length / (decap + corner.params["cdie"]) / corner.vdd
    assert found == pytest.approx(expected, rel=0.03)


def test_capture_and_estimate_against_bench(limits, stand_in, tmp_path):
    currents = droop.capture(limits, "tt", [stand_in], tmp_path / "capture")
    assert len(currents.time) > 1000
    assert np.max(currents.pad) == pytest.approx(20e-3, rel=0.01)
    assert np.max(currents.vss) == pytest.approx(5e-3, rel=0.01)

    # no decap gives back the captured run
    alone = droop.estimate(limits, "tt", currents, 0.0, tmp_path / "alone")
    assert alone == pytest.approx(currents.droop_pct, rel=0.01)

    # with decap, the droop bench on the same stand-in with its capacitor
    with open(os.path.join(BENCHES, "droop.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.replace(".include package.spice", f".include {os.path.join(BENCHES, 'package.spice')}")
    deck = "\n".join([title, ngspice.header(limits, "tt"), ngspice.parameters(limits.corner("tt")),
                      f".include {stand_in}", body])
    bench = ngspice.run(deck, tmp_path / "bench", ("droop_pct",), kit="sky130")["droop_pct"]
    found = droop.estimate(limits, "tt", currents, DECAP, tmp_path / "decap")
    assert found == pytest.approx(bench, rel=0.02)
    assert found != pytest.approx(alone, rel=0.1)


def test_unit_capacitance(limits, tmp_path):
    path = write(tmp_path / "unit.spice", [".subckt decapunit VDD VSS", "cunit VDD VSS 3p", ".ends"])
    assert droop.unit_capacitance(limits, "tt", [path], tmp_path / "run") == pytest.approx(3e-12, rel=1e-3)


# ==========================================================================
# Missing and garbled inputs
# ==========================================================================

GARBLED = {
    "missing": None,
    "header": ["time ivdd ivss", "0 0 0", "2e-9 0 0"],
    "word": [HEADER, "0 0 0 0", "2e-9 0 x 0"],
    "columns": [HEADER, "0 0 0 0", "2e-9 0 0"],
    "backwards": [HEADER, "0 0 0 0", "3e-9 0 0 0", "2e-9 0 0 0"],
    "nan": [HEADER, "0 0 0 0", "2e-9 nan 0 0"],
    "short": [HEADER, "0 0 0 0"],
    "early": [HEADER, "0 0 0 0", "0.5e-9 0 0 0"],
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_currents_fail(tmp_path, case):
    path = tmp_path / "currents.txt"
    if GARBLED[case]:
        write(path, GARBLED[case])
    with pytest.raises(DroopError):
        droop.read_currents(path)


@pytest.mark.parametrize("decap", [-1e-12, math.nan, True, "30p"])
def test_bad_decap_fails(limits, decap):
    time = np.array([0, 2 * NS])
    with pytest.raises(DroopError):
        droop.estimate_deck(limits, "tt", Currents(time, time, time, time), decap)


def test_failed_estimate_run_fails(limits, tmp_path):
    corner = limits.corner("tt")
    params = {name: value for name, value in corner.params.items() if name != "cload"}
    time = np.array([0, 2 * NS])
    with pytest.raises(RunError):
        droop.estimate(limits, dataclasses.replace(corner, params=params), Currents(time, time, time, time),
                       0.0, tmp_path)


def test_capture_without_the_cell_fails(limits, tmp_path):
    path = write(tmp_path / "other.spice", [".subckt other IN PAD VDD VSS", "r1 VDD VSS 1k", ".ends"])
    with pytest.raises(RunError):
        droop.capture(limits, "tt", [path], tmp_path / "run")


def test_capture_of_unknown_kit_fails(limits, stand_in, tmp_path):
    with pytest.raises(RunError, match="nokit"):
        droop.capture(dataclasses.replace(limits, kit="nokit"), "tt", [stand_in], tmp_path)


def test_bench_without_the_instance_fails(limits, stand_in, tmp_path):
    with open(os.path.join(BENCHES, "droop.sp")) as handle:
        text = handle.read().replace(droop.INSTANCE, "xdut in pad vddd vssd other")
    bench = write(tmp_path / "droop.sp", [text])
    with pytest.raises(DroopError, match="expected one"):
        droop.capture_deck(limits, "tt", [stand_in], bench=bench)


def test_unit_without_capacitance_fails(limits, tmp_path):
    path = write(tmp_path / "unit.spice", [".subckt decapunit VDD VSS", "runit VDD VSS 1k", ".ends"])
    with pytest.raises(DroopError, match="measured"):
        droop.unit_capacitance(limits, "tt", [path], tmp_path / "run")


def test_command_line_refuses_bad_input(tmp_path, capsys):
    (tmp_path / "full").mkdir()
    (tmp_path / "full" / "old.txt").write_text("x")
    assert droop.main(["slewpad.spice", "--out", str(tmp_path / "full")]) == 1
    assert droop.main(["slewpad.spice", "--decap", "30p", "--out", str(tmp_path / "new")]) == 1
    assert "not empty" in capsys.readouterr().err


@pytest.mark.parametrize("kit", ("sky130", "sg13g2"))
def test_command_line_takes_the_limits_of_the_netlists_kit(tmp_path, capsys, kit):
    # a corner that neither kit has shows which limits file was read
    path = write(tmp_path / "slewpad.spice", ["* slewpad.spice  generated by saaslewpadsizer netlist",
                                              f"* kit {kit}, 2 segments", "", STAND_IN])
    assert droop.main([str(path), "--corners", "hot", "--out", str(tmp_path / "runs")]) == 1
    assert f"clkout_{kit}.limits.toml: no corner 'hot'" in capsys.readouterr().err


def test_command_line_without_a_kit_fails(stand_in, tmp_path, capsys):
    assert droop.main([str(stand_in), "--out", str(tmp_path / "runs")]) == 1
    assert "names no kit" in capsys.readouterr().err


# ==========================================================================
# Estimates of many decaps in one batch run
# ==========================================================================

def pulse_currents():
    time = np.linspace(0, 80 * NS, 400)
    drawn = 0.05 * np.exp(-((time - 20 * NS) / (2 * NS)) ** 2 / 2)
    return Currents(time, drawn, drawn, np.zeros(len(time)))


def test_batch_equals_single_estimates(limits, tmp_path):
    # 10 pF and 100 pF give unequal droops in both orders of the batch
    currents = pulse_currents()
    single = [droop.estimate(limits, "ff", currents, value, tmp_path / f"single_{index}")
              for index, value in enumerate((10e-12, 100e-12))]
    assert single[0] != pytest.approx(single[1], rel=0.05)
    for values, expected in (((10e-12, 100e-12), single), ((100e-12, 10e-12), single[::-1])):
        text = droop.estimate_batch_deck(limits, "ff", currents, values)
        found = paramnet.run_batch(text, tmp_path / f"batch_{values[0]:g}", len(values), ("droop_pct",), "sky130")
        assert [result["droop_pct"] for result in found] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("values", [(), (0.0,), (-1e-12,), (math.inf,), ("10p",), (True,)])
def test_batch_refuses_bad_decaps(limits, values):
    with pytest.raises(DroopError, match="above 0 F"):
        droop.estimate_batch_deck(limits, "tt", pulse_currents(), values)
