# ==========================================================================
# test_optimiser_vs_sweep.py  grid, least pick and figures of the study
# ==========================================================================

import copy
import json
import math

import pytest
import studyload

from saaslewpadsizer import kits, optimise

study = studyload.load("optimiser_vs_sweep")

RISE      = optimise.Limit("rise_ns", "edge", "rise_ns", None, 5.0, 1.30)
RESONANCE = optimise.Limit("resonance_mhz", "pdn", "resonance_mhz", 100.0, None, 1.03)
ROWS      = (RISE, RESONANCE)
BINDING   = {"rise_ns": "ss", "resonance_mhz": "slow_cold"}


def candidate(area, rise=3.0, resonance=400.0, segments=2, p_fingers=26):
    found = optimise.Candidate(segments, p_fingers, 10, 0.55, 6.25, 1)
    found.area_um2 = area
    found.runs[("ss", "edge")] = {"rise_ns": rise}
    found.runs[("slow_cold", "pdn")] = {"resonance_mhz": resonance}
    return found


def record(area, segments=2):
    return {"segments": segments, "pfet_fingers": 26, "nfet_fingers": 10, "p_ladder_um": 6.25,
            "n_ladder_um": 6.25, "decap_tiles": 1, "area_um2": area, "peak_didt_a_per_ns_ff": 0.03}


def canned():
    method = {"runs": 300, "evaluations": 2000, "core_minutes": 20.0, "wall_minutes": 10.0,
              "chosen": record(3222.0), "least_every_corner": record(3186.0), "least_binding": record(3186.0)}
    sweep = dict(method, runs=450, evaluations=4200, core_minutes=45.0,
                 chosen=record(3294.0), least_every_corner=record(3294.0), least_binding=record(3294.0))
    return {"generator": f"{study.SCRIPT}, generated file", "optimiser": method, "sweep": sweep}


def write(tmp_path, figures):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(figures))
    return path


# --------------------------------------------------------------------------
# Grid
# --------------------------------------------------------------------------

def test_lattice_of_the_dc_table():
    assert study.lattice(2) == list(range(2, 61, 2))
    assert study.lattice(8) == [2, 4, 6, 8, 10, 12, 14]
    assert study.lattice(4, step=4, width_most_um=100) == [4]


@pytest.mark.parametrize("segments, step, width", [(0, 2, 600), (True, 2, 600), ("2", 2, 600), (2, 0, 600),
                                                   (2, 2, 10), (8, 2, 79)])
def test_lattice_refused(segments, step, width):
    with pytest.raises(study.StudyError):
        study.lattice(segments, step, width)


def test_finger_counts_from_the_least():
    assert study.finger_counts([30, 26, 24, 28, 2], 26) == [26, 28]
    assert study.finger_counts({4: {}, 6: {}, 8: {}}, 4, points=3) == [4, 6, 8]


@pytest.mark.parametrize("counts, least", [([24, 28, 30], 26), ([24, 26], 26), ([26, 28], 0), ([26, 28], True),
                                           ([], 26)])
def test_finger_counts_refused(counts, least):
    with pytest.raises(study.StudyError):
        study.finger_counts(counts, least)


def test_grid_of_one_segment_count():
    keys = study.grid(2, [26, 28], [10, 12])
    assert len(keys) == 2 * 2 * 3 * 3 * 3 == len(set(keys))
    assert keys[0] == (2, 26, 10, 0.55, 0.55, 1)
    assert keys[-1] == (2, 28, 12, 12.0, 12.0, 4)
    assert {key[3] for key in keys} == {key[4] for key in keys} == set(study.LADDERS_UM)
    assert {key[5] for key in keys} == set(study.UNITS)
    low, high = kits.bounds("sky130", "p_ladder.resistor_um")
    assert all(low <= length <= high for length in study.LADDERS_UM)


@pytest.mark.parametrize("arguments", [
    (1, [26], [10]),
    (9, [4], [2]),
    (2, [], [10]),
    (2, [26], [0]),
    (2, [26], [10], (0.5, 6.25)),
    (2, [26], [10], (6.25, 12.05)),
    (2, [26], [10], (math.nan,)),
    (2, [26], [10], ()),
    (2, [26], [10], (6.25,), (0, 1)),
    (2, [26], [10], (6.25,), (optimise.UNITS_MOST + 1,)),
])
def test_grid_refused(arguments):
    with pytest.raises(study.StudyError):
        study.grid(*arguments)


def test_chunks_of_one_population():
    assert study.BATCH_MOST == optimise.POPSIZE * 5
    parts = study.chunks(list(range(23)))
    assert [len(part) for part in parts] == [10, 10, 3]
    assert sum(parts, []) == list(range(23))
    with pytest.raises(study.StudyError):
        study.chunks([1, 2], 0)


# --------------------------------------------------------------------------
# Least feasible pick
# --------------------------------------------------------------------------

def test_least_area_first_in_both_orders():
    small, large = candidate(3000.0), candidate(3100.0, p_fingers=28)
    assert study.least_feasible([small, large], ROWS, BINDING) == [small, large]
    assert study.least_feasible([large, small], ROWS, BINDING) == [small, large]
    small.area_um2, large.area_um2 = 3100.0, 3000.0
    assert study.least_feasible([small, large], ROWS, BINDING) == [large, small]


def test_equal_areas_in_key_order():
    first, second = candidate(3000.0, p_fingers=26), candidate(3000.0, p_fingers=28)
    assert study.least_feasible([second, first], ROWS, BINDING) == [first, second]


def test_rows_just_past_their_band_not_picked():
    passing = candidate(3100.0, rise=3.8, resonance=104.0)
    slow = candidate(3000.0, rise=3.9, segments=3)             # 3.9 ns times 1.30 above 5 ns
    low = candidate(3000.0, resonance=102.0, segments=4)       # 102 MHz over 1.03 below 100 MHz
    assert study.least_feasible([slow, low, passing], ROWS, BINDING) == [passing]


@pytest.mark.parametrize("spoil", [
    lambda found: found.runs[("ss", "edge")].update(rise_ns=math.nan),
    lambda found: found.runs[("ss", "edge")].update(rise_ns=None),
    lambda found: found.runs.pop(("ss", "edge")),
    lambda found: found.runs.update({("ss", "edge"): "ngspice: timestep too small"}),
    lambda found: found.runs[("slow_cold", "pdn")].pop("resonance_mhz"),
    lambda found: found.runs[("slow_cold", "pdn")].update(resonance_mhz=math.inf),
    lambda found: setattr(found, "area_um2", math.nan),
    lambda found: setattr(found, "area_um2", math.inf),
])
def test_failed_figure_never_picked(spoil):
    least, other = candidate(2000.0, segments=3), candidate(3000.0)
    spoil(least)
    assert study.least_feasible([least, other], ROWS, BINDING) == [other]
    assert study.least_feasible([other, least], ROWS, BINDING) == [other]


def test_figure_at_the_wrong_corner_not_picked():
    found = candidate(3000.0)
    found.runs[("tt", "edge")] = found.runs.pop(("ss", "edge"))
    assert study.least_feasible([found], ROWS, BINDING) == []


# --------------------------------------------------------------------------
# Ratio and counting
# --------------------------------------------------------------------------

def test_ratio_in_both_orders():
    assert study.ratio(300, 100) == pytest.approx(3.0)
    assert study.ratio(100, 300) == pytest.approx(1 / 3)
    assert study.ratio(45.0, 20.0) == pytest.approx(2.25)


@pytest.mark.parametrize("sweep, optimiser", [(0, 100), (100, 0), (-1, 100), (math.nan, 100), (100, math.inf),
                                              (True, 100), (None, 100), ("300", 100)])
def test_ratio_refused(sweep, optimiser):
    with pytest.raises(study.StudyError):
        study.ratio(sweep, optimiser)


def test_evaluations_counted(monkeypatch, tmp_path, limits):
    monkeypatch.setattr(optimise.Tools, "batch",
                        lambda self, requests, units_most: [[{}] * len(request[2]) for request in requests])
    tools = study.CountedTools(limits, tmp_path, 10, 1)
    requests = [("edge", "ss", [{}] * 3, False, "a"), ("didt", "ff", [{}] * 2, True, "b")]
    assert tools.batch(requests, 64) == [[{}] * 3, [{}] * 2]
    assert tools.batch(requests[:1], 64) == [[{}] * 3]
    assert tools.evaluations == 8
    assert tools.runs == 0


# --------------------------------------------------------------------------
# Figures file
# --------------------------------------------------------------------------

def test_read_figures_and_summary(tmp_path):
    figures = study.read_figures(write(tmp_path, canned()))
    lines = study.summary(figures)
    assert lines[1].split()[:2] == ["optimiser", "3186.0"]
    assert lines[2].split()[:2] == ["sweep", "3294.0"]
    assert "runs 1.50, evaluations 2.10, core-minutes 2.25, least area 1.034" in lines[-1]


def test_summary_command(tmp_path, capsys):
    assert study.main(["--summary", str(write(tmp_path, canned()))]) == 0
    assert "sweep over optimiser: runs 1.50" in capsys.readouterr().out


def test_read_figures_missing_fails(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read"):
        study.read_figures(tmp_path / "figures.json")
    assert study.main(["--summary", str(tmp_path / "figures.json")]) == 1


def _without(key):
    def spoil(figures):
        figures.pop(key)
    return spoil


@pytest.mark.parametrize("spoil", [
    _without("generator"),
    _without("sweep"),
    lambda figures: figures.update(generator="another script"),
    lambda figures: figures["optimiser"].pop("runs"),
    lambda figures: figures["sweep"].update(evaluations=-1),
    lambda figures: figures["sweep"].update(core_minutes="45"),
    lambda figures: figures["sweep"].update(runs=True),
    lambda figures: figures["optimiser"].update(chosen=None),
    lambda figures: figures["sweep"]["least_every_corner"].pop("area_um2"),
    lambda figures: figures["sweep"]["least_every_corner"].update(area_um2=0),
])
def test_garbled_figures_fail(tmp_path, spoil):
    figures = copy.deepcopy(canned())
    spoil(figures)
    with pytest.raises(study.StudyError):
        study.read_figures(write(tmp_path, figures))


@pytest.mark.parametrize("text", ["", "{", "[]", "not json",
                                  json.dumps(canned()).replace('"core_minutes": 45.0', '"core_minutes": NaN')])
def test_unparsed_figures_fail(tmp_path, text):
    path = tmp_path / "figures.json"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.read_figures(path)
