# ==========================================================================
# test_crossings.py  crossing corners and judging of the crossings study
# ==========================================================================

import dataclasses
import importlib.util
import json
import math
import os
import re

import pytest
import studyload

from saaslewpadsizer import spec as limits

ROOT          = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS        = os.path.join(ROOT, "signoff", "clkout_sky130.limits.toml")
LIMITS_SG13G2 = os.path.join(ROOT, "signoff", "clkout_sg13g2.limits.toml")
CONFIG_SG13G2 = os.path.join(ROOT, "signoff", "clkout_sg13g2.toml")


study = studyload.load("crossings")
spec = limits.load(LIMITS)
spec_sg13g2 = limits.load(LIMITS_SG13G2)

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


def test_sky130_refuses_sg13g2_passives():
    with pytest.raises(study.CrossingError, match="passives"):
        study.crossing(spec, "ss_low", "ss", 3.0, 125, "bcs")


def test_differing_locked_params_refused():
    changed = dataclasses.replace(spec.corners[1], params={**spec.corners[1].params, "cload": 11e-12})
    other = dataclasses.replace(spec, corners=(spec.corners[0], changed, spec.corners[2]))
    with pytest.raises(study.CrossingError, match="differ"):
        study.crossing(other, "ss_low", "ss", 3.0, 125, "low")


# --------------------------------------------------------------------------
# Crossings on sg13g2
# --------------------------------------------------------------------------

def test_sg13g2_crossings_of_the_study():
    built = study.corners(spec_sg13g2)
    assert list(built) == ["tt", "ss", "ff", "slow_cold", "fast_hot", "ss_bcs", "ff_wcs"]
    found = {name: (corner.process, corner.vdd, corner.temp, corner.res, corner.cap)
             for name, corner in built.items() if name not in study.LOCKED}
    assert found == {"slow_cold": ("ss", 3.0, -40, "wcs", "wcs"),
                     "fast_hot":  ("ff", 3.0, 125, "bcs", "bcs"),
                     "ss_bcs":    ("ss", 3.0, 125, "bcs", "bcs"),
                     "ff_wcs":    ("ff", 3.6, -40, "wcs", "wcs")}
    assert all(corner.params == spec_sg13g2.corner("tt").params for corner in built.values())


def test_sg13g2_crossings_match_signoff_corners():
    signoff = limits.with_project_corners(spec_sg13g2, CONFIG_SG13G2)
    built = study.corners(spec_sg13g2)
    shared = [corner for corner in signoff.corners if corner.name in study.CROSSINGS_SG13G2]
    assert shared
    for corner in shared:
        assert built[corner.name] == corner


def test_sg13g2_crossing_at_the_range_ends():
    assert study.crossing(spec_sg13g2, "edge", "ff", 3.6, -40, "bcs").vdd == 3.6
    assert study.crossing(spec_sg13g2, "edge", "ss", 3.0, 125, "typ").temp == 125


@pytest.mark.parametrize("arguments", [
    ("ss_bcs", "ss", 2.99, 125, "bcs"),
    ("ss_bcs", "ss", 3.61, 125, "bcs"),
    ("ss_bcs", "ss", 3.0, 125.1, "bcs"),
    ("ss_bcs", "ss", 3.0, -40.1, "bcs"),
    ("ss_bcs", "nokit", 3.0, 125, "bcs"),
    ("ss_bcs", "ss", 3.0, 125, "low"),
    ("ss_bcs", "ss", 3.0, 125, "high"),
    ("ss_bcs", "ss", 3.0, 125, "Bcs"),
    ("ss_bcs", "ss", 3.0, 125, "bcs "),
    ("ss_bcs", "ss", 3.0, 125, "best"),
    ("ss_bcs", "ss", 3.0, 125, None),
    ("ff", "ss", 3.0, 125, "bcs"),
])
def test_sg13g2_garbled_crossing_refused(arguments):
    with pytest.raises(study.CrossingError):
        study.crossing(spec_sg13g2, *arguments)


def test_kit_files():
    assert study.kit_files("sky130") == (study.LIMITS, study.DESIGNS, study.EXTRACTED, study.CROSSINGS)
    limits_path, designs, extracted, crossings = study.kit_files("sg13g2")
    assert limits_path.name == "clkout_sg13g2.limits.toml" and designs.name == "sg13g2"
    assert extracted is None and crossings is study.CROSSINGS_SG13G2
    assert study.max_runs(study.CROSSINGS) == study.max_runs(study.CROSSINGS_SG13G2) == 35


@pytest.mark.parametrize("kit", ["nokit", "ihp-sg13g2", "SKY130", ""])
def test_unknown_kit_refused(kit):
    with pytest.raises(study.CrossingError, match="no crossings"):
        study.kit_files(kit)


def test_unknown_kit_option_refused(capsys):
    with pytest.raises(SystemExit):
        study.main(["--kit", "nokit"])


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


def netlists(folder):
    for cell in ("slewpad", "refpad", "decaptile", "clkout"):
        (folder / f"{cell}.spice").write_text(f".subckt {cell} VDD VSS\n.ends\n")
    return folder


def test_sg13g2_deck(tmp_path):
    corner = study.crossing(spec_sg13g2, "ss_bcs", "ss", 3.0, 125, "bcs")
    text = study.deck(spec_sg13g2, corner, "pdn", designs=netlists(tmp_path))
    assert text.startswith("* crossings pdn, ss_bcs\n")
    assert "cornerMOShv.lib mos_ss" in text
    assert "cornerRES.lib res_bcs" in text and "cornerCAP.lib cap_bcs" in text
    assert "wcs" not in text and "res_typ" not in text
    assert f".include {tmp_path / 'decaptile.spice'}" in text


def test_sg13g2_deck_defaults_to_its_designs(tmp_path, monkeypatch):
    monkeypatch.setitem(study.KITS, "sg13g2", (*study.KITS["sg13g2"][:1], netlists(tmp_path),
                                               *study.KITS["sg13g2"][2:]))
    text = study.deck(spec_sg13g2, spec_sg13g2.corner("tt"), "edge")
    assert f".include {tmp_path / 'slewpad.spice'}" in text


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


def test_binds_in_both_orders():
    assert study.binds(AT_MOST, {"tt": 3.0, "ss": 4.0}, {"a": 4.5, "b": 3.5}) == ["a"]
    assert study.binds(AT_MOST, {"tt": 4.0, "ss": 3.0}, {"a": 3.5, "b": 4.5}) == ["b"]
    assert study.binds(AT_LEAST, {"tt": 240.0, "ss": 230.0}, {"a": 229.0, "b": 231.0}) == ["a"]
    assert study.binds(AT_LEAST, {"tt": 230.0, "ss": 240.0}, {"a": 231.0, "b": 229.0}) == ["b"]


def test_binds_needs_to_pass_the_locked_corners():
    assert study.binds(AT_MOST, {"tt": 3.0, "ss": 4.0}, {"a": 4.0}) == []
    assert study.binds(AT_MOST, {"tt": 3.0, "ss": 4.0}, {"a": 4.0001}) == ["a"]
    assert study.binds(AT_LEAST, {"tt": 240.0}, {"a": 240.0, "b": 239.99}) == ["b"]
    with pytest.raises(study.CrossingError):
        study.binds(AT_MOST, {}, {"a": 4.0})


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


# --------------------------------------------------------------------------
# Whole study, ngspice replaced
# --------------------------------------------------------------------------

class FakeBatch:
    made = []

    def __init__(self, root, workers, max_runs, kit=None):
        self.kit, self.workers, self.max_runs = kit, workers, max_runs
        self.runs, self.failed = 0, 0
        FakeBatch.made.append(self)

    def run(self, jobs):
        jobs = list(jobs)
        self.runs += len(jobs)
        self.decks = [deck for _, deck, _ in jobs]
        return [(key, {figure: 0.1 for figure in figures}) for key, _, figures in jobs]


def test_sg13g2_study_passes_its_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(study.ngspice, "Batch", FakeBatch)
    FakeBatch.made.clear()
    (tmp_path / "designs").mkdir()
    designs = netlists(tmp_path / "designs")
    status = study.main(["--kit", "sg13g2", "--designs", str(designs), "--out", str(tmp_path / "out")])

    batch, = FakeBatch.made
    assert (batch.kit, batch.workers, batch.max_runs, batch.runs) == ("sg13g2", 3, 35, 35)
    assert all("cornerMOShv.lib" in deck and "sky130A" not in deck for deck in batch.decks)
    results = json.loads((tmp_path / "out" / "results.json").read_text())
    assert results["kit"] == "sg13g2" and results["designs"] == str(designs)
    assert set(results["figures"]["edge.rise_ns"]) == {"tt", "ss", "ff", "slow_cold", "fast_hot", "ss_bcs",
                                                       "ff_wcs"}

    # every figure is 0.1, so resonance_mhz misses its 100 MHz floor
    assert status == 1
    assert "miss on the schematic: resonance_mhz at ss_bcs: 0.1" in capsys.readouterr().out


def test_study_without_netlists_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study.ngspice, "Batch", FakeBatch)
    with pytest.raises(study.CrossingError, match="no netlist"):
        study.main(["--kit", "sg13g2", "--designs", str(tmp_path), "--out", str(tmp_path / "out")])


def test_sg13g2_grid_study(tmp_path, monkeypatch):
    monkeypatch.setattr(study.ngspice, "Batch", FakeBatch)
    FakeBatch.made.clear()
    (tmp_path / "designs").mkdir()
    designs = netlists(tmp_path / "designs")
    study.main(["--kit", "sg13g2", "--grid", "--designs", str(designs), "--out", str(tmp_path / "out")])
    batch, = FakeBatch.made
    assert (batch.kit, batch.max_runs, batch.runs) == ("sg13g2", 85, 85)


# --------------------------------------------------------------------------
# Grid of range ends, and passives apart
# --------------------------------------------------------------------------

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_grid(kit):
    limits_path, _, _, named = study.kit_files(kit)
    kit_spec = limits.load(limits_path)
    found = study.grid(kit_spec, named)
    assert len(found) == 14 and len(set(found.values())) == 14
    for name, values in named.items():
        assert found[name] == values
    locked = {(corner.process, corner.vdd, corner.temp, corner.res) for corner in kit_spec.corners}
    assert not locked & set(found.values())
    assert {process for process, _, _, _ in found.values()} == {"ss", "ff"}
    assert {vdd for _, vdd, _, _ in found.values()} == {3.0, 3.6}
    assert {temp for _, _, temp, _ in found.values()} == {-40, 125}
    assert all(name in named or re.fullmatch(r"(ss|ff)_(lowv|highv)_(cold|hot)_\w+", name) for name in found)
    assert set(study.corners(kit_spec, found)) == {*study.LOCKED, *found}


def test_sg13g2_grid_names():
    found = study.grid(spec_sg13g2, study.CROSSINGS_SG13G2)
    assert found["ss_highv_cold_bcs"] == ("ss", 3.6, -40, "bcs")
    assert found["ss_lowv_cold_bcs"] == ("ss", 3.0, -40, "bcs")
    assert "ss_lowv_hot_wcs" not in found and "ff_highv_cold_bcs" not in found


def test_split_passives():
    found = importlib.util.spec_from_file_location("split", os.path.join(ROOT, "studies", "crossings", "split.py"))
    split = importlib.util.module_from_spec(found)
    found.loader.exec_module(split)
    built = study.corners(spec_sg13g2)
    corners = split.split(built)
    assert len(corners) == 8
    assert (corners["ss_bcs_res_wcs"].res, corners["ss_bcs_res_wcs"].cap) == ("wcs", "bcs")
    assert (corners["ss_bcs_cap_wcs"].res, corners["ss_bcs_cap_wcs"].cap) == ("bcs", "wcs")
    assert (corners["slow_cold_res_bcs"].res, corners["slow_cold_res_bcs"].cap) == ("bcs", "wcs")
    assert corners["ff_wcs_cap_bcs"].temp == -40 and corners["ff_wcs_cap_bcs"].vdd == 3.6
    with pytest.raises(SystemExit):
        split.main([])
