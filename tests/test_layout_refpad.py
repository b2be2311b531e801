# ==========================================================================
# test_layout_refpad.py  SKY130 refpad layout generator tests
# ==========================================================================

import copy
import functools
import json
import math
import operator
import os
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from saaslewpadsizer import netlist
from saaslewpadsizer.layout import build
from saaslewpadsizer.netlist import SizingError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZING = os.path.join(ROOT, "designs", "sky130", "sizing.json")
CASES = os.path.join(ROOT, "tests", "cases")
RULE = os.path.join(ROOT, "rules", "guardring.py")

PORTS     = {"IN", "PAD", "VDD", "VSS"}
METALS    = {68: "met1", 69: "met2", 70: "met3", 71: "met4"}
DIFF      = (65, 20)
POLY      = (66, 20)
NSDM      = (93, 44)
PSDM      = (94, 20)
LEAST     = 420       # thick-oxide gate width, nm
GRID      = 5         # nm
HALF_STEP = 0.0025    # um, most that one snapped finger is off


def sizing_of(name):
    path = SIZING if name == "committed" else os.path.join(CASES, f"layout_{name}.json")
    with open(path) as handle:
        return json.load(handle)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    cache = {}

    def make(name):
        if name not in cache:
            path = str(tmp_path_factory.mktemp("refpad") / "refpad.gds")
            size = build(sizing_of(name), "refpad", path)
            layout = kdb.Layout()
            layout.read(path)
            cache[name] = (path, size, layout, layout.top_cell())
        return cache[name]

    return make


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))


# ==========================================================================
# Expected devices from refpad's netlist
# ==========================================================================

def split_count(width, finger):
    """Fingers of one stage: the fewest of at most `finger` that split it evenly on the grid."""
    width, finger = round(width * 1000), round(finger * 1000)
    fewest = max(1, min(math.ceil(width / finger), width // LEAST))
    for count in range(fewest, fewest + 8):
        if width // count < LEAST:
            break
        if width % (GRID * count) == 0:
            return count
    return fewest


def expected_gates(sizing):
    """Gate count and total gate width of each type from the netlist lines."""
    finger = {"n": sizing["nfet_segment"]["finger_um"], "p": sizing["pfet_segment"]["finger_um"]}
    found = {"n": [0, 0.0], "p": [0, 0.0]}
    for line in netlist.refpad_lines(sizing):
        if not line.startswith("X"):
            continue
        kind = "p" if "pfet" in line else "n"
        width = float(re.search(r" w=(\S+)", line).group(1))
        multiplier = re.search(r" m=(\d+)", line)
        if multiplier:
            found[kind][0] += int(multiplier.group(1))
            found[kind][1] += width * int(multiplier.group(1))
        else:
            found[kind][0] += split_count(width, finger[kind])
            found[kind][1] += width
    return found


def measured_gates(layout, top, length_um):
    """Gate count, total width and widest gate of each type, in um."""
    gates = shapes(layout, top, POLY).merged() & shapes(layout, top, DIFF).merged()
    length = round(length_um * 1000)
    found = {}
    for kind, implant in (("p", PSDM), ("n", NSDM)):
        widths = [polygon.area() / length / 1000 for polygon in (gates & shapes(layout, top, implant)).each()]
        found[kind] = (len(widths), sum(widths), max(widths))
    assert found["p"][0] + found["n"][0] == gates.count()
    return found


# ==========================================================================
# The committed sizing and other sizings
# ==========================================================================

def test_committed_sizing_builds(drawn):
    path, (width, height), layout, top = drawn("committed")
    assert width > 0 and height > 0
    assert [cell.name for cell in layout.top_cells()] == ["refpad"]
    assert layout.dbu == pytest.approx(0.001)


def test_ports_labelled_on_metal(drawn):
    path, size, layout, top = drawn("committed")
    labelled = set()
    for number in METALS:
        index = layout.find_layer(number, 5)
        if index is None:
            continue
        texts = kdb.Texts(top.begin_shapes_rec(index))
        metal = shapes(layout, top, (number, 20))
        assert texts.not_interacting(metal).is_empty(), f"a label on {METALS[number]} has no metal under it"
        labelled |= {text.string for text in texts.each()}
    assert labelled == PORTS


@pytest.mark.parametrize("name", ["committed", "n4", "least", "n8_large"])
def test_gates_follow_netlist(drawn, name):
    sizing = sizing_of(name)
    path, size, layout, top = drawn(name)
    expected = expected_gates(sizing)
    measured = measured_gates(layout, top, sizing["length_um"])
    for kind in ("p", "n"):
        count, total = expected[kind]
        assert measured[kind][0] == count, kind
        assert measured[kind][1] == pytest.approx(total, abs=count * HALF_STEP), kind


def test_chain_fingers_at_most_output_finger(drawn):
    sizing = sizing_of("committed")
    path, size, layout, top = drawn("committed")
    measured = measured_gates(layout, top, sizing["length_um"])
    assert measured["p"][2] <= sizing["pfet_segment"]["finger_um"] + 1e-9
    assert measured["n"][2] <= sizing["nfet_segment"]["finger_um"] + 1e-9


@pytest.mark.parametrize("name", ["committed", "least"])
def test_guard_rings_pass(drawn, name):
    path = drawn(name)[0]
    result = subprocess.run([sys.executable, RULE, path], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "refpad passes" in result.stdout


@pytest.mark.parametrize("name", ["committed", "n8_large"])
def test_on_grid(drawn, name):
    path, size, layout, top = drawn(name)
    for index in layout.layer_indexes():
        raw = kdb.Region(top.begin_shapes_rec(index))
        assert raw.grid_check(GRID, GRID).is_empty(), str(layout.get_info(index))
        for text in kdb.Texts(top.begin_shapes_rec(index)).each():
            assert text.x % GRID == 0 and text.y % GRID == 0, text.string


def test_smaller_than_slewpad(drawn, tmp_path):
    width, height = drawn("committed")[1]
    slew_width, slew_height = build(sizing_of("committed"), "slewpad", str(tmp_path / "slewpad.gds"))
    assert width * height < slew_width * slew_height


# ==========================================================================
# Bad sizings
# ==========================================================================

def garbled(keys, value):
    """The committed sizing with one value replaced, or taken out where value is KeyError."""
    sizing = copy.deepcopy(sizing_of("committed"))
    *parents, last = keys
    holder = functools.reduce(operator.getitem, parents, sizing)
    if value is KeyError:
        holder.pop(last)
    else:
        holder[last] = value
    return sizing


@pytest.mark.parametrize("keys, value, message", [
    (["kit"], "nokit", "'nokit'"),
    (["cell"], "nocell", "'nocell'"),
    (["pfet_segment", "finger_um"], "five", "pfet_segment.finger_um must be a positive number"),
    (["nfet_segment", "fingers"], 4.5, "nfet_segment.fingers must be a whole number"),
    (["segments"], 0, "segments must be a positive number"),
    (["predriver", "nor"], KeyError, "sizing has no predriver.nor"),
    (["predriver", "nand", "n_um"], 0.415, "below the least"),
    (["length_um"], 0.495, "below the least"),
])
def test_garbled_sizing_fails(tmp_path, keys, value, message):
    gds = tmp_path / "refpad.gds"
    with pytest.raises(SizingError, match=message):
        build(garbled(keys, value), "refpad", str(gds))
    assert not gds.exists()


def test_sizing_not_an_object_fails(tmp_path):
    with pytest.raises(SizingError, match="JSON object"):
        build(["sky130"], "refpad", str(tmp_path / "refpad.gds"))
