# ==========================================================================
# test_crossings.py  crossing corners and judging of the crossings study
# ==========================================================================

import dataclasses
import math
import os

import pytest
import studyload

from saaslewpadsizer import spec as limits

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "clkout_sky130.limits.toml")


study = studyload.load("crossings")
spec = limits.load(LIMITS)

AT_MOST  = limits.Row("rise_ns", "edge.rise_ns", None, 5.0, 0, False, "ns")
AT_LEAST = limits.Row("resonance_mhz", "pdn.resonance_mhz", 100.0, None, 0, False, "MHz")


# --------------------------------------------------------------------------
# Crossing corners
# --------------------------------------------------------------------------

def test_crossing_copies_locked_params():
    corner = study.crossing(spec, "ss_low", "ss", 3.0, 125, "low")
    assert (corner.process, corner.vdd, corner.temp, corner.res, corner.cap) == ("ss", 3.0, 125, "low", "low")
    assert corner.params == spec.corner("tt").params
    assert corner.params is not spec.corner("tt").params


def test_crossings_of_the_study():
    built = study.corners(spec)
    assert list(built) == ["tt", "ss", "ff", "slow_cold", "fast_hot", "ss_low", "ff_high"]
    assert (built["slow_cold"].temp, built["slow_cold"].res) == (-40, "high")
    assert (built["fast_hot"].process, built["fast_hot"].vdd, built["fast_hot"].temp) == ("ff", 3.0, 125)


def test_crossing_at_the_range_ends():
    assert study.crossing(spec, "edge", "tt", 3.6, -40, "typ").vdd == 3.6
    assert study.crossing(spec, "edge", "tt", 3.0, 125, "typ").temp == 125


@pytest.mark.parametrize("arguments", [
    ("ss_low", "nokit", 3.0, 125, "low"),
    ("ss_low", "ss", 2.99, 125, "low"),
    ("ss_low", "ss", 3.61, 125, "low"),
    ("ss_low", "ss", 3.0, 125.1, "low"),
    ("ss_low", "ss", 3.0, -40.1, "low"),
    ("ss_low", "ss", 3.0, 125, "wcs"),
    ("ss_low", "ss", 3.0, 125, "Low"),
    ("ss_low", "ss", "3.0", 125, "low"),
    ("ss_low", "ss", True, 125, "low"),
    ("ss_low", "ss", math.nan, 125, "low"),
    ("ss_low", "ss", 3.0, None, "low"),
    ("ss low", "ss", 3.0, 125, "low"),
    ("", "ss", 3.0, 125, "low"),
    ("ss", "ss", 3.0, 125, "low"),
])
def test_garbled_crossing_refused(arguments):
    with pytest.raises(study.CrossingError):
        study.crossing(spec, *arguments)


def test_differing_locked_params_refused():
    changed = dataclasses.replace(spec.corners[1], params={**spec.corners[1].params, "cload": 11e-12})
    other = dataclasses.replace(spec, corners=(spec.corners[0], changed, spec.corners[2]))
    with pytest.raises(study.CrossingError, match="differ"):
        study.crossing(other, "ss_low", "ss", 3.0, 125, "low")


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def test_deck_includes_package_and_cells():
    corner = study.crossing(spec, "ss_low", "ss", 3.0, 125, "low")
    text = study.deck(spec, corner, "didt")
    assert text.startswith("* crossings didt, ss_low\n")
    assert f".include {study.PACKAGE}" in text
    assert ".include package.spice" not in text
    assert f".include {study.DESIGNS / 'refpad.spice'}" in text
    assert "res_low" in text and "res_nom" not in text
    assert ".temp 125" in text and ".param vdd=3.0" in text


def test_deck_without_netlists_fails(tmp_path):
    with pytest.raises(study.CrossingError, match="no netlist"):
        study.deck(spec, spec.corner("tt"), "edge", designs=tmp_path)


def test_rows_of_the_benches():
    names = [row.name for row, _, _ in study.rows(spec)]
    assert names == ["didt_ratio", "didt_vss_ratio", "rise_ns", "fall_ns", "tplh_ns", "tphl_ns",
                     "droop_pct", "voh_drop_v", "vol_v", "resonance_mhz"]


# --------------------------------------------------------------------------
# Margins, binding crossing and growth
# --------------------------------------------------------------------------

def test_margin_just_past_each_limit():
    assert study.margin(AT_MOST, 5.0) == 0
    assert study.margin(AT_MOST, 5.001) < 0
    assert study.margin(AT_MOST, 4.0) == pytest.approx(0.2)
    assert study.margin(AT_LEAST, 100.0) == 0
    assert study.margin(AT_LEAST, 99.99) < 0
    assert study.margin(AT_LEAST, 150.0) == pytest.approx(0.5)


def test_binding_in_both_orders():
    assert study.binding(AT_MOST, {"a": 3.0, "b": 4.0}) == ("b", 4.0)
    assert study.binding(AT_MOST, {"a": 4.0, "b": 3.0}) == ("a", 4.0)
    assert study.binding(AT_LEAST, {"a": 230.0, "b": 240.0}) == ("a", 230.0)
    assert study.binding(AT_LEAST, {"a": 240.0, "b": 230.0}) == ("b", 230.0)


def test_binding_without_figures_fails():
    with pytest.raises(study.CrossingError):
        study.binding(AT_MOST, {})


def test_adverse_growth_in_both_orders():
    assert study.adverse(AT_MOST, {"tt": 1.1, "ss": 1.3}) == ("ss", 1.3)
    assert study.adverse(AT_MOST, {"tt": 1.3, "ss": 1.1}) == ("tt", 1.3)
    assert study.adverse(AT_LEAST, {"tt": 0.97, "ss": 0.99}) == ("tt", 0.97)
    assert study.adverse(AT_LEAST, {"tt": 0.99, "ss": 0.97}) == ("ss", 0.97)
    with pytest.raises(study.CrossingError):
        study.adverse(AT_MOST, {})


def test_growth():
    ratios = study.growth(AT_MOST, {"tt": 2.0, "ss": 3.0, "ff": 1.0}, {"ss": 3.9, "tt": 2.2})
    assert ratios == pytest.approx({"tt": 1.1, "ss": 1.3})


@pytest.mark.parametrize("schematic, extracted", [
    ({"ss": 3.0}, {"tt": 2.0}),
    ({"ss": 0.0}, {"ss": 3.9}),
    ({"ss": 3.0}, {"ss": -1.0}),
])
def test_growth_refused(schematic, extracted):
    with pytest.raises(study.CrossingError):
        study.growth(AT_MOST, schematic, extracted)


# --------------------------------------------------------------------------
# Extracted figures
# --------------------------------------------------------------------------

def test_read_extracted(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "rise_ns,ss,3.844468,ns,layout\n"
                    "rise_ns,tt,3.103707,ns,layout\n"
                    "didt_ratio_mc,tt sample 5,0.0643,,layout\n")
    assert study.read_extracted(path) == {"rise_ns": {"ss": 3.844468, "tt": 3.103707}}


def test_read_extracted_missing_fails(tmp_path):
    with pytest.raises(study.CrossingError, match="cannot read"):
        study.read_extracted(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nrise_ns,ss,fast,ns,layout\n",
    "row,where,value,unit,netlist\nrise_ns,ss,nan,ns,layout\n",
    "row,where,value\nrise_ns,ss,3.8\n",
    "row,where,value,unit,netlist\nrise_ns,ss,3.8,ns\n",
    "row,where,value,unit,netlist\n",
    "",
])
def test_read_extracted_garbled_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(study.CrossingError):
        study.read_extracted(path)
