# ==========================================================================
# test_layout_decap.py  decapunit and clkout layout generator tests
# ==========================================================================

import copy
import json
import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from saaslewpadsizer.layout import CELLS, area_um2, build, clkout, decapunit, sky130
from saaslewpadsizer.netlist import SizingError
from gdsread import Gds

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZING = os.path.join(ROOT, "designs", "sky130", "sizing.json")
RULE = os.path.join(ROOT, "rules", "guardring.py")

METALS   = (68, 69, 70, 71, 72)                   # met1 to met5
DRAWING  = 20
LABEL    = 5
MET3     = (70, 20)
MET4     = (71, 20)
CAPM     = (89, 44)
DIFF     = (65, 20)
POLY     = (66, 20)
PORTS    = {"decapunit": ("VDD", "VSS"), "clkout": ("IN", "PAD", "VDD", "VSS")}


def load(path=SIZING):
    with open(path) as handle:
        return json.load(handle)


# the MOS and MIM unit of the first sizing, for the tests of the MOS part
STACKED = {"mos_w_um": 12.0, "mos_l_um": 2.5, "mos_fingers": 20, "mim_w_um": 30.0, "mim_l_um": 30.0}


def with_unit(unit=None, units=None):
    sizing = load()
    if unit is not None:
        sizing["decapunit"] = unit
    if units is not None:
        sizing["decap_tiles"] = units
    return sizing


class Built(Gds):
    """One cell's GDS read back, its merged layers kept."""

    def gates(self):
        return self.region(POLY) & self.region(DIFF)

    def labels(self):
        """Label text to the metal numbers it sits on; a label off its metal fails."""
        found = {}
        for number in METALS:
            index = self.layout.find_layer(number, LABEL)
            if index is None:
                continue
            texts = kdb.Texts(self.top.begin_shapes_rec(index))
            stray = [text.string for text in texts.not_interacting(self.region((number, DRAWING))).each()]
            assert not stray, f"labels {stray} on {number}/{LABEL} have no metal under them"
            for text in texts.each():
                found.setdefault(text.string, []).append(number)
        return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    sizing = load()
    cache = {}

    def make(cell):
        if cell not in cache:
            path = str(folder / f"{cell}.gds")
            build(sizing, cell, path)
            cache[cell] = Built(path)
        return cache[cell]

    return make


# ==========================================================================
# The committed sizing
# ==========================================================================

@pytest.mark.parametrize("cell", ["decapunit", "clkout"])
def test_committed_sizing_builds(built, cell):
    drawn = built(cell)
    assert [top.name for top in drawn.layout.top_cells()] == [cell]
    assert drawn.top.dbbox().area() > 0


@pytest.mark.parametrize("cell", ["decapunit", "clkout"])
def test_ports_are_labelled_on_metal(built, cell):
    assert sorted(built(cell).labels()) == sorted(PORTS[cell])


def test_unit_supplies_sit_on_their_plates(built):
    labels = built("decapunit").labels()
    assert labels["VDD"] == [71]
    assert labels["VSS"] == [70]


def test_guard_ring_script_passes(built):
    result = subprocess.run([sys.executable, RULE, built("clkout").path], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "clkout passes" in result.stdout


def test_guard_ring_script_finds_no_transistor_in_a_mim_unit(built):
    # the committed unit is MIM alone, so the rule has nothing to hold and says so
    assert "mos_fingers" not in load()["decapunit"]
    result = subprocess.run([sys.executable, RULE, built("decapunit").path], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "no transistor in cell decapunit" in result.stdout


def test_clkout_holds_one_capm_a_unit(built):
    sizing = load()
    assert built("decapunit").region(CAPM).count() == 1
    assert built("clkout").region(CAPM).count() == sizing["decap_tiles"]


def test_capm_follows_mim_size(built):
    unit = load()["decapunit"]
    box = built("decapunit").region(CAPM).bbox()
    assert (box.width(), box.height()) == (round(unit["mim_w_um"] * 1000), round(unit["mim_l_um"] * 1000))


def test_clkout_holds_slewpad_and_unit_devices(built):
    whole, driver, unit = built("clkout").gates(), built("slewpad").gates(), built("decapunit").gates()
    inside = whole & kdb.Region(built("slewpad").top.bbox())
    assert (inside ^ driver).is_empty()
    assert (whole - inside).count() == load()["decap_tiles"] * unit.count()


def test_unit_gates_follow_sizing(built):
    unit = load()["decapunit"]
    gates = built("decapunit").gates()
    assert gates.count() == unit.get("mos_fingers", 0)
    for gate in gates.each():
        box = gate.bbox()
        assert (box.width(), box.height()) == (round(unit["mos_l_um"] * 1000), round(unit["mos_w_um"] * 1000))


# ==========================================================================
# Tiling
# ==========================================================================

def test_unit_plates_reach_every_edge(built):
    drawn = built("decapunit")
    outline = drawn.top.bbox()
    assert (drawn.region(MET4) ^ kdb.Region(outline)).is_empty()
    met3 = drawn.region(MET3)
    for edge in kdb.Region(outline).edges().each():
        along = kdb.Edges([edge]) & met3.edges()
        assert along.length() == edge.length(), f"met3 leaves part of edge {edge} open"


def test_unit_outline_on_unit_grid(built):
    box = built("decapunit").top.bbox()
    assert box.left == 0 and box.bottom == 0
    assert box.width() % decapunit.UNIT_GRID == 0 and box.height() % decapunit.UNIT_GRID == 0


def test_array_units_abut_on_unit_pitch(built):
    unit = built("decapunit").top.bbox()
    corners = sorted((polygon.bbox().left, polygon.bbox().bottom) for polygon in built("clkout").region(CAPM).each())
    offset = built("decapunit").region(CAPM).bbox().left
    for x, y in corners:
        assert (x - corners[0][0]) % unit.width() == 0 and (y - corners[0][1]) % unit.height() == 0
        assert (x - offset) % decapunit.UNIT_GRID == 0
    assert len(set(corners)) == len(corners)


def test_array_joins_slewpad_supplies(built):
    drawn = built("clkout")
    met3, met4, via3 = drawn.region(MET3), drawn.region(MET4), drawn.region((70, 44))
    labels = {}
    for shape in drawn.top.shapes(drawn.layout.find_layer(71, LABEL)).each():
        labels[shape.text.string] = kdb.Region(kdb.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1,
                                                       shape.text.y + 1))
    array = drawn.region(CAPM).bbox()
    corner = kdb.Region(kdb.Box(array.left - 10, array.bottom - 10, array.left, array.bottom))

    # VDD bus and the array's met4 are one polygon, VSS bus reaches the array's met3 through via3
    vdd = met4.interacting(labels["VDD"])
    assert vdd.count() == 1 and not (vdd & kdb.Region(array)).is_empty()
    vss = met4.interacting(labels["VSS"])
    assert vss.count() == 1 and (vss & kdb.Region(array)).is_empty()
    plate = met3.interacting(corner)
    assert plate.count() == 1
    assert not (via3 & vss & plate).is_empty()


# ==========================================================================
# Outline area without GDS
# ==========================================================================

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_area_equals_gds_box(built, cell):
    box = built(cell).top.dbbox()
    assert area_um2(load(), cell) == pytest.approx(box.width() * box.height(), rel=1e-9)


def test_area_of_unknown_cell_fails():
    with pytest.raises(SizingError, match="no layout generator"):
        area_um2(load(), "nocell")


def test_area_grows_with_units():
    assert area_um2(with_unit(units=9), "clkout") > area_um2(with_unit(units=8), "clkout")


# ==========================================================================
# Choices of least area
# ==========================================================================

def rows_of(unit):
    """Finger counts of the unit's rows."""
    return [args[1]["nf"] for method, args in decapunit.plan(with_unit(unit)).calls
            if method == "place" and args[0].name == "mos"]


def test_tall_fingers_keep_one_row():
    assert rows_of({"mos_w_um": 30, "mos_l_um": 1, "mos_fingers": 2}) == [2]


def test_short_fingers_fold_into_rows():
    assert len(rows_of({"mos_w_um": 1, "mos_l_um": 2.5, "mos_fingers": 10})) > 1


def test_plan_is_least_over_finger_counts():
    drawn = decapunit.parts(with_unit({"mos_w_um": 3, "mos_l_um": 1, "mos_fingers": 12}))
    chosen = decapunit.plan(with_unit({"mos_w_um": 3, "mos_l_um": 1, "mos_fingers": 12}))
    areas = [decapunit._plan(drawn, per_row) for per_row in range(1, 13)]
    assert chosen.width * chosen.height == min(unit.width * unit.height for unit in areas)


@pytest.mark.parametrize("side, rows", [(34.0, 1), (10.0, 2)])
def test_array_rows_of_least_area(side, rows):
    sizing = with_unit(units=5)
    sizing["decaptile"] = {"side_um": side}
    floor = clkout.floorplan(sizing)
    chosen = floor.outline.area()
    assert floor.rows == rows
    others = [floor.arrange(count).area() for count in range(1, 6)]
    assert chosen == min(others)
    assert others.count(chosen) == 1


def test_latch_up_limits_row_width():
    unit = STACKED
    widest = max(rows_of(unit)) * (round(unit["mos_l_um"] * 1000) + sky130.COLUMN) + sky130.COLUMN
    assert widest <= 2 * (decapunit.LATCH - sky130.RING_SPACE)

    # a single row would be narrower in area here, so the limit is what folds it
    assert len(rows_of(unit)) > 1


def test_mim_alone_and_mos_alone_build(tmp_path):
    for unit in ({"mim_w_um": 12, "mim_l_um": 25}, {"mos_w_um": 12, "mos_l_um": 2.5, "mos_fingers": 7}):
        width, height = build(with_unit(unit), "decapunit", str(tmp_path / "unit.gds"))
        assert width * height == pytest.approx(area_um2(with_unit(unit), "decapunit"))


# ==========================================================================
# Limits and garbled sizings
# ==========================================================================

@pytest.mark.parametrize("key, good, bad", [
    ("mos_l_um", 0.5, 0.495),
    ("mos_w_um", 0.42, 0.415),
    ("mim_w_um", 50, 50.01),
    ("mim_l_um", 2, 1.99),
    ("mos_l_um", 27.86, 27.865),
])
def test_just_past_each_limit_fails(tmp_path, key, good, bad):
    unit = dict(STACKED)
    unit[key] = good
    assert area_um2(with_unit(unit), "decapunit") > 0
    unit[key] = bad
    with pytest.raises(SizingError):
        area_um2(with_unit(unit), "decapunit")


def test_unit_count_limit():
    assert area_um2(with_unit(units=64), "clkout") > 0
    with pytest.raises(SizingError):
        area_um2(with_unit(units=65), "clkout")


@pytest.mark.parametrize("change, message", [
    (lambda unit: unit.update(mos_wdth_um=unit.pop("mos_w_um")), "unknown keys"),
    (lambda unit: unit.update(mos_w_um="12"), "positive number"),
    (lambda unit: unit.update(mos_fingers=2.5), "whole number"),
    (lambda unit: unit.update(mim_l_um=None), "positive number"),
    (lambda unit: unit.update(mim_w_um=-30), "positive number"),
    (lambda unit: unit.clear(), "neither"),
])
@pytest.mark.parametrize("cell", ["decapunit"])
def test_garbled_unit_fails(tmp_path, change, message, cell):
    unit = copy.deepcopy(STACKED)
    change(unit)
    sizing = with_unit(unit)
    with pytest.raises(SizingError, match=message):
        build(sizing, cell, str(tmp_path / "garbled.gds"))
    with pytest.raises(SizingError, match=message):
        area_um2(sizing, cell)
    assert not os.path.exists(tmp_path / "garbled.gds")


@pytest.mark.parametrize("sizing, message", [
    ({"kit": "sky130"}, "no decapunit"),
    ({"kit": "nokit", "decapunit": {"mim_w_um": 10, "mim_l_um": 10}}, "nokit"),
    ([], "JSON object"),
])
def test_missing_unit_fails(sizing, message):
    with pytest.raises(SizingError, match=message):
        area_um2(sizing, "decapunit")


@pytest.mark.parametrize("tile", [{"side_um": 12.0}, {"side_um": "34"}, {}, None])
@pytest.mark.parametrize("cell", ["decaptile", "clkout"])
def test_garbled_tile_fails(tmp_path, tile, cell):
    sizing = load()
    if tile is None:
        del sizing["decaptile"]
    else:
        sizing["decaptile"] = tile
    with pytest.raises(SizingError, match="decaptile"):
        build(sizing, cell, str(tmp_path / "garbled.gds"))
    with pytest.raises(SizingError, match="decaptile"):
        area_um2(sizing, cell)
    assert not os.path.exists(tmp_path / "garbled.gds")


@pytest.mark.parametrize("side", [10.0, 20.0, 34.0])
def test_tile_is_the_unit_generator_at_its_side(tmp_path, side):
    sizing = load()
    sizing["decaptile"] = {"side_um": side}
    width, height = build(sizing, "decaptile", str(tmp_path / "tile.gds"))
    assert width * height == pytest.approx(area_um2(sizing, "decaptile"))
    assert width == pytest.approx(side + 2 * decapunit.MIM_EDGE / 1000, abs=0.1)
    tile = Built(str(tmp_path / "tile.gds"))
    assert tile.top.name == "decaptile"
    assert tile.region(CAPM).area() == pytest.approx(round(side * 1000) ** 2, rel=1e-6)


def test_clkout_holds_its_tiles(tmp_path):
    sizing = load()
    sizing["decaptile"] = {"side_um": 14.0}
    sizing["decap_tiles"] = 3
    build(sizing, "clkout", str(tmp_path / "clkout.gds"))
    capm = Built(str(tmp_path / "clkout.gds")).region(CAPM)
    assert capm.count() == 3
    assert capm.area() == pytest.approx(3 * 14000 ** 2, rel=1e-6)

