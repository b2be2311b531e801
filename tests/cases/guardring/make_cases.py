# ==========================================================================
# make_cases.py  small GDS cases of the guard-ring rule
# ==========================================================================
#
# python make_cases.py FOLDER writes every case as FOLDER/<name>.gds. A device
# diffusion is 1.5 x 2.0 um with its lower left corner at (x, 2.0) um, so its
# center lies at (x + 0.75, 3.0) um.

import os
import sys

import klayout.db as kdb

# --------------------------------------------------------------------------
# Layers and sizes, nm
# --------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "hvi": (75, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}

WIDTH      = 1500
HEIGHT     = 2000
BOTTOM     = 2000
GATE       = 500
POLY_END   = 130
IMPLANT    = 125
RING_SPACE = 380
TAP        = 290
NWELL      = 330
CONTACT    = 170
GRID       = 5


class Cell:
    """One flat top cell and the shapes drawn in it."""

    def __init__(self, name="top"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(kdb.Box(x0, y0, x1, y1))

    def frame(self, layer, x0, y0, x1, y1, width, grow=0):
        """Four sides of width `width` around an inner box, grown by `grow` on both edges."""
        outer = (x0 - width - grow, y0 - width - grow, x1 + width + grow, y1 + width + grow)
        inner = (x0 + grow, y0 + grow, x1 - grow, y1 - grow)
        self.box(layer, outer[0], outer[1], outer[2], inner[1])
        self.box(layer, outer[0], inner[3], outer[2], outer[3])
        self.box(layer, outer[0], inner[1], inner[0], inner[3])
        self.box(layer, inner[2], inner[1], outer[2], inner[3])

    def label(self, text, layer, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(kdb.Text(text, x, y))

    def write(self, path):
        self.layout.write(path)


# --------------------------------------------------------------------------
# Devices and rings
# --------------------------------------------------------------------------

def device(cell, kind, x, thick=True):
    """One thick-oxide fet, diffusion lower left at (x, BOTTOM)."""
    x1, y1 = x + WIDTH, BOTTOM + HEIGHT
    cell.box("diff", x, BOTTOM, x1, y1)
    middle = x + (WIDTH - GATE) // 2
    cell.box("poly", middle, BOTTOM - POLY_END, middle + GATE, y1 + POLY_END)
    cell.box("psdm" if kind == "p" else "nsdm", x - IMPLANT, BOTTOM - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if thick:
        cell.box("hvi", x - 1000, BOTTOM - 1000, x1 + 1000, y1 + 1000)
    if kind == "p":
        cell.box("nwell", x - NWELL, BOTTOM - NWELL, x1 + NWELL, y1 + NWELL)


def ring(cell, kind, inner, net=None, label_layer=(68, 5), gap=0, licon=True, well=None, stack=False,
         skip=None):
    """Tap ring of type kind ("n" or "p") around the inner box, wired to met1."""
    x0, y0, x1, y1 = inner
    cell.frame("tap", *inner, TAP)
    cell.frame("li", *inner, TAP)
    cell.frame("met1", *inner, TAP)
    cell.frame("nsdm" if kind == "n" else "psdm", *inner, TAP, grow=IMPLANT)
    if well or (well is None and kind == "n"):
        cell.frame("nwell", *inner, TAP, grow=NWELL)

    # a gap cuts the tap of the right side only, so the metal stays whole
    if gap:
        middle = (y0 + y1) // 2
        shapes = cell.top.shapes(cell.layout.layer(*LAYERS["tap"]))
        tap = kdb.Region(shapes) - kdb.Region(kdb.Box(x1, middle, x1 + TAP, middle + gap))
        shapes.clear()
        shapes.insert(tap)

    # one contact in the middle of the left side
    x = x0 - TAP // 2
    y = (y0 + y1) // 2
    half = CONTACT // 2
    if licon:
        cell.box("licon", x - half, y - half, x + half, y + half)
    cell.box("mcon", x - half, y - half, x + half, y + half)

    # supply label on met1, or on met4 through the via stack
    if stack:
        for cut, metal, size, pad in (("via1", "met2", 150, 400), ("via2", "met3", 200, 400),
                                      ("via3", "met4", 200, 400)):
            if cut != skip:
                cell.box(cut, x - size // 2, y + 400 - size // 2, x + size // 2, y + 400 + size // 2)
            cell.box(metal, x - pad // 2, y + 400 - pad // 2, x + pad // 2, y + 400 + pad // 2)
    if net:
        cell.label(net, label_layer, x, y + 400)


def inner_box(x, count=1, pitch=3000):
    """Ring inner box around `count` devices from x at `pitch`."""
    right = x + (count - 1) * pitch + WIDTH
    return (x - RING_SPACE, BOTTOM - RING_SPACE, right + RING_SPACE, BOTTOM + HEIGHT + RING_SPACE)


def ringed(cell, kind, x, net=None, **options):
    device(cell, kind, x)
    ring(cell, "n" if kind == "p" else "p", inner_box(x), net or ("VDD" if kind == "p" else "VSS"), **options)


# --------------------------------------------------------------------------
# Cases
# --------------------------------------------------------------------------

def ok_pfet(cell):
    ringed(cell, "p", 2000)


def ok_nfet_pin(cell):
    ringed(cell, "n", 2000, label_layer=(68, 16))


def ok_stack(cell):
    ringed(cell, "p", 2000, label_layer=(71, 5), stack=True)
    ringed(cell, "n", 8000, label_layer=(71, 16), stack=True)


def ok_shared(cell):
    for x in (2000, 5000, 8000):
        device(cell, "p", x)
    ring(cell, "n", inner_box(2000, 3), "VDD")


def ok_hierarchy(cell):
    child = Cell("child")
    device(child, "p", 0)
    master = cell.layout.create_cell("pfet")
    master.copy_tree(child.top)
    cell.top.insert(kdb.CellInstArray(master.cell_index(), kdb.Trans(2000, 0)))
    ring(cell, "n", inner_box(2000), "VDD")


def gap_pfet(cell):
    ringed(cell, "p", 2000, gap=GRID)


def gap_nfet(cell):
    ringed(cell, "n", 2000, gap=GRID)


def wrong_type_pfet(cell):
    device(cell, "p", 2000)
    ring(cell, "p", inner_box(2000), "VDD", well=True)


def wrong_type_nfet(cell):
    device(cell, "n", 2000)
    ring(cell, "n", inner_box(2000), "VSS")


def outside_nfet(cell):
    ring(cell, "p", inner_box(2000), "VSS")
    device(cell, "n", 8000)


def mixed_left(cell):
    ringed(cell, "p", 2000)
    device(cell, "p", 8000)


def mixed_right(cell):
    device(cell, "p", 2000)
    ringed(cell, "p", 8000)


def broken_stack_pfet(cell):
    ringed(cell, "p", 2000, label_layer=(71, 5), stack=True, skip="via2")


def separate_well_pfet(cell):
    device(cell, "p", 2000)
    ring(cell, "n", inner_box(2000), "VDD", well=False)
    cell.frame("nwell", *inner_box(2000), TAP + NWELL)


def untied_pfet(cell):
    device(cell, "p", 2000)
    ring(cell, "n", inner_box(2000))


def no_licon_pfet(cell):
    ringed(cell, "p", 2000, licon=False)


def wrong_net_nfet(cell):
    ringed(cell, "n", 2000, net="VDD")


def thin_pfet(cell):
    device(cell, "p", 2000, thick=False)
    ring(cell, "n", inner_box(2000), "VDD")


def no_transistor(cell):
    ring(cell, "n", inner_box(2000), "VDD")
    cell.box("poly", 8000, 2000, 8350, 6000)
    cell.box("polyres", 8000, 3000, 8350, 5000)
    cell.box("psdm", 7500, 1500, 8850, 6500)
    cell.box("rpm", 7500, 1500, 8850, 6500)


def two_tops(cell):
    ok_pfet(cell)
    other = cell.layout.create_cell("other")
    other.shapes(cell.layout.layer(*LAYERS["diff"])).insert(kdb.Box(0, 0, 1000, 1000))


CASES = [ok_pfet, ok_nfet_pin, ok_stack, ok_shared, ok_hierarchy, gap_pfet, gap_nfet, wrong_type_pfet,
         wrong_type_nfet, outside_nfet, mixed_left, mixed_right, separate_well_pfet, untied_pfet,
         no_licon_pfet, broken_stack_pfet,
         wrong_net_nfet, thin_pfet, no_transistor, two_tops]


def write(folder):
    """Write every case and two garbled files; returns the paths by name."""
    os.makedirs(folder, exist_ok=True)
    paths = {}
    for case in CASES:
        cell = Cell()
        case(cell)
        paths[case.__name__] = os.path.join(folder, case.__name__ + ".gds")
        cell.write(paths[case.__name__])

    # a truncated stream and a text file
    with open(paths["ok_pfet"], "rb") as stream:
        data = stream.read()
    paths["truncated"] = os.path.join(folder, "truncated.gds")
    with open(paths["truncated"], "wb") as stream:
        stream.write(data[: len(data) // 2])
    paths["text"] = os.path.join(folder, "text.gds")
    with open(paths["text"], "w") as stream:
        stream.write("this is not a GDS stream\n")
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    for path in write(sys.argv[1]).values():
        print(path)
