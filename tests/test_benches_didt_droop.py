# ==========================================================================
# test_benches_didt_droop.py  didt and droop benches on stand-in cells
# ==========================================================================

import math
import os

import pytest

from saaslewpadsizer import ngspice
from saaslewpadsizer.ngspice import RunError

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

NS   = 1e-9
PEAK = 1e-9    # printed peaks are in A/ns

DIDT  = ("slew_vdd_didt", "slew_vss_didt", "ref_vdd_didt", "ref_vss_didt", "ratio", "vss_ratio")
EDGES = ("slew_vdd_rise", "slew_vdd_fall", "slew_vss_rise", "slew_vss_fall")

# A Gaussian current pulse of height ipk and width tau, drawn from VDD into VSS, droops the
# rails by (lvdd + lvss)*ipk/(tau*sqrt(e)) at its steepest point, plus (rvdd + rvss)*ipk/sqrt(e)
# there. It is smooth, so it hardly sets off the package ringing.
PULSE_WIDTH  = 2 * NS
PULSE_SPREAD = 1.15    # simulated over hand value, either way; a factor of 2 is far outside


def bench_deck(limits, name, cells, edit=None):
    """The bench as sign-off runs it, with the tt header and the given cells."""
    with open(os.path.join(BENCHES, name)) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.replace(".include package.spice", f".include {os.path.join(BENCHES, 'package.spice')}")
    if edit:
        assert edit[0] in body
        body = body.replace(*edit)
    return "\n".join([title, ngspice.header(limits, "tt"), ngspice.parameters(limits.corner("tt")), cells, body])


# --------------------------------------------------------------------------
# Stand-in cells
# --------------------------------------------------------------------------

def pwl(pieces, stop=300 * NS):
    """Current from 0 plus (start, slope, duration) ramps, as PWL points."""
    times = sorted({0.0, stop, *(start for start, _, _ in pieces),
                    *(start + duration for start, _, duration in pieces)})
    values = [sum(slope * min(max(time - start, 0.0), duration) for start, slope, duration in pieces)
              for time in times]
    return "pwl(" + " ".join(f"{time:.6g} {value:.9g}" for time, value in zip(times, values)) + ")"


def ramp_cell(name, vdd, vss):
    """Cell whose VDD port draws the vdd ramps and whose VSS port returns the vss ramps."""
    return "\n".join([f".subckt {name} IN PAD VDD VSS", f"idraw VDD 0 {pwl(vdd)}", f"ireturn 0 VSS {pwl(vss)}",
                      "rin IN 0 1meg", "rpad PAD 0 1meg", ".ends"])


def pulse(center, height):
    phase = f"(time-{center:g})/{PULSE_WIDTH:g}"
    return f"{height:g}*exp(-{phase}*{phase}/2)"


def pulse_cell(heights):
    """clkout stand-in that draws Gaussian pulses from VDD into VSS."""
    current = " + ".join(pulse(center, height) for center, height in heights)
    return "\n".join([".subckt clkout IN PAD VDD VSS", f"bdraw VDD VSS i = {current}",
                      "rin IN 0 1meg", "rpad PAD 0 1meg", ".ends"])


def run_didt(limits, tmp_path, slewpad, refpad, figures=DIDT + EDGES, edit=None):
    cells = ramp_cell("slewpad", *slewpad) + "\n" + ramp_cell("refpad", *refpad)
    return ngspice.run(bench_deck(limits, "didt.sp", cells, edit), tmp_path, figures, kit="sky130")


def up_and_down(start, slope, width, back, fall_slope):
    """Ramp up for width, then down to 0 at fall_slope from back."""
    return [(start, slope, width), (back, -fall_slope, slope * width / fall_slope)]


QUIET = ([(3 * NS, 1e7, 1 * NS)], [(3 * NS, 1e7, 1 * NS)])


# ==========================================================================
# didt
# ==========================================================================

def test_didt_known_ramps(limits, tmp_path):
    # a steep step after the fall window, in the last 0.5 ns, must not count
    slewpad = (up_and_down(3 * NS, 2e7, 1 * NS, 14 * NS, 0.5e7) + [(21.7 * NS, 1e9, 0.1 * NS)],
               up_and_down(3.3 * NS, 1.2e7, 1 * NS, 13 * NS, 1.2e7))
    refpad = (up_and_down(3 * NS, 8e7, 0.25 * NS, 13 * NS, 2e7),
              up_and_down(4 * NS, 2e7, 0.5 * NS, 13 * NS, 5e7))
    found = run_didt(limits, tmp_path, slewpad, refpad)

    assert found["slew_vdd_didt"] == pytest.approx(2e7 * PEAK, rel=0.01)
    assert found["slew_vss_didt"] == pytest.approx(1.2e7 * PEAK, rel=0.01)
    assert found["ref_vdd_didt"] == pytest.approx(8e7 * PEAK, rel=0.01)
    assert found["ref_vss_didt"] == pytest.approx(5e7 * PEAK, rel=0.01)
    assert found["ratio"] == pytest.approx(0.25, rel=0.01)
    assert found["vss_ratio"] == pytest.approx(0.24, rel=0.01)


@pytest.mark.parametrize("rise, fall", [(3e7, 1e7), (1e7, 3e7)])
def test_didt_rise_and_fall_in_both_orders(limits, tmp_path, rise, fall):
    # VSS takes the opposite order in the same run
    slewpad = (up_and_down(3 * NS, rise, 0.5 * NS, 13 * NS, fall),
               up_and_down(3 * NS, fall, 0.5 * NS, 13 * NS, rise))
    found = run_didt(limits, tmp_path, slewpad, QUIET)

    assert found["slew_vdd_rise"] == pytest.approx(rise, rel=0.01)
    assert found["slew_vdd_fall"] == pytest.approx(fall, rel=0.01)
    assert found["slew_vss_rise"] == pytest.approx(fall, rel=0.01)
    assert found["slew_vss_fall"] == pytest.approx(rise, rel=0.01)
    assert found["slew_vdd_didt"] == pytest.approx(max(rise, fall) * PEAK, rel=0.01)
    assert found["slew_vss_didt"] == pytest.approx(max(rise, fall) * PEAK, rel=0.01)


@pytest.mark.parametrize("swapped", [False, True])
def test_didt_ratios_of_unequal_cells(limits, tmp_path, swapped):
    # slewpad's VDD peak on the rising edge and refpad's on the falling edge, or the reverse
    first = (up_and_down(3 * NS, 1e7, 1 * NS, 13 * NS, 0.5e7), up_and_down(3 * NS, 3e7, 0.5 * NS, 13 * NS, 1e7))
    second = (up_and_down(3 * NS, 1e7, 1 * NS, 13 * NS, 4e7), up_and_down(3 * NS, 1.5e7, 1 * NS, 13 * NS, 1e7))
    slewpad, refpad = (second, first) if swapped else (first, second)
    found = run_didt(limits, tmp_path, slewpad, refpad)

    ratio, vss_ratio = (4.0, 0.5) if swapped else (0.25, 2.0)
    assert found["ratio"] == pytest.approx(ratio, rel=0.01)
    assert found["vss_ratio"] == pytest.approx(vss_ratio, rel=0.01)


@pytest.mark.parametrize("stop", ["12n", "21.5n"])
def test_didt_window_at_the_end_fails(limits, tmp_path, stop):
    # the fall window ends at 21.5 ns and must end a 5 ps step before the last point
    with pytest.raises(RunError, match="edge windows reach the end"):
        run_didt(limits, tmp_path, QUIET, QUIET, edit=(".tran 5p {tstop}", f".tran 5p {stop}"))


def test_didt_window_a_step_inside_runs(limits, tmp_path):
    found = run_didt(limits, tmp_path, QUIET, QUIET, edit=(".tran 5p {tstop}", ".tran 5p 21.51n"))
    assert found["ratio"] == pytest.approx(1.0, rel=0.01)


def test_didt_missing_cell_fails(limits, tmp_path):
    deck = bench_deck(limits, "didt.sp", ramp_cell("slewpad", *QUIET))
    with pytest.raises(RunError):
        ngspice.run(deck, tmp_path, DIDT, kit="sky130")


# ==========================================================================
# droop
# ==========================================================================

def pulse_droop_pct(limits, height):
    corner = limits.corner("tt")
    inductance = corner.params["lvdd"] + corner.params["lvss"]
    resistance = corner.params["rvdd"] + corner.params["rvss"]
    volts = (inductance / PULSE_WIDTH + resistance) * height / math.sqrt(math.e)
    return 100 * volts / corner.vdd


@pytest.mark.parametrize("heights", [(20e-3, 10e-3), (10e-3, 20e-3)])
def test_droop_of_known_pulses_in_both_orders(limits, tmp_path, heights):
    cells = pulse_cell([(20 * NS, heights[0]), (120 * NS, heights[1])])
    found = ngspice.run(bench_deck(limits, "droop.sp", cells), tmp_path, ("droop_pct",), kit="sky130")

    expected = pulse_droop_pct(limits, max(heights))
    assert expected / PULSE_SPREAD < found["droop_pct"] < expected * PULSE_SPREAD


def test_droop_window_outside_the_run_fails(limits, tmp_path):
    deck = bench_deck(limits, "droop.sp", pulse_cell([(20 * NS, 10e-3)]), (".tran 20p {tstop}", ".tran 20p 0.5n"))
    with pytest.raises(RunError, match="before the droop window"):
        ngspice.run(deck, tmp_path, ("droop_pct",), kit="sky130")
