# ==========================================================================
# guardring.py  tap guard rings around SKY130 thick-oxide transistors
# ==========================================================================
#
# A transistor is poly over diff. A ring is a merged tap polygon with a hole
# that holds the device's whole diffusion, and it counts only when its net
# reaches a text label of the ring's supply on a metal label or pin layer.

import argparse
import sys

import klayout.db as kdb

# --------------------------------------------------------------------------
# Layers, GDS number and datatype
# --------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
HVI   = (75, 20)

# bottom to top; a metal's labels sit on datatype 5 and 16
STACK = [
    ("licon", (66, 44)), ("li",   (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)),
    ("via1",  (68, 44)), ("met2", (69, 20)), ("via2", (69, 44)), ("met3", (70, 20)),
    ("via3",  (70, 44)), ("met4", (71, 20)), ("via4", (71, 44)), ("met5", (72, 20)),
]
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
LABEL_DATATYPES = (5, 16)

RINGS = {
    "pfet": {"ring": "n-tap", "net": "VDD"},
    "nfet": {"ring": "p-tap", "net": "VSS"},
}


class CheckError(Exception):
    pass


def ordered(shapes):
    return sorted(shapes.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def where(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


# --------------------------------------------------------------------------
# Input
# --------------------------------------------------------------------------

def load(path, cell_name):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}")

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise CheckError(f"no cell '{cell_name}' in {path}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells, pass --cell")
        top = layout.cell(tops[0])

    # flat, so every net and label lives in one circuit
    top.flatten(True)
    return layout, top


def region(layout, top, layer):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*layer)))


# --------------------------------------------------------------------------
# Net of every label
# --------------------------------------------------------------------------

def extract(layout, top):
    """Netlist of taps and wiring, and the label names found on each net."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    nwell = l2n.make_layer(layout.layer(*NWELL), "nwell")
    tap = l2n.make_layer(layout.layer(*TAP), "tap")
    nsdm = l2n.make_layer(layout.layer(*NSDM), "nsdm")
    psdm = l2n.make_layer(layout.layer(*PSDM), "psdm")
    taps = {"n-tap": tap & nsdm & nwell, "p-tap": (tap & psdm) - nwell}
    for name, shapes in taps.items():
        l2n.register(shapes, name)
    layers = {name: l2n.make_layer(layout.layer(*layer), name) for name, layer in STACK}

    # taps only reach licon; poly and diff stay out, so no gate or channel joins nets
    for shapes in list(taps.values()) + list(layers.values()):
        l2n.connect(shapes)
    for shapes in taps.values():
        l2n.connect(shapes, layers["licon"])
    for (lower, _), (upper, _) in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    # labels probed on their metal
    names = {}
    for metal in METALS:
        number = dict(STACK)[metal][0]
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(kdb.Shapes.STexts):
                net = l2n.probe_net(layers[metal], shape.text.position())
                if net is not None:
                    names.setdefault(net.cluster_id, set()).add(shape.text.string)
    return l2n, taps, names


def ring_labels(l2n, layer, ring, names):
    """Label names on the net of one ring polygon."""
    piece = ring.decompose_trapezoids()[0]
    net = l2n.probe_net(layer, piece.bbox().center())
    if net is None:
        return set()
    return names.get(net.cluster_id, set())


# --------------------------------------------------------------------------
# Rule
# --------------------------------------------------------------------------

def check(layout, top):
    dbu = layout.dbu
    nwell = region(layout, top, NWELL)
    diff = region(layout, top, DIFF)
    tap = region(layout, top, TAP)
    nsdm = region(layout, top, NSDM)
    psdm = region(layout, top, PSDM)
    hvi = region(layout, top, HVI)
    gates = region(layout, top, POLY) & diff

    # devices by kind
    devices = diff.merged().interacting(gates)
    if devices.is_empty():
        raise CheckError(f"no transistor in cell {top.name}")
    kinds = {
        "pfet": devices.inside(psdm).inside(hvi).inside(nwell),
        "nfet": devices.inside(nsdm).inside(hvi).outside(nwell),
    }
    violations = []
    for device in ordered(devices - kinds["pfet"] - kinds["nfet"]):
        violations.append(f"transistor at {where(device.bbox(), dbu)} is neither a thick-oxide pfet nor nfet")

    # closed rings of each type
    l2n, taps, names = extract(layout, top)
    tap_shapes = {"n-tap": (tap & nsdm & nwell).merged(), "p-tap": ((tap & psdm) - nwell).merged()}
    rings = 0
    for kind, found in kinds.items():
        ring_kind, net = RINGS[kind]["ring"], RINGS[kind]["net"]
        ringed = kdb.Region()
        for ring in ordered(tap_shapes[ring_kind]):
            if ring.holes() == 0:
                continue
            inside = found.inside(kdb.Region(ring).holes())
            if kind == "pfet":
                inside = inside.interacting(nwell.merged().interacting(kdb.Region(ring)))
            if inside.is_empty():
                continue
            rings += 1
            ringed += inside

            # ring tied to its supply
            labels = ring_labels(l2n, taps[ring_kind], ring, names)
            if net not in labels:
                reached = ", ".join(sorted(labels)) or "no label"
                violations.append(f"{ring_kind} ring at {where(ring.bbox(), dbu)} is not tied to {net} "
                                  f"(reaches {reached})")
        for device in ordered(found - ringed):
            violations.append(f"{kind} at {where(device.bbox(), dbu)} has no closed {ring_kind} ring")

    counts = {kind: found.count() for kind, found in kinds.items()}
    return violations, counts, rings


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="guardring")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, default the only one")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.cell)
        violations, counts, rings = check(layout, top)
    except CheckError as error:
        print(f"guardring: {error}")
        return 1

    for violation in violations:
        print(f"guardring: {violation}")
    if violations:
        print(f"guardring: {top.name} fails, {plural(len(violations), 'violation')}")
        return 1
    print(f"guardring: {top.name} passes, {counts['pfet']} pfet and {counts['nfet']} nfet "
          f"diffusions, {plural(rings, 'ring')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
