# ==========================================================================
# test_layout_cf.py  slewpad ladder capacitor layout tests
# ==========================================================================

import json
import os

import klayout.db as kdb
import pytest

from saaslewpadsizer.layout import build
from saaslewpadsizer.netlist import SizingError, cf_drawn
from gdsread import Gds

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZING = os.path.join(ROOT, "designs", "sky130", "sizing.json")
N8 = os.path.join(ROOT, "tests", "cases", "layout_n8.json")

CAPM   = (89, 44)
NWELL  = (64, 20)
DIFF   = (65, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)
LABEL  = 5

# bottom to top; resistor bodies are cut out of poly, so the ladder's nodes stay apart
STACK = [
    ("poly", (66, 20)), ("licon", (66, 44)), ("li", (67, 20)), ("mcon", (67, 44)),
    ("met1", (68, 20)), ("via1", (68, 44)), ("met2", (69, 20)), ("via2", (69, 44)),
    ("met3", (70, 20)), ("via3", (70, 44)), ("met4", (71, 20)),
]
POLY_RES = (66, 13)
LABELLED = {"met1": 68, "met2": 69, "met3": 70, "met4": 71}


def with_cf(path, p, n):
    with open(path) as handle:
        sizing = json.load(handle)
    sizing["p_ladder"]["cf_fF"] = p
    sizing["n_ladder"]["cf_fF"] = n
    return sizing


def side_nm(value):
    return round(cf_drawn("sky130")[value] * 1000)


# --------------------------------------------------------------------------
# Built layouts with their nets
# --------------------------------------------------------------------------

class Traced(Gds):
    """One slewpad GDS, its capm boxes and a netlist of wiring from poly to met4."""

    def __init__(self, sizing, path):
        super().__init__(path)
        self.sizing = sizing

    def capms(self):
        return sorted((polygon.bbox() for polygon in self.region(CAPM).each()),
                      key=lambda box: (box.left, box.bottom))

    def extract(self):
        """Nets of the wiring; a via3 over capm joins met4 to the top plate, not to met3."""
        layout = self.layout
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, self.top, []))
        layers = {name: l2n.make_layer(layout.layer(*layer), name) for name, layer in STACK}
        capm = l2n.make_layer(layout.layer(*CAPM), "capm")
        resistor = l2n.make_layer(layout.layer(*POLY_RES), "polyres")
        layers["poly"] = layers["poly"] - resistor
        l2n.register(layers["poly"], "wiring_poly")
        top_cut = layers["via3"] & capm
        plain_cut = layers["via3"] - capm
        l2n.register(top_cut, "top_cut")
        l2n.register(plain_cut, "plain_cut")
        for shapes in list(layers.values()) + [capm, top_cut, plain_cut]:
            l2n.connect(shapes)
        names = [name for name, _ in STACK]
        for lower, upper in zip(names, names[1:]):
            if "via3" not in (lower, upper):
                l2n.connect(layers[lower], layers[upper])
        l2n.connect(layers["met3"], plain_cut)
        l2n.connect(plain_cut, layers["met4"])
        l2n.connect(capm, top_cut)
        l2n.connect(top_cut, layers["met4"])
        l2n.extract_netlist()
        self.l2n, self.layers, self.capm_layer = l2n, layers, capm

    def net(self, layer, point):
        found = self.l2n.probe_net(layer, point)
        return None if found is None else found.cluster_id

    def label_nets(self):
        nets = {}
        for metal, number in LABELLED.items():
            index = self.layout.find_layer(number, LABEL)
            if index is None:
                continue
            for text in kdb.Texts(self.top.begin_shapes_rec(index)).each():
                nets.setdefault(text.string, set()).add(self.net(self.layers[metal], text.position()))
        return nets

    def gates(self, implant):
        gates = self.region((66, 20)) & self.region(DIFF) & self.region(implant)
        return [polygon.bbox() for polygon in gates.each()]


@pytest.fixture(scope="module")
def traced(tmp_path_factory):
    cache = {}

    def make(path, p, n):
        key = (path, p, n)
        if key not in cache:
            sizing = with_cf(path, p, n)
            gds = str(tmp_path_factory.mktemp("gds") / "slewpad.gds")
            build(sizing, "slewpad", gds)
            cache[key] = Traced(sizing, gds)
        return cache[key]

    return make


def split_by_side(drawn):
    """capm boxes above the nwell (p ladder) and below the lowest diffusion (n ladder)."""
    nwell, diffusion = drawn.region(NWELL).bbox(), drawn.region(DIFF).bbox()
    capms = drawn.capms()
    upper = [box for box in capms if box.bottom > nwell.top]
    lower = [box for box in capms if box.top < diffusion.bottom]
    assert len(upper) + len(lower) == len(capms)
    return upper, lower


# ==========================================================================
# Capacitors drawn
# ==========================================================================

@pytest.mark.parametrize("path, p, n", [
    (SIZING, 75.6, 521.6),
    (SIZING, 34.4, 0),
    (N8, 0, 132.8),
    (N8, 248.6, 248.6),
])
def test_one_capm_a_segment_of_the_side(traced, path, p, n):
    drawn = traced(path, p, n)
    segments = drawn.sizing["segments"]
    upper, lower = split_by_side(drawn)
    for boxes, value in ((upper, p), (lower, n)):
        if not value:
            assert boxes == []
            continue
        assert len(boxes) == segments
        assert {(box.width(), box.height()) for box in boxes} == {(side_nm(value), side_nm(value))}


@pytest.mark.parametrize("path", [SIZING, N8])
def test_zero_cf_draws_no_capm(traced, path):
    assert traced(path, 0, 0).region(CAPM).is_empty()


@pytest.mark.parametrize("ladder, value", [
    ("p_ladder", 521.7),
    ("p_ladder", 600),
    ("n_ladder", 521.7),
    ("n_ladder", 600),
])
def test_cf_past_the_drawn_values_is_refused(tmp_path, ladder, value):
    sizing = with_cf(SIZING, 0, 0)
    sizing[ladder]["cf_fF"] = value
    gds = tmp_path / "slewpad.gds"
    with pytest.raises(SizingError, match=f"{ladder}.cf_fF {value:g} fF cannot be drawn"):
        build(sizing, "slewpad", str(gds))
    assert not gds.exists()


@pytest.mark.parametrize("value", [-34.4, "75.6", None])
def test_garbled_cf_is_refused(tmp_path, value):
    sizing = with_cf(SIZING, value, 0)
    with pytest.raises(SizingError, match="p_ladder.cf_fF must be zero or a drawn value"):
        build(sizing, "slewpad", str(tmp_path / "slewpad.gds"))


# ==========================================================================
# Nets of the capacitors
# ==========================================================================

@pytest.mark.parametrize("path, p, n", [(SIZING, 132.8, 34.4), (N8, 132.8, 132.8)])
def test_top_plates_reach_their_segment_gates(traced, path, p, n):
    drawn = traced(path, p, n)
    drawn.extract()
    sizing = drawn.sizing
    upper, lower = split_by_side(drawn)
    for boxes, implant, fingers in ((upper, PSDM, sizing["pfet_segment"]["fingers"]),
                                    (lower, NSDM, sizing["nfet_segment"]["fingers"])):
        gates = drawn.gates(implant)
        by_net = {}
        for gate in gates:
            by_net.setdefault(drawn.net(drawn.layers["poly"], gate.center()), []).append(gate)

        # capm k, counted from the left, drives exactly the fingers of slice k
        centers = []
        for box in boxes:
            found = by_net.get(drawn.net(drawn.capm_layer, box.center()), [])
            assert len(found) == fingers
            centers.append(sum(gate.center().x for gate in found) / len(found))
        assert centers == sorted(centers)
        assert len({drawn.net(drawn.capm_layer, box.center()) for box in boxes}) == len(boxes)


@pytest.mark.parametrize("path, p, n", [(SIZING, 75.6, 521.6), (N8, 132.8, 132.8)])
def test_bottom_plates_sit_on_their_source_rail(traced, path, p, n):
    drawn = traced(path, p, n)
    drawn.extract()
    labels = drawn.label_nets()
    assert all(len(nets) == 1 for nets in labels.values())
    upper, lower = split_by_side(drawn)
    for boxes, rail in ((upper, "VDD"), (lower, "VSS")):
        for box in boxes:

            # met3 just outside capm is the bottom plate
            outside = kdb.Point(box.left - 100, box.center().y)
            assert drawn.net(drawn.layers["met3"], outside) in labels[rail]
            assert drawn.net(drawn.capm_layer, box.center()) not in labels["VDD"] | labels["VSS"]
