# ==========================================================================
# test_segment_saturation.py  dI/dt measuring of the segment count study
# ==========================================================================

import os

import numpy as np
import pytest
import studyload

from saaslewpadsizer import netlist, ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HAND = os.path.join(ROOT, "doc", "sizing-sky130-hand.json")

NS = 1e-9
WINDOWS = [(1 * NS, 9 * NS), (10 * NS, 18 * NS)]


study = studyload.load("segment_saturation")


# --------------------------------------------------------------------------
# Synthetic probe files
# --------------------------------------------------------------------------

def uneven_time(stop=20 * NS):
    steps = np.random.default_rng(1).uniform(1e-12, 7e-12, int(stop / 3e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def ramps(time, level, pieces):
    """Current from level, plus (start, slope, duration) ramps."""
    current = np.full_like(time, level)
    for start, slope, duration in pieces:
        current += slope * np.clip(time - start, 0, duration)
    return current


def write_probes(path, time, columns):
    lines = [" time " + " ".join(columns)]
    for index, moment in enumerate(time):
        lines.append(" ".join(f"{value:.12e}" for value in (moment, *(column[index] for column in columns.values()))))
    path.write_text("\n".join(lines) + "\n")
    return path


# --------------------------------------------------------------------------
# Slope and peaks
# --------------------------------------------------------------------------

def test_known_ramp(tmp_path):
    time = uneven_time()
    columns = {"ivdd": ramps(time, 0, [(2 * NS, 2.5e7, 1 * NS)]),
               "ivss": ramps(time, 0, [(2.3 * NS, 4e6, 2 * NS)])}
    found = study.measure(write_probes(tmp_path / "probes.txt", time, columns), WINDOWS[:1])
    assert found["ivdd"]["peak_didt"] == pytest.approx(2.5e7, rel=0.01)
    assert found["ivss"]["peak_didt"] == pytest.approx(4e6, rel=0.01)
    assert found["ivdd"]["peak_current"] == pytest.approx(0.025, rel=0.01)
    assert 2 * NS <= found["ivdd"]["didt_time"][0] <= 3 * NS


@pytest.mark.parametrize("rise, fall", [(3e7, 1e7), (1e7, 3e7)])
@pytest.mark.parametrize("rise_first", [True, False])
def test_rise_and_fall_in_both_orders(tmp_path, rise, fall, rise_first):
    level = 0.02
    time = uneven_time()
    up = (3 * NS, rise, level / rise)
    down = (12 * NS, -fall, level / fall)
    if rise_first:
        current, expected = ramps(time, 0, [up, down]), [rise, fall]
    else:
        current = ramps(time, level, [(3 * NS, -fall, level / fall), (12 * NS, rise, level / rise)])
        expected = [fall, rise]

    # the VSS column mirrors the VDD one at half the size, so a swap of columns shows
    columns = {"ivdd": current, "ivss": -0.5 * current}
    found = study.measure(write_probes(tmp_path / "probes.txt", time, columns), WINDOWS)
    assert found["ivdd"]["didt"] == pytest.approx(expected, rel=0.01)
    assert found["ivdd"]["peak_didt"] == pytest.approx(max(rise, fall), rel=0.01)
    assert found["ivss"]["didt"] == pytest.approx([value / 2 for value in expected], rel=0.01)
    assert found["ivdd"]["current"] == pytest.approx([level, level], rel=0.01)
    assert found["ivss"]["peak_current"] == pytest.approx(level / 2, rel=0.01)


def test_fixed_step_keeps_a_short_spike(tmp_path):
    time = uneven_time()
    spike = ramps(time, 0, [(5 * NS, 1e8, 20e-12), (5 * NS + 20e-12, -1e8, 20e-12)])
    found = study.window_peaks(time, spike, WINDOWS[:1])
    assert found[0][0] == pytest.approx(1e8, rel=0.05)


# --------------------------------------------------------------------------
# Windows
# --------------------------------------------------------------------------

@pytest.mark.parametrize("window", [(1 * NS, 20 * NS), (1 * NS, 20 * NS - 2.5e-12), (-1 * NS, 9 * NS),
                                    (5 * NS, 5 * NS), (5 * NS, 5 * NS + 1e-12)])
def test_window_refused(window):
    time = np.linspace(0, 20 * NS, 4001)
    with pytest.raises(study.MeasureError, match="reaches the ends|empty|shorter than one step"):
        study.window_peaks(time, time * 1e6, [window])


def test_window_a_step_inside_the_data():
    time = np.linspace(0, 20 * NS, 4001)
    found = study.window_peaks(time, time * 1e6, [(1 * NS, 20 * NS - 10e-12)])
    assert found[0][0] == pytest.approx(1e6, rel=1e-6)


# --------------------------------------------------------------------------
# Missing and garbled files
# --------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(study.MeasureError, match="cannot read"):
        study.measure(tmp_path / "probes.txt", WINDOWS)


GOOD = [" time ivdd ivss", "0 0 0", "1e-9 1e-3 0", "2e-9 2e-3 0", "3e-9 2e-3 0"]


@pytest.mark.parametrize("lines, message", [
    ([], "empty"),
    ([" time ivdd", *[" ".join(line.split()[:2]) for line in GOOD[1:]]], "lacks ivss"),
    ([" ivdd time ivss", *GOOD[1:]], "lacks time first"),
    ([*GOOD[:2], "1e-9 1e-3", *GOOD[3:]], "line 3 has 2 columns"),
    ([*GOOD[:2], "1e-9 abc 0", *GOOD[3:]], "line 3 is not numbers"),
    ([*GOOD[:2], "1e-9 nan 0", *GOOD[3:]], "not finite"),
    ([*GOOD[:3], "0.5e-9 2e-3 0", *GOOD[4:]], "time does not increase at line 4"),
    (GOOD[:3], "too few"),
])
def test_garbled_file(tmp_path, lines, message):
    path = tmp_path / "probes.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(study.MeasureError, match=message):
        study.read_probes(path)


# --------------------------------------------------------------------------
# ngspice's own wrdata output
# --------------------------------------------------------------------------

RAMP_DECK = """* ramp currents through 0 V probes
iup 0 a pwl(0 0 3n 0 4n 40m 12n 40m 14n 0)
vup a b 0
rup b 0 10
idown 0 c pwl(0 0 3n 0 5n 10m 12n 10m 12.5n 0)
vdown c d 0
rdown d 0 10
.tran 5p 20n 0 5p
.control
set num_threads=1
run
let ivdd = i(vup)
let ivss = i(vdown)
set wr_singlescale
set wr_vecnames
wrdata probes.txt ivdd ivss
.endc
.end
"""


def test_ngspice_pwl_ramps(tmp_path):
    ngspice.run(RAMP_DECK, tmp_path, ())
    found = study.measure(tmp_path / study.DATA_FILE, WINDOWS)
    assert found["ivdd"]["didt"] == pytest.approx([4e7, 2e7], rel=0.01)
    assert found["ivss"]["didt"] == pytest.approx([5e6, 2e7], rel=0.01)
    assert found["ivdd"]["peak_current"] == pytest.approx(0.04, rel=0.01)


# --------------------------------------------------------------------------
# Sweep sizings and the output split
# --------------------------------------------------------------------------

MODEL = study.resistor_model(1958.0, 11908.0)


# the study and its worked numbers (N = 5, Wp 300 um, Wn 100 um) are of the hand sizing
def base_sizing():
    return netlist.load_sizing(HAND)


def test_study_reads_the_hand_sizing():
    assert os.path.samefile(study.SIZING, HAND)


@pytest.mark.parametrize("segments", study.SEGMENTS)
def test_sweep_keeps_width_and_stagger(segments):
    base = base_sizing()
    sizing = study.sweep_sizing(base, segments, MODEL)
    for side, total in (("pfet_segment", 300), ("nfet_segment", 100)):
        width = segments * sizing[side]["fingers"] * sizing[side]["finger_um"]
        assert width == pytest.approx(total, abs=0.05)
        assert sizing[side]["finger_um"] <= 5
    for side in ("p_ladder", "n_ladder"):
        stagger = study.resistance(MODEL, sizing[side]["resistor_um"]) * (segments + 1) / 2
        assert stagger == pytest.approx(study.resistance(MODEL, base[side]["resistor_um"]) * 3, rel=0.002)


def test_sweep_at_the_base_count_is_the_base_cell():
    base = base_sizing()
    sizing = study.sweep_sizing(base, int(base["segments"]), MODEL)
    assert netlist.cell_lines(sizing, "slewpad") == netlist.cell_lines(base, "slewpad")


def test_resistor_shorter_than_its_head_is_refused():
    # with this model the p ladder's rule reaches zero length between N = 17 and N = 18
    assert study.ladder_length(MODEL, 2.0, 5, 17) > 0
    with pytest.raises(study.MeasureError, match="head resistance"):
        study.ladder_length(MODEL, 2.0, 5, 18)


def test_output_split():
    lines = study.split_outputs(netlist.cell_lines(base_sizing(), "slewpad"))
    assert "vout_vdd VDD vddout 0" in lines and "vout_vss vssout VSS 0" in lines
    assert lines.index("vout_vdd VDD vddout 0") < lines.index(".ends")
    assert sum(line.startswith("Xmp") and " vddout vddout " in line for line in lines) == 5
    assert sum(line.startswith("Xmn") and " vssout vssout " in line for line in lines) == 5
    assert all(" VDD VDD " in line for line in lines if line.startswith("Xmpu"))
    with pytest.raises(study.MeasureError, match="no output devices"):
        study.split_outputs([".subckt empty A", ".ends"])
