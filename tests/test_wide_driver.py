# ==========================================================================
# test_wide_driver.py  figures and least pick of the wide-driver study
# ==========================================================================

import json
import os
import re

import pytest
import studyload

from saaslewpadsizer import spec

study = studyload.load("wide_driver")
FOLDER = os.path.join(studyload.ROOT, "studies", "wide_driver")


def figures():
    with open(os.path.join(FOLDER, "figures.json")) as handle:
        return json.load(handle)


def row(fingers, tplh):
    return {"p_fingers": fingers, "rise_ns": 3.0, "tplh_ns": tplh}


@pytest.mark.parametrize("rows", [[row(30, 4.4), row(45, 4.3)], [row(45, 4.3), row(30, 4.4)]])
def test_least_delay_in_either_order(rows):
    assert study.least_delay(rows)["p_fingers"] == 45


def test_least_delay_tie_goes_to_fewer_fingers():
    assert study.least_delay([row(60, 4.3), row(45, 4.3)])["p_fingers"] == 45


def test_least_delay_of_nothing_refused():
    with pytest.raises(study.StudyError):
        study.least_delay([])


def test_figures_name_their_generator():
    assert figures()["generator"] == f"{study.SCRIPT}, generated file"


@pytest.mark.parametrize("load", study.LOADS)
def test_delay_grows_again_on_wide_drivers(load):
    rows = figures()[load]["rows"]
    least = study.least_delay(rows)
    assert rows[0]["p_fingers"] < least["p_fingers"] < rows[-1]["p_fingers"]
    assert rows[-1]["tplh_ns"] > least["tplh_ns"] * 1.1


@pytest.mark.parametrize("load", study.LOADS)
def test_model_against_the_edge_bench_within_15_percent(load):
    checked = figures()[load]["checked"]
    for figure in ("rise_ns", "tplh_ns"):
        assert checked["model"][figure] == pytest.approx(checked["edge_bench"][figure], rel=0.15), figure


def test_60_pf_misses_tplh_at_every_width_and_30_pf_does_not():
    found = figures()
    assert study.least_delay(found["cload60p"]["rows"])["tplh_ns"] * 1.3 > 6
    assert study.least_delay(found["cload30p"]["rows"])["tplh_ns"] * 1.3 <= 6


def test_report_table_is_the_figures():
    text = open(os.path.join(FOLDER, "report.md")).read()
    found = figures()
    for light, heavy in zip(found["cload30p"]["rows"], found["cload60p"]["rows"]):
        line = (f"| {light['p_fingers']} | {10 * light['p_fingers']} | {light['rise_ns']:.2f} | "
                f"{light['tplh_ns']:.2f} | {heavy['rise_ns']:.2f} | {heavy['tplh_ns']:.2f} | "
                f"{light['stagger_p_ns']:.2f} |")
        assert line in text, line
    assert re.search(r"made 10 ngspice runs", text)
    assert sum(found[load]["runs"] for load in study.LOADS) == 10


def test_missing_load_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "CASES", tmp_path)
    with pytest.raises(spec.SpecError, match="no such limits file"):
        study.loaded("cload30p")
