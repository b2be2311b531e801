# ==========================================================================
# sky130.py  own SKY130 primitives as laygo2 templates
# ==========================================================================
#
# Every length is an integer in nm, on the 5 nm manufacturing grid.

import functools

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

LIBRARY = "saaslewpadsizer"

# --------------------------------------------------------------------------
# Layers, GDS number and datatype
# --------------------------------------------------------------------------

LAYERS = {
    ("nwell",    "drawing"): (64, 20),
    ("diff",     "drawing"): (65, 20),
    ("tap",      "drawing"): (65, 44),
    ("poly",     "drawing"): (66, 20),
    ("polyres",  "drawing"): (66, 13),
    ("licon",    "drawing"): (66, 44),
    ("npc",      "drawing"): (95, 20),
    ("li",       "drawing"): (67, 20),
    ("li",       "pin"):     (67, 16),
    ("li",       "label"):   (67, 5),
    ("mcon",     "drawing"): (67, 44),
    ("met1",     "drawing"): (68, 20),
    ("met1",     "pin"):     (68, 16),
    ("met1",     "label"):   (68, 5),
    ("via1",     "drawing"): (68, 44),
    ("met2",     "drawing"): (69, 20),
    ("met2",     "pin"):     (69, 16),
    ("met2",     "label"):   (69, 5),
    ("via2",     "drawing"): (69, 44),
    ("met3",     "drawing"): (70, 20),
    ("met3",     "pin"):     (70, 16),
    ("met3",     "label"):   (70, 5),
    ("via3",     "drawing"): (70, 44),
    ("met4",     "drawing"): (71, 20),
    ("met4",     "pin"):     (71, 16),
    ("met4",     "label"):   (71, 5),
    ("capm",     "drawing"): (89, 44),
    ("nsdm",     "drawing"): (93, 44),
    ("psdm",     "drawing"): (94, 20),
    ("hvi",      "drawing"): (75, 20),
    ("hvntm",    "drawing"): (125, 20),
    ("rpm",      "drawing"): (86, 20),
    ("boundary", "drawing"): (235, 4),
}

# --------------------------------------------------------------------------
# Rules in use
# --------------------------------------------------------------------------

GRID          = 5
LEAST_WIDTH   = 420     # thick-oxide device width
GATE_LENGTH   = 500     # poly.13
CONTACT       = 170     # licon and mcon
CONTACT_PITCH = 360     # licon and mcon along a column or a ring
COLUMN        = 290     # source or drain column between gates
TAP           = 290     # guard ring width
RING_SPACE    = 380     # device diffusion to its guard ring
POLY_END      = 130     # poly past the diffusion, far side
GATE_CONTACT  = 235     # gate licon to diffusion (pmos rule, used for both)
IMPLANT       = 125     # nsdm or psdm past diffusion or tap
HVNTM         = 185     # hvntm past n diffusion
NWELL_TAP     = 330     # nwell past the n tap
LI_END        = 80      # li past a licon in one direction
M1_END        = 60      # met1 past an mcon in one direction
M1_SIDE       = 30      # met1 past an mcon on the other sides
RES_HEAD      = 2000    # res_high_po contact slot length
RES_SLOT      = 190     # res_high_po contact slot width
RES_WIDTH     = 350     # res_high_po_0p35 body width
RES_RPM       = 635     # half height of the rpm and psdm box
RES_RPM_END   = 200     # rpm past the poly ends
RES_LEAST     = 550     # body length; Magic's P+ poly.1a fails a 0.505 um body

# cut, spacing, bottom enclosure, top enclosure (both taken on every side)
VIAS = {
    "mcon": {"cut": 170, "space": 190, "bottom": ("li", 0),    "top": ("met1", 60)},
    "via1": {"cut": 150, "space": 170, "bottom": ("met1", 85), "top": ("met2", 85)},
    "via2": {"cut": 200, "space": 200, "bottom": ("met2", 85), "top": ("met3", 85)},
    "via3": {"cut": 200, "space": 200, "bottom": ("met3", 90), "top": ("met4", 90)},
}


def snap(value):
    return int(round(value / GRID)) * GRID


def rect(layer, x0, y0, x1, y1, purpose="drawing", netname=None):
    """A laygo2 Rect from two corners in any order."""
    xy = np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]], dtype=int)
    return Rect(xy=xy, layer=[layer, purpose], netname=netname)


def pin(layer, x0, y0, x1, y1, netname=None):
    xy = np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]], dtype=int)
    return Pin(xy=xy, layer=[layer, "drawing"], netname=netname)


def cut_centers(low, high, cut, pitch, margin=0):
    """Centers of a row of cuts that fits in [low, high], centered."""
    span = high - low - 2 * margin
    if span < cut:
        return []
    count = (span - cut) // pitch + 1
    used = (count - 1) * pitch + cut
    first = snap(low + margin + (span - used) / 2 + cut / 2)
    return [first + index * pitch for index in range(count)]


def cut_array(kind, x0, y0, x1, y1):
    """Cut rectangles of one via kind filling a box, enclosures included."""
    spec = VIAS[kind]
    cut, pitch = spec["cut"], spec["cut"] + spec["space"]
    margin = max(spec["bottom"][1], spec["top"][1])
    xs = cut_centers(x0, x1, cut, pitch, margin)
    ys = cut_centers(y0, y1, cut, pitch, margin)
    half = cut // 2
    return [rect(kind, x - half, y - half, x + half, y + half) for x in xs for y in ys]


class Shapes:
    """Named rects and pins collected while a template draws."""

    def __init__(self):
        self.elements = {}
        self.pins = {}

    def add(self, shape):
        self.elements[f"e{len(self.elements)}"] = shape
        return shape

    def box(self, layer, x0, y0, x1, y1):
        return self.add(rect(layer, x0, y0, x1, y1))

    def cuts(self, kind, x0, y0, x1, y1):
        for shape in cut_array(kind, x0, y0, x1, y1):
            self.add(shape)

    def pin(self, name, layer, x0, y0, x1, y1, netname=None):
        self.pins[name] = pin(layer, x0, y0, x1, y1, netname or name)


def template(name, draw):
    """A laygo2 UserDefinedTemplate from draw(params) -> (Shapes, bbox)."""

    def bbox(params):
        return np.asarray(draw(params)[1])

    def pins(params):
        return draw(params)[0].pins

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        shapes, box = draw(params)
        box = np.asarray(box)
        return VirtualInstance(
            name=name, libname=LIBRARY, cellname=template_name, xy=np.array([0, 0]),
            native_elements=shapes.elements, shape=shape, pitch=pitch,
            unit_size=box[1] - box[0], pins=shapes.pins, transform=transform, params=params)

    template_name = name
    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)


# --------------------------------------------------------------------------
# Vias: a cut array with its two metals
# --------------------------------------------------------------------------

def _draw_via(params):
    params = params or {}
    kind = params.get("kind", "via1")
    spec = VIAS[kind]
    cut = spec["cut"]
    width = max(params.get("width", cut), cut)
    height = max(params.get("height", cut), cut)
    shapes = Shapes()
    x0, y0, x1, y1 = -width // 2, -height // 2, width - width // 2, height - height // 2
    for layer, enclosure in (spec["bottom"], spec["top"]):
        extra = params.get("pad", {}).get(layer, (0, 0))
        shapes.box(layer, x0 - enclosure - extra[0], y0 - enclosure - extra[1],
                   x1 + enclosure + extra[0], y1 + enclosure + extra[1])
    margin = max(spec["bottom"][1], spec["top"][1])
    shapes.cuts(kind, x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    return shapes, [[x0, y0], [x1, y1]]


via = template("via", _draw_via)


def via_stack(bottom, top, width, height):
    """Via kinds, in order, between two metals (li, met1 ... met4)."""
    order = ["li", "met1", "met2", "met3", "met4"]
    kinds = ["mcon", "via1", "via2", "via3"]
    low, high = order.index(bottom), order.index(top)
    return [{"kind": kinds[level], "width": width, "height": height} for level in range(low, high)]


# --------------------------------------------------------------------------
# Thick-oxide MOS: fingers on one diffusion, gate bar on one side
# --------------------------------------------------------------------------
# Columns sit at x = COLUMN / 2 + i * (l + COLUMN); the met1 column pins C<i>
# span the row height [0, height]. With facing "up" the diffusion is aligned
# to the top of the row and the gate bar lies above it; "down" mirrors this.

def mos_geometry(params):
    length, fingers = params["l"], params["nf"]
    pitch = length + COLUMN
    return {
        "pitch":   pitch,
        "width":   fingers * pitch + COLUMN,
        "columns": [COLUMN // 2 + index * pitch for index in range(fingers + 1)],
        "gates":   [COLUMN + index * pitch + length // 2 for index in range(fingers)],
    }


def _draw_mos(params):
    finger, length, fingers = params["w"], params["l"], params["nf"]
    height = params.get("height", finger)
    facing = params.get("facing", "up")
    geometry = mos_geometry(params)
    width, pitch = geometry["width"], geometry["pitch"]
    shapes = Shapes()

    def flip(y):
        return y if facing == "up" else height - y

    def box(layer, x0, y0, x1, y1):
        return shapes.box(layer, x0, flip(y0), x1, flip(y1))

    # diffusion and fingers
    bottom = height - finger
    box("diff", 0, bottom, width, height)
    for index in range(fingers):
        x = COLUMN + index * pitch
        box("poly", x, bottom - POLY_END, x + length, height + GATE_CONTACT + CONTACT + 50)

    # gate bar: poly, npc, licon, li, mcon, met1
    gates = geometry["gates"]
    low, high = height + GATE_CONTACT, height + GATE_CONTACT + CONTACT
    half = CONTACT // 2
    box("poly", COLUMN, low - 50, width - COLUMN, high + 50)
    box("npc", gates[0] - half - 100, low - 100, gates[-1] + half + 100, high + 100)
    reach = max(half + LI_END, 200)
    box("li", gates[0] - reach, low, gates[-1] + reach, high)
    for x in gates:
        box("licon", x - half, low, x + half, high)
        box("mcon", x - half, low, x + half, high)
    reach = max(half + M1_END, 200)
    box("met1", gates[0] - reach, low - M1_SIDE, gates[-1] + reach, high + M1_SIDE)
    shapes.pin("G", "met1", gates[0] - reach, flip(low - M1_SIDE), gates[-1] + reach, flip(high + M1_SIDE))

    # source and drain columns
    ys = cut_centers(bottom, height, CONTACT, CONTACT_PITCH, 60)
    for index, x in enumerate(geometry["columns"]):
        box("li", x - half, ys[0] - half - LI_END, x + half, ys[-1] + half + LI_END)
        for y in ys:
            box("licon", x - half, y - half, x + half, y + half)
            box("mcon", x - half, y - half, x + half, y + half)
        box("met1", x - COLUMN // 2, 0, x + COLUMN // 2, height)
        shapes.pin(f"C{index}", "met1", x - COLUMN // 2, 0, x + COLUMN // 2, height)

    return shapes, [[0, min(flip(0), flip(height))], [width, max(flip(0), flip(height))]]


mos = template("mos", _draw_mos)


def gate_bar_span(facing, height):
    """Lowest and highest y of a device's gate met1 bar, row coordinates."""
    low = height + GATE_CONTACT - M1_SIDE
    high = height + GATE_CONTACT + CONTACT + M1_SIDE
    if facing == "up":
        return low, high
    return height - high, height - low


GATE_REACH = GATE_CONTACT + CONTACT + 100   # npc edge past the diffusion edge


# --------------------------------------------------------------------------
# Guard ring: tap, licon, li, mcon and met1 around an inner box
# --------------------------------------------------------------------------
# kind "p" is a p tap ring (psdm) for nfets, "n" an n tap ring (nsdm) for
# pfets; the nwell around an n ring is drawn by the caller.

def _draw_ring(params):
    x0, y0, x1, y1 = params["inner"]
    implant = "psdm" if params["kind"] == "p" else "nsdm"
    shapes = Shapes()
    half = CONTACT // 2
    sides = [
        (x0 - TAP, y0 - TAP, x1 + TAP, y0, "x"),
        (x0 - TAP, y1, x1 + TAP, y1 + TAP, "x"),
        (x0 - TAP, y0, x0, y1, "y"),
        (x1, y0, x1 + TAP, y1, "y"),
    ]
    for left, low, right, high, along in sides:
        shapes.box("tap", left, low, right, high)
        shapes.box("met1", left, low, right, high)
        if along == "x":
            middle = (low + high) // 2
            shapes.box("li", left + 60, middle - half, right - 60, middle + half)
            for x in cut_centers(x0 + 100, x1 - 100, CONTACT, CONTACT_PITCH):
                shapes.box("licon", x - half, middle - half, x + half, middle + half)
                shapes.box("mcon", x - half, middle - half, x + half, middle + half)
        else:
            middle = (left + right) // 2
            shapes.box("li", middle - half, low - 60, middle + half, high + 60)
            for y in cut_centers(y0 + 100, y1 - 100, CONTACT, CONTACT_PITCH):
                shapes.box("licon", middle - half, y - half, middle + half, y + half)
                shapes.box("mcon", middle - half, y - half, middle + half, y + half)
    outer = (x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP)
    shapes.box(implant, outer[0] - IMPLANT, outer[1] - IMPLANT, outer[2] + IMPLANT, y0 + IMPLANT)
    shapes.box(implant, outer[0] - IMPLANT, y1 - IMPLANT, outer[2] + IMPLANT, outer[3] + IMPLANT)
    shapes.box(implant, outer[0] - IMPLANT, y0, x0 + IMPLANT, y1)
    shapes.box(implant, x1 - IMPLANT, y0, outer[2] + IMPLANT, y1)
    for name, side in zip(("bottom", "top", "left", "right"), sides):
        shapes.pin(name, "met1", *side[:4], netname=params.get("net"))
    return shapes, [[outer[0], outer[1]], [outer[2], outer[3]]]


ring = template("ring", _draw_ring)


# --------------------------------------------------------------------------
# res_high_po_0p35: horizontal body with slot contacts at both heads
# --------------------------------------------------------------------------
# The body [-left, right] carries the polyres marker, split so that both
# ends stay on the grid; each head holds one 0.19 x 2.0 um licon, as Magic's
# xhrpoly contact expects.

def resistor_halves(length):
    """Body left and right of the origin, both on the grid."""
    length = snap(length)
    left = length // (2 * GRID) * GRID
    return left, length - left


def resistor_span(length):
    """Longer half of the poly, body plus one head."""
    return resistor_halves(length)[1] + RES_HEAD + 80


def _draw_resistor(params):
    left, right = resistor_halves(params["length"])
    shapes = Shapes()
    low, high = -left - RES_HEAD - 80, right + RES_HEAD + 80
    half_width = RES_WIDTH // 2
    shapes.box("poly", low, -half_width, high, half_width)
    shapes.box("polyres", -left, -half_width, right, half_width)
    shapes.box("npc", low - 95, -half_width - 95, high + 95, half_width + 95)
    shapes.box("rpm", low - RES_RPM_END, -RES_RPM, high + RES_RPM_END, RES_RPM)
    shapes.box("psdm", low - RES_RPM_END, -RES_RPM, high + RES_RPM_END, RES_RPM)
    half = CONTACT // 2
    for sign, body, name in ((-1, left, "A"), (1, right, "B")):
        inner, outer = sign * body, sign * (body + RES_HEAD)
        shapes.box("licon", inner, -RES_SLOT // 2, outer, RES_SLOT // 2)
        shapes.box("li", inner - sign * LI_END, -half_width, outer + sign * LI_END, half_width)
        xs = cut_centers(min(inner, outer), max(inner, outer), CONTACT, CONTACT_PITCH)
        for x in xs:
            shapes.box("mcon", x - half, -half, x + half, half)
        first, last = xs[0] - half - M1_END, xs[-1] + half + M1_END
        shapes.box("met1", first, -145, last, 145)
        shapes.pin(name, "met1", first, -145, last, 145)
    return shapes, [[low - RES_RPM_END, -RES_RPM], [high + RES_RPM_END, RES_RPM]]


resistor = template("res_high_po_0p35", _draw_resistor)


# --------------------------------------------------------------------------
# cap_mim_m3_1: capm on a met3 bottom plate, via3 field to a met4 top plate
# --------------------------------------------------------------------------
# The origin is the lower left corner of capm, which spans w along x and l
# along y as Magic's generator draws it. Via3 over capm is the top plate
# contact (Magic's mimcc), so the cuts keep MIM_CUT_INSET from every edge.

MIM_CUT_INSET = 260     # capm edge to a via3 cut, 0.2 um surround plus 0.06
MIM_BOTTOM    = 200     # met3 past capm (capm.3 asks 0.14)
MIM_TOP       = 140     # met4 top plate edge inside capm
MIM_METAL3    = 1340    # capm to unrelated met3 (Magic's capm.11)


@functools.lru_cache(maxsize=8)
def _mim_cuts(width, length):
    """The top plate's via3 field; a 30 um capm holds over 5,000 cuts, built once."""
    spec = VIAS["via3"]
    pitch, half = spec["cut"] + spec["space"], spec["cut"] // 2
    xs = cut_centers(MIM_CUT_INSET, width - MIM_CUT_INSET, spec["cut"], pitch)
    ys = cut_centers(MIM_CUT_INSET, length - MIM_CUT_INSET, spec["cut"], pitch)
    return tuple(rect("via3", x - half, y - half, x + half, y + half) for x in xs for y in ys)


def _draw_mim(params):
    width, length = params["w"], params["l"]
    shapes = Shapes()
    shapes.box("capm", 0, 0, width, length)
    shapes.box("met3", -MIM_BOTTOM, -MIM_BOTTOM, width + MIM_BOTTOM, length + MIM_BOTTOM)
    shapes.box("met4", MIM_TOP, MIM_TOP, width - MIM_TOP, length - MIM_TOP)
    for cut in _mim_cuts(width, length):
        shapes.add(cut)
    shapes.pin("top", "met4", MIM_TOP, MIM_TOP, width - MIM_TOP, length - MIM_TOP)
    shapes.pin("bottom", "met3", -MIM_BOTTOM, -MIM_BOTTOM, width + MIM_BOTTOM, length + MIM_BOTTOM)
    return shapes, [[-MIM_BOTTOM, -MIM_BOTTOM], [width + MIM_BOTTOM, length + MIM_BOTTOM]]


mim = template("cap_mim_m3_1", _draw_mim)
