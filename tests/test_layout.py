# ==========================================================================
# test_layout.py  SKY130 slewpad layout generator tests
# ==========================================================================

import copy
import json
import math
import os

import klayout.db as kdb
import pytest

from saaslewpadsizer import cli
from saaslewpadsizer.layout import build
from saaslewpadsizer.netlist import SizingError
from gdsread import Gds

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZING = os.path.join(ROOT, "designs", "sky130", "sizing.json")
CASES = os.path.join(ROOT, "tests", "cases")

PORTS           = ("IN", "PAD", "VDD", "VSS")
METALS          = (68, 69, 70, 71, 72)             # met1 to met5
DRAWING, LABEL  = 20, 5
DIFF            = (65, 20)
POLY            = (66, 20)
NWELL           = (64, 20)
NSDM            = (93, 44)
PSDM            = (94, 20)
GRID            = 5                                # nm, with a 1 nm database unit
NWELL_ENCLOSURE = 330                              # thick-oxide p diffusion, nm
LEAST_WIDTH     = 420                              # thick-oxide gate width, nm
STAGES          = ("in1", "in2", "nand", "nor", "pen", "pdrv", "yb", "ndrv")


def load(path):
    with open(path) as handle:
        return json.load(handle)


def case(name):
    return os.path.join(CASES, f"layout_{name}.json")


# --------------------------------------------------------------------------
# Built layouts, one per sizing file
# --------------------------------------------------------------------------

class Built(Gds):
    def __init__(self, sizing, size, path):
        super().__init__(path)
        self.sizing, self.size = sizing, size


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    cache = {}

    def make(path):
        if path not in cache:
            sizing = load(path)
            gds = str(tmp_path_factory.mktemp("gds") / "slewpad.gds")
            cache[path] = Built(sizing, build(sizing, "slewpad", gds), gds)
        return cache[path]

    return make


# ==========================================================================
# The committed sizing
# ==========================================================================

def test_committed_sizing_builds(built):
    drawn = built(SIZING)
    width, height = drawn.size
    assert width > 0 and height > 0
    assert drawn.layout.dbu == pytest.approx(0.001)
    assert [cell.name for cell in drawn.layout.top_cells()] == ["slewpad"]


def test_ports_are_labelled_on_metal(built):
    drawn = built(SIZING)
    found = {}
    for number in METALS:
        index = drawn.layout.find_layer(number, LABEL)
        if index is None:
            continue
        metal = drawn.region((number, DRAWING))
        for shape in drawn.top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            found.setdefault(text.string, []).append(number)
            spot = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            assert (spot - metal).is_empty(), f"label {text.string} on {number}/{LABEL} has no metal under it"
    assert sorted(found) == sorted(PORTS)


# ==========================================================================
# Devices against the sizing
# ==========================================================================

def expected_gates(sizing):
    """Finger count and total gate width of each type, read from the sizing alone."""
    segments = sizing["segments"]
    pre = sizing["predriver"]
    expected = {}
    for kind, side, segment, pull in (("p", "p_um", "pfet_segment", "pull_up_um"),
                                      ("n", "n_um", "nfet_segment", "pull_down_um")):
        finger = sizing[segment]["finger_um"]
        fingers = sizing[segment]["fingers"]

        # a NAND2 and a NOR2 have two devices of each type
        widths = []
        for stage in STAGES:
            widths += [pre[stage][side]] * (2 if stage in ("nand", "nor") else 1)
        widths += [sizing[pull]] * segments

        # a device wider than the segment finger is split into equal fingers
        count = segments * fingers + sum(math.ceil(width / finger - 1e-9) for width in widths)
        total = segments * fingers * finger + sum(widths)
        expected[kind] = (count, total)
    return expected


def measured_gates(drawn):
    """Finger count and total gate width of each type, from poly over diffusion."""
    gates = drawn.region(POLY) & drawn.region(DIFF)
    length = round(drawn.sizing["length_um"] * 1000)
    measured = {}
    for kind, implant in (("p", PSDM), ("n", NSDM)):
        found = gates & drawn.region(implant)
        total = 0
        for polygon in found.each():
            box = polygon.bbox()
            assert polygon.num_points() == 4 and polygon.area() == box.area()
            assert length in (box.width(), box.height())
            assert box.area() / length >= LEAST_WIDTH
            total += box.area() / length
        measured[kind] = (found.count(), total / 1000)
    assert (drawn.region(PSDM) & drawn.region(NSDM) & gates).is_empty()
    assert measured["p"][0] + measured["n"][0] == gates.count()
    return measured


@pytest.mark.parametrize("name", ["committed", "n2_small", "n3_odd"])
def test_gate_count_and_width_follow_sizing(built, name):
    drawn = built(SIZING if name == "committed" else case(name))
    expected = expected_gates(drawn.sizing)
    measured = measured_gates(drawn)
    for kind in ("p", "n"):
        assert measured[kind][0] == expected[kind][0], kind
        assert measured[kind][1] == pytest.approx(expected[kind][1], abs=1e-6), kind


@pytest.mark.parametrize("name", ["uneven", "thin_fingers"])
def test_gate_width_of_uneven_sizing(built, name):
    drawn = built(case(name))
    expected = expected_gates(drawn.sizing)
    measured = measured_gates(drawn)
    for kind in ("p", "n"):

        # each finger is snapped to the 5 nm grid, so at most 2.5 nm off
        slack = measured[kind][0] * GRID / 2 / 1000
        assert measured[kind][0] >= expected[kind][0], kind
        assert abs(measured[kind][1] - expected[kind][1]) <= slack, kind


@pytest.mark.parametrize("name", ["committed", "tall_rows"])
def test_pfet_diffusion_inside_nwell(built, name):
    drawn = built(SIZING if name == "committed" else case(name))
    diffusion, nwell = drawn.region(DIFF), drawn.region(NWELL)
    pdiff = diffusion & drawn.region(PSDM)
    ndiff = diffusion & drawn.region(NSDM)
    assert not pdiff.is_empty() and not ndiff.is_empty()
    assert (pdiff - nwell).is_empty()
    assert (pdiff.sized(NWELL_ENCLOSURE) - nwell).is_empty()
    assert (ndiff & nwell).is_empty()


@pytest.mark.parametrize("name", ["committed", "uneven"])
def test_every_coordinate_on_grid(built, name):
    drawn = built(SIZING if name == "committed" else case(name))
    off = []
    for index in drawn.layout.layer_indexes():
        for shape in drawn.top.shapes(index).each():
            if shape.is_text():
                points = [kdb.Point(shape.text.x, shape.text.y)]
            else:
                points = list(shape.polygon.each_point_hull())
                for hole in range(shape.polygon.holes()):
                    points += list(shape.polygon.each_point_hole(hole))
            off += [(str(drawn.layout.get_info(index)), point.x, point.y)
                    for point in points if point.x % GRID or point.y % GRID]
    assert off == []


def test_cell_grows_with_segments(built):
    four, eight = built(case("n4")), built(case("n8"))
    assert four.sizing["segments"] == 4 and eight.sizing["segments"] == 8
    assert four.size[0] * four.size[1] < eight.size[0] * eight.size[1]
    assert four.size[0] < eight.size[0]


def test_least_widths_build(built):
    drawn = built(case("least"))
    expected = expected_gates(drawn.sizing)
    measured = measured_gates(drawn)
    for kind in ("p", "n"):
        assert measured[kind] == (expected[kind][0], pytest.approx(expected[kind][1], abs=1e-6))


# ==========================================================================
# Bad sizings
# ==========================================================================

def changed(path, keys, value):
    sizing = copy.deepcopy(load(path))
    node = sizing
    for key in keys[:-1]:
        node = node[key]
    if value is KeyError:
        del node[keys[-1]]
    else:
        node[keys[-1]] = value
    return sizing


def test_unknown_cell_in_sizing(tmp_path):
    sizing = changed(SIZING, ["cell"], "nocell")
    gds = tmp_path / "slewpad.gds"
    with pytest.raises(SizingError, match="'nocell'"):
        build(sizing, "slewpad", str(gds))
    assert not gds.exists()


def test_unknown_cell_asked(tmp_path):
    with pytest.raises(SizingError, match="no layout generator for cell 'nocell'"):
        build(load(SIZING), "nocell", str(tmp_path / "nocell.gds"))


def test_unknown_kit(tmp_path):
    with pytest.raises(SizingError, match="'nokit'"):
        build(changed(SIZING, ["kit"], "nokit"), "slewpad", str(tmp_path / "slewpad.gds"))


@pytest.mark.parametrize("keys, value, message", [
    (["pfet_segment", "finger_um"], "five", "pfet_segment.finger_um must be a positive number"),
    (["predriver", "pdrv", "p_um"], None, "predriver.pdrv.p_um must be a positive number"),
    (["pull_up_um"], -2.0, "pull_up_um must be a positive number"),
    (["n_ladder", "resistor_um"], float("nan"), "n_ladder.resistor_um must be a positive number"),
    (["segments"], True, "segments must be a positive number"),
    (["nfet_segment", "fingers"], 4.5, "nfet_segment.fingers must be a whole number"),
    (["pull_down_um"], KeyError, "sizing has no pull_down_um"),
    (["predriver", "nor"], KeyError, "sizing has no predriver.nor"),
    (["p_ladder", "width_um"], 0.69, "only the 0.35 um res_high_po is drawn"),
])
def test_garbled_sizing_fails(tmp_path, keys, value, message):
    with pytest.raises(SizingError, match=message):
        build(changed(SIZING, keys, value), "slewpad", str(tmp_path / "slewpad.gds"))


@pytest.mark.parametrize("keys, value", [
    (["pull_up_um"], 0.415),
    (["predriver", "in1", "n_um"], 0.415),
    (["nfet_segment", "finger_um"], 0.415),
    (["p_ladder", "resistor_um"], 0.545),
    (["length_um"], 0.495),
])
def test_just_under_least_fails(tmp_path, keys, value):
    with pytest.raises(SizingError, match="below the least"):
        build(changed(SIZING, keys, value), "slewpad", str(tmp_path / "slewpad.gds"))


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def test_missing_sizing_file_fails(tmp_path, capsys):
    gds = tmp_path / "slewpad.gds"
    status = cli.main(["layout", str(tmp_path / "absent.json"), "--out", str(gds)])
    assert status == 2
    assert "no such sizing file" in capsys.readouterr().err
    assert not gds.exists()


def test_garbled_sizing_file_fails(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text('{"kit": "sky130", "segments": ')
    gds = tmp_path / "slewpad.gds"
    assert cli.main(["layout", str(path), "--out", str(gds)]) == 2
    assert "not JSON" in capsys.readouterr().err
    assert not gds.exists()


def test_garbled_width_on_command_line(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(changed(SIZING, ["pull_down_um"], "wide")))
    gds = tmp_path / "slewpad.gds"
    assert cli.main(["layout", str(path), "--out", str(gds)]) == 2
    assert "pull_down_um must be a positive number" in capsys.readouterr().err
    assert not gds.exists()
