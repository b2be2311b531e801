# ==========================================================================
# decapunit.py  tileable MOS and MIM decoupling unit
# ==========================================================================
#
# The nfet_g5v0d10v5 fingers sit in rows, two rows facing a shared gate bar,
# inside a p tap ring; cap_mim_m3_1 is centered over them. A met3 plate
# (VSS, also the MIM bottom plate) and a met4 plate (VDD, also its top
# plate) cover the whole outline, so units that abut on the unit grid join
# on both supplies. The gate bars reach met4 through a met3 island in a hole
# of the plate, right of capm.

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from ..kits import kit as find_kit
from ..netlist import SizingError, decap_parts, tile_sizing
from . import sky130
from .sky130 import snap
from .slewpad import Canvas

# --------------------------------------------------------------------------
# Floorplan constants, nm
# --------------------------------------------------------------------------

UNIT_GRID  = 100     # outline step of the unit and of its array
EDGE       = 500     # ring outer edge to the outline
BAR_GAP    = 640     # diffusion to diffusion across a shared gate bar
BAR_CENTER = sky130.GATE_CONTACT + sky130.CONTACT // 2
BAR_TOP    = 905     # a top gate bar's npc plus 0.4 um, past its diffusion
PAIR_GAP   = 800     # diffusion to diffusion between two row pairs
GAP_BAR    = 300     # met1 source bar between row pairs
LATCH      = 14600   # n diffusion to a p tap, Magic's LU.2 less 0.4 um
STACK      = 400     # via1 and via2 stack across a ring side
VIA2_CLEAR = 300     # capm to a via2 pad of the frame
VIA2_GAP   = 200     # frame's via2 rows to its via2 column
STRAP      = 400     # met2 gate strap and spine width
ISLAND     = 800     # met3 island side
ISLAND_MIM = sky130.MIM_METAL3 + 160
HOLE       = 500     # plate hole past the island (m3.3cd asks 0.4)
PLATE      = 600     # plate beyond the hole
MIM_EDGE   = 1000    # capm to the outline of a unit without MOS
LABEL      = 1000    # port label box side


# ==========================================================================
# Sizing
# ==========================================================================

def parts(sizing):
    """MOS and MIM of the unit in nm, checked as the netlister checks them."""
    if not isinstance(sizing, dict):
        raise SizingError(f"a sizing must be a JSON object, not {type(sizing).__name__}")
    if sizing.get("kit") != "sky130":
        raise SizingError(f"sizing kit {sizing.get('kit')!r} has no layout generator: this tool draws 'sky130'")
    found = decap_parts(sizing, find_kit("sky130"))

    drawn = {}
    if "mos" in found:
        mos = found["mos"]
        if mos["mos_l_um"] * 1000 < sky130.GATE_LENGTH:
            raise SizingError(f"sizing decapunit.mos_l_um is {mos['mos_l_um']:g} um, below the least "
                              f"{sky130.GATE_LENGTH / 1000:g} um of a thick-oxide gate")
        drawn["mos"] = {"w": snap(mos["mos_w_um"] * 1000), "l": snap(mos["mos_l_um"] * 1000),
                        "fingers": int(mos["mos_fingers"])}
    if "mim" in found:
        mim = found["mim"]
        drawn["mim"] = {"w": snap(mim["mim_w_um"] * 1000), "l": snap(mim["mim_l_um"] * 1000)}
    return drawn


# ==========================================================================
# Plan: every shape of one unit, outline at the origin
# ==========================================================================

@dataclass
class Unit:
    width:  int = 0
    height: int = 0
    calls:  list = field(default_factory=list)     # (method, args), drawn by draw()
    labels: dict = field(default_factory=dict)     # net -> (layer, box)

    def add(self, method, *args):
        self.calls.append((method, args))


def _round_up(value, step):
    return math.ceil(value / step) * step


def _rows(fingers, per_row):
    """Finger counts of the rows, bottom to top."""
    count = math.ceil(fingers / per_row)
    return [per_row] * (count - 1) + [fingers - per_row * (count - 1)]


def _mos_rows(mos, per_row):
    """Row bases and gate bars of the fingers, diffusion from x = 0, y = 0."""
    finger, length = mos["w"], mos["l"]
    counts = _rows(mos["fingers"], per_row)
    rows, bars, gaps = [], [], []
    y = 0
    for index, count in enumerate(counts):
        facing = "up" if index % 2 == 0 else "down"
        rows.append({"nf": count, "facing": facing, "base": y})
        if facing == "up":
            bars.append({"y": y + finger + BAR_CENTER, "nf": count})
            y += finger + BAR_GAP
        else:
            bars[-1]["nf"] = max(bars[-1]["nf"], count)
            if index < len(counts) - 1:
                gaps.append(y + finger + PAIR_GAP // 2)
            y += finger + PAIR_GAP
    last = rows[-1]
    diff_top = last["base"] + finger
    reach = diff_top + (BAR_TOP if last["facing"] == "up" else sky130.RING_SPACE)
    widths = [sky130.mos_geometry({"l": length, "nf": row["nf"]})["width"] for row in rows]
    return rows, bars, gaps, max(widths), diff_top, reach


def _plan(drawn, per_row):
    unit = Unit()
    mos, mim = drawn.get("mos"), drawn.get("mim")
    space, tap = sky130.RING_SPACE, sky130.TAP

    # extents of the fingers and of capm, before the outline moves them
    if mos:
        rows, bars, gaps, mos_width, diff_top, reach = _mos_rows(mos, per_row)
        ring = [-space, -space, mos_width + space, reach]
        center = (mos_width / 2, diff_top / 2)
    else:
        center = (0, 0)
    if mim:
        capm = [snap(center[0] - mim["w"] / 2), snap(center[1] - mim["l"] / 2)]
        capm += [capm[0] + mim["w"], capm[1] + mim["l"]]

    # outline
    if mos:
        half = tap // 2
        outer = [ring[0] - tap, ring[1] - tap, ring[2] + tap, ring[3] + tap]
        frame = [ring[0] - half - STACK // 2, ring[1] - half - STACK // 2, ring[2] + half + STACK // 2,
                 ring[3] + half + STACK // 2]
        if mim:
            frame = [min(frame[0], capm[0] - VIA2_CLEAR - STACK), min(frame[1], capm[1] - VIA2_CLEAR - STACK),
                     frame[2], max(frame[3], capm[3] + VIA2_CLEAR + STACK)]
        island_x = max(frame[2] + HOLE, capm[2] + ISLAND_MIM if mim else 0)
        middle = bars[len(bars) // 2]["y"]
        island = [island_x, middle - ISLAND // 2, island_x + ISLAND, middle + ISLAND // 2]
        left, bottom = min(outer[0], frame[0]) - EDGE, min(outer[1], frame[1]) - EDGE
        right = max(outer[2] + EDGE, island[2] + HOLE + PLATE)
        top = max(outer[3], frame[3]) + EDGE
    else:
        left, bottom, right, top = (capm[0] - MIM_EDGE, capm[1] - MIM_EDGE, capm[2] + MIM_EDGE, capm[3] + MIM_EDGE)
    unit.width = _round_up(right - left, UNIT_GRID)
    unit.height = _round_up(top - bottom, UNIT_GRID)

    def at(x, y):
        return x - left, y - bottom

    def box(x0, y0, x1, y1):
        return (x0 - left, y0 - bottom, x1 - left, y1 - bottom)

    # fingers, implants, ring
    if mos:
        finger, length = mos["w"], mos["l"]
        for row in rows:
            params = {"w": finger, "l": length, "nf": row["nf"], "height": finger, "facing": row["facing"]}
            unit.add("place", sky130.mos, params, *at(0, row["base"]))
        implant, hvntm = sky130.IMPLANT, sky130.HVNTM
        unit.add("box", "nsdm", *box(-implant, -implant, mos_width + implant, diff_top + implant))
        unit.add("box", "hvntm", *box(-hvntm, -hvntm, mos_width + hvntm, diff_top + hvntm))
        unit.add("place", sky130.ring, {"kind": "p", "inner": box(*ring), "net": "VSS"}, 0, 0)

        # sources and drains to the ring or to a bar between pairs
        for y in gaps:
            unit.add("box", "met1", *box(ring[0], y - GAP_BAR // 2, ring[2], y + GAP_BAR // 2))
        for index, row in enumerate(rows):
            geometry = sky130.mos_geometry({"l": length, "nf": row["nf"]})
            if row["facing"] == "up":
                low = ring[1] if index == 0 else gaps[index // 2 - 1]
                high = row["base"]
            else:
                low = row["base"] + finger
                high = gaps[index // 2] if index // 2 < len(gaps) else ring[3]
            for x in geometry["columns"]:
                unit.add("box", "met1", *box(x - sky130.COLUMN // 2, low, x + sky130.COLUMN // 2, high))

        # ring sides up to a met2 frame, whose via2 rows stay clear of capm
        sides = [
            (ring[0], ring[1] - half - STACK // 2, ring[2], ring[1] - half + STACK // 2),
            (ring[0], ring[3] + half - STACK // 2, ring[2], ring[3] + half + STACK // 2),
            (ring[0] - half - STACK // 2, ring[1], ring[0] - half + STACK // 2, ring[3]),
        ]
        for side in sides:
            unit.add("vias", "via1", *box(*side))
        low, high = ring[1] - half + STACK // 2, ring[3] + half - STACK // 2
        unit.add("box", "met2", *box(frame[0], frame[1], frame[2], low))
        unit.add("box", "met2", *box(frame[0], high, frame[2], frame[3]))
        unit.add("box", "met2", *box(frame[0], frame[1], ring[0] - half + STACK // 2, frame[3]))
        unit.add("vias", "via2", *box(frame[0], frame[1], frame[2], frame[1] + STACK))
        unit.add("vias", "via2", *box(frame[0], frame[3] - STACK, frame[2], frame[3]))
        unit.add("vias", "via2", *box(frame[0], frame[1] + STACK + VIA2_GAP, frame[0] + STACK,
                                      frame[3] - STACK - VIA2_GAP))

        # gate bars, straps, spine and island to the met4 plate
        spine = (island[0] + island[2]) // 2
        for bar in bars:
            gates = sky130.mos_geometry({"l": length, "nf": bar["nf"]})["gates"]
            x0, x1 = gates[0] - 200, gates[-1] + 200
            unit.add("vias", "via1", *box(x0, bar["y"] - 160, x1, bar["y"] + 160))
            unit.add("box", "met2", *box(x0, bar["y"] - STRAP // 2, spine + STRAP // 2, bar["y"] + STRAP // 2))
        low, high = min(bar["y"] for bar in bars), max(bar["y"] for bar in bars)
        unit.add("box", "met2", *box(spine - STRAP // 2, low - STRAP // 2, spine + STRAP // 2, high + STRAP // 2))
        unit.add("vias", "via2", *box(*island))
        unit.add("vias", "via3", *box(*island))

    if mim:
        unit.add("place", sky130.mim, {"w": mim["w"], "l": mim["l"]}, *at(capm[0], capm[1]))

    # plates to the outline, the met3 one with a hole around the island
    width, height = unit.width, unit.height
    unit.add("box", "met4", 0, 0, width, height)
    if mos:
        hole = box(island[0] - HOLE, island[1] - HOLE, island[2] + HOLE, island[3] + HOLE)
        unit.add("box", "met3", 0, 0, hole[0], height)
        unit.add("box", "met3", hole[2], 0, width, height)
        unit.add("box", "met3", hole[0], 0, hole[2], hole[1])
        unit.add("box", "met3", hole[0], hole[3], hole[2], height)
        unit.add("box", "hvi", 0, 0, width, height)
        unit.labels["VDD"] = ("met4", box(*island))
    else:
        unit.add("box", "met3", 0, 0, width, height)
        middle = box(*capm)
        cx, cy = (middle[0] + middle[2]) // 2, (middle[1] + middle[3]) // 2
        unit.labels["VDD"] = ("met4", (cx - LABEL // 2, cy - LABEL // 2, cx + LABEL // 2, cy + LABEL // 2))
    unit.labels["VSS"] = ("met3", (EDGE // 2, EDGE // 2, EDGE // 2 + LABEL, EDGE // 2 + LABEL))
    unit.add("box", "boundary", 0, 0, width, height)
    return unit


def plan(sizing):
    """The unit of least outline area over every finger count a row."""
    drawn = parts(sizing)
    if "mos" not in drawn:
        return _plan(drawn, 1)

    # no diffusion farther from the ring than Magic's latch-up rule allows
    widest = 2 * (LATCH - sky130.RING_SPACE)
    best = None
    for per_row in range(drawn["mos"]["fingers"], 0, -1):
        if sky130.mos_geometry({"l": drawn["mos"]["l"], "nf": per_row})["width"] > widest:
            continue
        unit = _plan(drawn, per_row)
        if best is None or unit.width * unit.height < best.width * best.height:
            best = unit
    if best is None:
        raise SizingError(f"sizing decapunit.mos_l_um is {drawn['mos']['l'] / 1000:g} um, too long for one "
                          f"finger to stay within {LATCH / 1000:g} um of its guard ring")
    return best


# ==========================================================================
# Drawing
# ==========================================================================

class Sheet(Canvas):
    """A Canvas drawing into a given design, its instances named by prefix."""

    def __init__(self, design, prefix):
        super().__init__(design.name)
        self.design, self.prefix = design, prefix

    def place(self, template, params, x, y):
        self.count += 1
        instance = template.generate(name=f"{self.prefix}{self.count}", params=params)
        self.design.place(inst=instance, grid=self.placement, mn=[x // sky130.GRID, y // sky130.GRID])
        return instance


def draw(sheet, unit, x, y, ports=True):
    """One unit with its outline's lower left corner at (x, y)."""
    for method, args in unit.calls:
        if method == "place":
            template, params, px, py = args
            sheet.place(template, params, px + x, py + y)
        elif method == "box":
            layer, x0, y0, x1, y1 = args
            sheet.box(layer, x0 + x, y0 + y, x1 + x, y1 + y)
        else:
            kind, x0, y0, x1, y1 = args
            sheet.vias(kind, x0 + x, y0 + y, x1 + x, y1 + y)
    if ports:
        for net, (layer, (x0, y0, x1, y1)) in unit.labels.items():
            sheet.label(layer, x0 + x, y0 + y, x1 + x, y1 + y, net)


def design(sizing):
    canvas = Canvas("decapunit")
    draw(canvas, plan(sizing), 0, 0)
    return canvas.design


def outline(sizing):
    unit = plan(sizing)
    return kdb.Box(0, 0, unit.width, unit.height)


# clkout's own tile is the unit's MIM alone at the tile's side
def tile_design(sizing):
    canvas = Canvas("decaptile")
    draw(canvas, plan(tile_sizing(sizing)), 0, 0)
    return canvas.design


def tile_outline(sizing):
    return outline(tile_sizing(sizing))
