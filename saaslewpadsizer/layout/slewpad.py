# ==========================================================================
# slewpad.py  placement and routing of the slew-limited pad driver
# ==========================================================================
#
# Floorplan, bottom to top: n ladder resistors, the nfet band (one row under
# its gate channel) in a p tap ring, the pfet band (row B, two gate channels,
# row A) in an n tap ring and nwell, then the p ladder resistors. Slice 0 on
# the left holds the predriver; slice k holds output segment k split over
# rows A and B, its nfet segment in row N and, at its right end, the pull-up
# and pull-down column whose met3 trunks pg<k> and ng<k> reach the ladders.
# A nonzero Cf adds a row of cap_mim_m3_1 past its ladder, one a segment,
# its top plate on the trunk and its bottom plate on a met3 sheet that a
# met4 strip ties to the supply bus.
#
# Layers: met1 columns and gate stubs, met2 tracks and straps, met3 trunks
# and stripes, met4 supply and PAD buses. refpad.py draws its cell on the
# same floorplan through Floor and draw().

import math
from dataclasses import dataclass, field
from typing import Callable

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid
from laygo2.object.grid import PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin

from ..netlist import SizingError, cf_side, lookup
from . import sky130
from .sky130 import snap

# --------------------------------------------------------------------------
# Floorplan constants, nm
# --------------------------------------------------------------------------

TRACK_PITCH   = 600     # met2 tracks
TRACK_WIDTH   = 370     # as wide as a via2 pad, so no notches
TRACK_EDGE    = 300     # first track center from a row's edge
TRUNK_PITCH   = 700     # met3 trunks
TRUNK_WIDTH   = 380     # as wide as a via3 pad
WIRE_END      = 200     # met2 and met3 past the last via center
STRAP_OVER    = 100     # gate strap past the pull column
STRAP_GAP     = 300     # met2.3b, a strap may be over 3 um wide
ISLAND_GAP    = 400     # diffusion to diffusion inside a row
SLICE_GAP     = 400
PREDRIVER_GAP = 800    # slice 0 to slice 1
STRIPE_GAP    = 400
STRIPE_WIDTH  = 1200
BAND_GAP      = 800     # p tap ring to n tap ring
RESISTOR_GAP  = 700     # rpm box to the nearest ring or nwell
RESISTOR_PAIR = 600     # poly end to poly end of neighbouring resistors
HVI_MARGIN    = 600
RES_ROW_PITCH = 1300    # rows of one ladder
BAR_CENTER    = sky130.GATE_CONTACT + sky130.CONTACT // 2   # gate met1 bar past the row
RING_LEFT     = sky130.TAP + sky130.NWELL_TAP + HVI_MARGIN  # n tap ring and supply buses

# ladder capacitors
CF_GAP        = 1000    # capm to capm (capm.2a asks 0.84)
CF_STRIP      = 2000    # met4 strip from the supply bus to the bottom plate
CF_BUS        = 300     # strip into the bus
CF_TAB        = 400     # met4 tab into the top plate
CF_REACH      = sky130.MIM_TOP + TRUNK_WIDTH // 2           # capm edge to a tab center

# A trunk ends WIRE_END past its via3 center and is unrelated met3 to every
# capm, which Magic's capm.11 keeps 1.34 um away; 0.1 um more is margin.
CF_ISLAND     = sky130.MIM_METAL3 + WIRE_END + 100          # capm edge to a trunk end's via3 center

PREDRIVER_ROWS = {
    "A": ["in1p", "in2p", "nandpa", "nandpb", "penp", "ybp"],
    "B": ["norpa", "norpb", "pdrvp", "ndrvp"],
    "N": ["in1n", "in2n", "nandna", "nandnb", "norna", "nornb", "penn", "pdrvn", "ybn", "ndrvn"],
}


# ==========================================================================
# Devices from the sizing
# ==========================================================================

@dataclass
class Device:
    name:    str
    kind:    str        # "n" or "p"
    row:     str        # "A", "B" or "N"
    drain:   str
    gate:    str
    source:  str
    finger:  int        # nm
    fingers: int
    length:  int
    x:       int = 0    # left diffusion edge

    @property
    def params(self):
        return {"w": self.finger, "l": self.length, "nf": self.fingers}

    def column_net(self, index):
        return self.source if index % 2 == 0 else self.drain


def nm(value_um):
    return snap(value_um * 1000)


def split(width, largest):
    """Fingers of at most `largest`, never under the least width, on the 5 nm grid."""
    count = max(1, math.ceil(width / largest))

    # the least width wins where the two limits leave no finger count
    count = min(count, max(1, width // sky130.LEAST_WIDTH))
    for trial in range(count, count + 8):
        if width // trial < sky130.LEAST_WIDTH:
            break
        if (width // sky130.GRID) % trial == 0:
            return width // trial, trial

    # no even split: each finger is off by at most half a grid step
    return snap(width / count), count


def number(sizing, *keys, least=0.0, whole=False):
    """One positive sizing value; raises SizingError naming the key."""
    node = lookup(sizing, *keys)
    name = ".".join(keys)
    if isinstance(node, bool) or not isinstance(node, (int, float)) or not math.isfinite(node) or node <= 0:
        raise SizingError(f"sizing {name} must be a positive number, not {node!r}")
    if whole and node != int(node):
        raise SizingError(f"sizing {name} must be a whole number, not {node!r}")
    if node < least:
        raise SizingError(f"sizing {name} is {node:g} um, below the least {least:g} um that the layout draws")
    return int(node) if whole else node


def sizes(sizing, stages):
    """Gate length and output fingers in nm, predriver stages in um, of a checked sizing."""
    if not isinstance(sizing, dict):
        raise SizingError(f"a sizing must be a JSON object, not {type(sizing).__name__}")
    kit = sizing.get("kit")
    if kit != "sky130":
        raise SizingError(f"sizing kit {kit!r} has no layout generator: this tool draws 'sky130'")
    cell = sizing.get("cell", "slewpad")
    if cell != "slewpad":
        raise SizingError(f"sizing is for cell {cell!r}, not 'slewpad'")

    least = sky130.LEAST_WIDTH / 1000
    return {
        "length":   nm(number(sizing, "length_um", least=sky130.GATE_LENGTH / 1000)),
        "segments": number(sizing, "segments", least=1, whole=True),
        "pfinger":  nm(number(sizing, "pfet_segment", "finger_um", least=least)),
        "nfinger":  nm(number(sizing, "nfet_segment", "finger_um", least=least)),
        "pcount":   number(sizing, "pfet_segment", "fingers", least=1, whole=True),
        "ncount":   number(sizing, "nfet_segment", "fingers", least=1, whole=True),
        "pre":      {stage: {side: number(sizing, "predriver", stage, side, least=least) for side in ("p_um", "n_um")}
                     for stage in stages},
    }


class Parts:
    """Devices of a driver, each split into fingers no wider than the output's."""

    def __init__(self, found, rows):
        self.devices = {}
        self.length = found["length"]
        self.largest = {"p": found["pfinger"], "n": found["nfinger"]}
        self.rows = {name: row for row, names in rows.items() for name in names}

    def add(self, name, kind, row, drain, gate, source, width, fingers=None):
        if fingers is None:
            finger, fingers = split(nm(width), self.largest[kind])
        else:
            finger = nm(width)
        row = row or self.rows.get(name, "")
        self.devices[name] = Device(name, kind, row, drain, gate, source, finger, fingers, self.length)

    def inverter(self, name, gate, out, size):
        self.add(name + "p", "p", None, out, gate, "VDD", size["p_um"])
        self.add(name + "n", "n", None, out, gate, "VSS", size["n_um"])

    def logic(self, pre, nand_hold, nor_hold):
        """Input stage and break-before-make gates, as netlist.py writes them."""
        self.inverter("in1", "IN", "inb", pre["in1"])
        self.inverter("in2", "inb", "ina", pre["in2"])
        self.add("nandpa", "p", None, "x", "ina", "VDD", pre["nand"]["p_um"])
        self.add("nandpb", "p", None, "x", nand_hold, "VDD", pre["nand"]["p_um"])
        self.add("nandna", "n", None, "x", "ina", "nandm", pre["nand"]["n_um"])
        self.add("nandnb", "n", None, "nandm", nand_hold, "VSS", pre["nand"]["n_um"])
        self.add("norpa", "p", None, "norm", "ina", "VDD", pre["nor"]["p_um"])
        self.add("norpb", "p", None, "y", nor_hold, "norm", pre["nor"]["p_um"])
        self.add("norna", "n", None, "y", "ina", "VSS", pre["nor"]["n_um"])
        self.add("nornb", "n", None, "y", nor_hold, "VSS", pre["nor"]["n_um"])


def _check(sizing):
    """Resistor type of both ladders."""
    for ladder in ("p_ladder", "n_ladder"):
        width = number(sizing, ladder, "width_um")
        if abs(width * 1000 - sky130.RES_WIDTH) > 0.5:
            raise SizingError(f"sizing {ladder}.width_um is {width:g} um, but only the 0.35 um "
                              "res_high_po is drawn")


def _devices(sizing):
    found = sizes(sizing, ("in1", "in2", "nand", "nor", "pen", "pdrv", "yb", "ndrv"))
    _check(sizing)
    least = sky130.LEAST_WIDTH / 1000
    segments = found["segments"]
    pfinger, nfinger = found["pfinger"], found["nfinger"]
    pcount, ncount = found["pcount"], found["ncount"]
    pre = found["pre"]
    pull_up = number(sizing, "pull_up_um", least=least)
    pull_down = number(sizing, "pull_down_um", least=least)
    parts = Parts(found, PREDRIVER_ROWS)

    # predriver
    parts.logic(pre, "yb", "pen")
    parts.inverter("pen", "x", "pen", pre["pen"])
    parts.inverter("pdrv", "pen", "pdrv", pre["pdrv"])
    parts.inverter("yb", "y", "yb", pre["yb"])
    parts.inverter("ndrv", "yb", "ndrv", pre["ndrv"])

    # output slices; a pfet segment is split over rows A and B
    upper = (pcount + 1) // 2
    for index in range(1, segments + 1):
        gate_p, gate_n = f"pg{index}", f"ng{index}"
        parts.add(f"mpa{index}", "p", "A", "PAD", gate_p, "VDD", pfinger / 1000, upper)
        if pcount > upper:
            parts.add(f"mpb{index}", "p", "B", "PAD", gate_p, "VDD", pfinger / 1000, pcount - upper)
        parts.add(f"mn{index}", "n", "N", "PAD", gate_n, "VSS", nfinger / 1000, ncount)
        parts.add(f"mpu{index}", "p", "B", gate_p, "pen", "VDD", pull_up)
        parts.add(f"mpd{index}", "n", "N", gate_n, "yb", "VSS", pull_down)
    return parts.devices, segments


# ==========================================================================
# Track allocation
# ==========================================================================

@dataclass
class Segment:
    net:    str
    region: str
    low:    int
    high:   int
    track:  int = 0


def _allocate(segments, blocked=()):
    """Left-edge packing: each segment gets the lowest free track index."""
    ends = {}
    for start, stop, track in blocked:
        ends.setdefault(track, []).append((start, stop))
    for segment in sorted(segments, key=lambda item: (item.low, item.high)):
        track = 0
        while True:
            taken = ends.get(track, [])
            if all(segment.low - stop >= 2 * WIRE_END + TRACK_WIDTH or start - segment.high >= 2 * WIRE_END + TRACK_WIDTH
                   for start, stop in taken):
                break
            track += 1
        segment.track = track
        ends.setdefault(track, []).append((segment.low, segment.high))
    return 1 + max([segment.track for segment in segments] + [track for *_, track in blocked] + [-1])


def _spread(wanted, low, pitch, high):
    """Order-keeping positions at `pitch` in [low, high], each near its wish."""
    slots, last = [], None
    for target in wanted:
        slot = max(0, round((target - low) / pitch))
        if last is not None:
            slot = max(slot, last + 1)
        slots.append(slot)
        last = slot

    # crowded at the right end: pull back, keeping the order
    top = (high - low) // pitch
    for index in range(len(slots) - 1, -1, -1):
        slots[index] = min(slots[index], top - (len(slots) - 1 - index))
    if slots and slots[0] < 0:
        raise SizingError("the sizing cannot be drawn: slice 0 trunks overflow into slice 1")
    return [low + slot * pitch for slot in slots]


# ==========================================================================
# Drawing helpers on laygo2 objects
# ==========================================================================

class Canvas:
    """The laygo2 Design, a 5 nm placement grid and the planned wires."""

    def __init__(self, name):
        self.design = Design(name=name, libname=sky130.LIBRARY)
        step = OneDimGrid(name="step", scope=[0, sky130.GRID], elements=[0])
        self.placement = PlacementGrid(name="placement", vgrid=step, hgrid=step)
        self.count = 0
        self.stubs = []       # met1 (x, y0, y1)
        self.via1 = []        # (x, y)
        self.wires = []       # met2 (y, x0, x1)
        self.trunks = []      # met3 (x, y0, y1)
        self.via2 = []        # (x, y)

    def place(self, template, params, x, y):
        self.count += 1
        instance = template.generate(name=f"I{self.count}", params=params)
        self.design.place(inst=instance, grid=self.placement, mn=[x // sky130.GRID, y // sky130.GRID])
        return instance

    def box(self, layer, x0, y0, x1, y1):
        self.design.append(sky130.rect(layer, x0, y0, x1, y1))

    def vias(self, kind, x0, y0, x1, y1, pad=None):
        """A cut array whose metals cover the box (x0, y0, x1, y1)."""
        enclosure = max(sky130.VIAS[kind]["bottom"][1], sky130.VIAS[kind]["top"][1])
        width = (x1 - x0 - 2 * enclosure) // 10 * 10
        height = (y1 - y0 - 2 * enclosure) // 10 * 10
        params = {"kind": kind, "width": width, "height": height}
        if pad:
            params["pad"] = pad
        self.place(sky130.via, params, snap((x0 + x1) / 2), snap((y0 + y1) / 2))

    def label(self, layer, x0, y0, x1, y1, net):
        self.design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], netname=net))

    def route(self):
        """Draw the planned wires on two laygo2 routing grids."""
        grid12 = self._grid("g12", "met1", "met2", [x for x, *_ in self.stubs] + [x for x, _ in self.via1],
                            [y for _, *ys in self.stubs for y in ys] + [y for _, y in self.via1],
                            sky130.COLUMN, TRACK_WIDTH, 0, 0)
        grid23 = self._grid("g23", "met3", "met2", [x for x, *_ in self.trunks] + [x for *_, x0, x1 in self.wires for x in (x0, x1)] + [x for x, _ in self.via2],
                            [y for _, *ys in self.trunks for y in ys] + [y for y, *_ in self.wires] + [y for _, y in self.via2],
                            TRUNK_WIDTH, TRACK_WIDTH, WIRE_END, WIRE_END)
        for x, y0, y1 in self.stubs:
            if y0 != y1:
                self.design.route(grid=grid12, mn=[grid12.index(x, y0), grid12.index(x, y1)], direction="vertical")
        for x, y in self.via1:
            self.design.via(grid=grid12, mn=grid12.index(x, y))
        for y, x0, x1 in self.wires:
            self.design.route(grid=grid23, mn=[grid23.index(x0, y), grid23.index(x1, y)], direction="horizontal")
        for x, y0, y1 in self.trunks:
            self.design.route(grid=grid23, mn=[grid23.index(x, y0), grid23.index(x, y1)], direction="vertical")
        for x, y in self.via2:
            self.design.via(grid=grid23, mn=grid23.index(x, y))

    def _grid(self, name, vertical, horizontal, xs, ys, vwidth, hwidth, vend, hend):
        xs, ys = sorted(set(xs)) or [0], sorted(set(ys)) or [0]
        low, high = min(xs + ys), max(xs + ys) + 1
        kind = {"met1": "via1", "met3": "via2"}[vertical]
        count_x, count_y = len(xs), len(ys)

        def many(value, count):
            return CircularMapping([value] * count, dtype=object if isinstance(value, list) else int)

        via_template = sky130.via
        generated = _ViaOf(via_template, kind)
        grid = RoutingGrid(
            name=name,
            vgrid=OneDimGrid(name=name + "x", scope=[low, high], elements=xs),
            hgrid=OneDimGrid(name=name + "y", scope=[low, high], elements=ys),
            vwidth=many(vwidth, count_x), hwidth=many(hwidth, count_y),
            vextension=many(vend, count_x), hextension=many(hend, count_y),
            vlayer=many([vertical, "drawing"], count_x), hlayer=many([horizontal, "drawing"], count_y),
            pin_vlayer=many([vertical, "pin"], count_x), pin_hlayer=many([horizontal, "pin"], count_y),
            viamap=CircularMappingArray(elements=np.array([[generated] * count_y] * count_x, dtype=object), dtype=object),
            primary_grid="horizontal")
        column = {x: index for index, x in enumerate(xs)}
        row = {y: index for index, y in enumerate(ys)}
        grid.index = lambda x, y: [column[x], row[y]]
        return grid


class _ViaOf:
    """A via template bound to one kind, as a laygo2 via map entry."""

    def __init__(self, template, kind):
        self.template, self.kind = template, kind

    def generate(self, params=None):
        return self.template.generate(params={"kind": self.kind})


# ==========================================================================
# The floorplan of a driver cell
# ==========================================================================

@dataclass
class Floor:
    """What one driver cell puts into the shared floorplan."""

    rows:     dict                  # slice 0 device names by row, left to right
    trunks:   list                  # nets that may take a met3 trunk in slice 0
    external: tuple                 # nets that take one whatever their regions
    slices:   list                  # per output slice: names under "main", "pull" and "right"
    pitch:    int = 0               # output slice pitch, 0 for the least
    below:    int = HVI_MARGIN      # cell edge to the p tap ring
    above:    int = HVI_MARGIN      # nwell to the cell edge
    parts:    Callable = None       # (canvas, trunk_x, nwell_top) -> trunk ends, x extents


def width_of(device):
    return sky130.mos_geometry(device.params)["width"]


def columns(devices, slices):
    """Widths of the main and pull columns of the output slices."""
    main = max(width_of(devices[name]) for piece in slices for name in piece["main"])
    pull = max([width_of(devices[name]) for piece in slices for name in piece.get("pull", ())], default=0)
    return main, pull


def draw(canvas, devices, floor):
    """Place, wire and label one driver cell on the canvas."""

    # ----------------------------------------------------------------------
    # X placement
    # ----------------------------------------------------------------------

    ring_left = RING_LEFT
    slice0 = ring_left + sky130.TAP + sky130.RING_SPACE
    rows_x = {}
    for row, names in floor.rows.items():
        x = slice0
        for name in names:
            devices[name].x = x
            x += width_of(devices[name]) + ISLAND_GAP
        rows_x[row] = x - ISLAND_GAP

    # nets that leave their region need a met3 trunk in slice 0
    predriver = [devices[name] for names in floor.rows.values() for name in names]
    main, pull = columns(devices, floor.slices)
    pitch = floor.pitch or main + ISLAND_GAP + pull + SLICE_GAP

    # ----------------------------------------------------------------------
    # Pins of every device, by region
    # ----------------------------------------------------------------------

    channel = {"A": "CA", "B": "CB", "N": "CN"}
    pins = {}          # net -> region -> list of (x, kind, device, index)

    def collect(device):
        geometry = sky130.mos_geometry(device.params)
        for index, x in enumerate(geometry["columns"]):
            pins.setdefault(device.column_net(index), {}).setdefault(device.row, []).append(
                (device.x + x, "column", device, index))
        gates = geometry["gates"]
        pins.setdefault(device.gate, {}).setdefault(channel[device.row], []).append(
            ((device.x + gates[0], device.x + gates[-1]), "gate", device, None))

    # ----------------------------------------------------------------------
    # Output slices
    # ----------------------------------------------------------------------

    def regions(net):
        found = set()
        for device in devices.values():
            if net in (device.drain, device.source):
                found.add(device.row)
            if net == device.gate:
                found.add("C" + device.row)
        return found

    needed = [net for net in floor.trunks if net in floor.external or len(regions(net)) > 1]

    # slice 0 may run on under a slice 1 device drawn flush right
    room = {devices[name].row: main - width_of(devices[name]) for name in floor.slices[0].get("right", ())}
    ends = [end - room.get(row, 0) for row, end in rows_x.items()]
    first = snap(max(ends + [slice0 + len(needed) * TRUNK_PITCH]) + PREDRIVER_GAP)
    trunk_x = {}
    slices = []
    for index, piece in enumerate(floor.slices):
        origin = first + index * pitch
        for name in piece["main"]:
            flush = name in piece.get("right", ())
            devices[name].x = origin + (main - width_of(devices[name]) if flush else 0)
        pulled = [devices[name] for name in piece.get("pull", ())]
        end, column = origin + main, None
        if pulled:
            pull_left = origin + main + ISLAND_GAP
            for device in pulled:
                device.x = pull_left + (pull - width_of(device)) // (2 * sky130.GRID) * sky130.GRID
            center = snap(pull_left + pull / 2)
            for device in pulled:
                trunk_x[device.drain] = center
            end, column = pull_left + pull, (pull_left, pull_left + pull)
        slices.append({"origin": origin, "main": main, "pull": column, "pulled": pulled, "end": end})
    last_end = slices[-1]["end"]
    ring_right = last_end + sky130.RING_SPACE + sky130.TAP

    for device in devices.values():
        collect(device)

    # slice 0 trunks, ordered by where their pins are
    def mean_x(net):
        xs = []
        for region, entries in pins[net].items():
            for position, kind, device, _ in entries:
                if device.name in {d.name for d in predriver}:
                    xs.append(sum(position) / 2 if kind == "gate" else position)
        return sum(xs) / len(xs) if xs else slice0

    needed.sort(key=mean_x)
    wanted = [mean_x(net) for net in needed]
    for net, x in zip(needed, _spread(wanted, slice0 + TRUNK_PITCH // 2, TRUNK_PITCH, first - TRUNK_PITCH)):
        trunk_x[net] = x

    # ----------------------------------------------------------------------
    # Track segments per region
    # ----------------------------------------------------------------------

    strapped = {name for piece in floor.slices for name in [*piece["main"], *piece.get("pull", ())]}
    pull_nets = {device.drain for piece in slices for device in piece["pulled"]}

    def in_slice0(device):
        return device.name not in strapped

    plans = []          # Segment objects
    gate_x = {}         # (device name) -> stub x
    for net, regions in pins.items():
        for region, entries in regions.items():
            points = []
            for position, kind, device, _ in entries:
                if region in ("A", "B", "N") and not in_slice0(device):
                    continue          # straps and pads
                if kind == "gate":
                    low, high = position
                    target = trunk_x.get(net, (low + high) / 2)
                    x = snap(min(max(target, low), high))
                    gate_x[device.name] = x
                    points.append(x)
                else:
                    points.append(position)
            if not points:
                continue
            if net in trunk_x:
                points.append(trunk_x[net])
            plans.append(Segment(net, region, min(points), max(points)))

    by_region = {}
    for segment in plans:
        by_region.setdefault(segment.region, []).append(segment)
    tracks = {}
    for region in ("A", "B", "N", "CA", "CB", "CN"):
        tracks[region] = _allocate(by_region.get(region, []))

    # rows keep at least the tracks that their height offers
    finger_height = {row: max(d.finger for d in devices.values() if d.row == row) for row in ("A", "B", "N")}
    height = {}
    for row in ("A", "B", "N"):
        fit = (finger_height[row] - 2 * TRACK_EDGE + 140) // TRACK_PITCH + 1
        tracks[row] = max(tracks[row], fit, 2)
        height[row] = max(finger_height[row], 2 * TRACK_EDGE + TRACK_PITCH * (tracks[row] - 1) - 140)
        height[row] = snap(height[row])
    tracks["CA"] = max(tracks["CA"], 1)
    tracks["CB"] = max(tracks["CB"], 1, 3 - tracks["CA"])
    tracks["CN"] = max(tracks["CN"], 1)

    # ----------------------------------------------------------------------
    # Y stack
    # ----------------------------------------------------------------------

    n_ring_inner_bottom = floor.below + sky130.TAP
    base_n = n_ring_inner_bottom + sky130.RING_SPACE
    top_cn = base_n + height["N"] + BAR_CENTER + TRACK_PITCH * (tracks["CN"] - 1)
    n_ring_inner_top = snap(max(top_cn + 400, base_n + height["N"] + sky130.GATE_REACH + 400))
    p_ring_inner_bottom = n_ring_inner_top + sky130.TAP + BAND_GAP + sky130.TAP
    base_b = p_ring_inner_bottom + sky130.RING_SPACE
    base_a = base_b + height["B"] + 2 * BAR_CENTER + TRACK_PITCH * (tracks["CB"] + tracks["CA"] - 1)
    p_ring_inner_top = base_a + height["A"] + sky130.RING_SPACE
    nwell_top = p_ring_inner_top + sky130.TAP + sky130.NWELL_TAP

    def track_y(region, index):
        if region == "A":
            return base_a + TRACK_EDGE + TRACK_PITCH * index
        if region == "B":
            return base_b + height["B"] - TRACK_EDGE - TRACK_PITCH * index
        if region == "N":
            return base_n + height["N"] - TRACK_EDGE - TRACK_PITCH * index
        if region == "CB":
            return base_b + height["B"] + BAR_CENTER + TRACK_PITCH * index
        if region == "CA":
            return base_a - BAR_CENTER - TRACK_PITCH * index
        return base_n + height["N"] + BAR_CENTER + TRACK_PITCH * index

    base = {"A": base_a, "B": base_b, "N": base_n}
    facing = {"A": "down", "B": "up", "N": "up"}
    bar_y = {"A": base_a - BAR_CENTER, "B": base_b + height["B"] + BAR_CENTER, "N": base_n + height["N"] + BAR_CENTER}

    # ----------------------------------------------------------------------
    # Devices, rings, wells and implants
    # ----------------------------------------------------------------------

    diff_boxes = {"A": [], "B": [], "N": []}
    for device in devices.values():
        params = dict(device.params, height=height[device.row], facing=facing[device.row])
        canvas.place(sky130.mos, params, device.x, base[device.row])
        width = width_of(device)
        if facing[device.row] == "up":
            low = base[device.row] + height[device.row] - device.finger
        else:
            low = base[device.row]
        diff_boxes[device.row].append((device.x, low, device.x + width, low + device.finger))

    def bounds(boxes):
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    for row in ("A", "B"):
        x0, y0, x1, y1 = bounds(diff_boxes[row])
        canvas.box("psdm", x0 - sky130.IMPLANT, y0 - sky130.IMPLANT, x1 + sky130.IMPLANT, y1 + sky130.IMPLANT)
    x0, y0, x1, y1 = bounds(diff_boxes["N"])
    canvas.box("nsdm", x0 - sky130.IMPLANT, y0 - sky130.IMPLANT, x1 + sky130.IMPLANT, y1 + sky130.IMPLANT)
    canvas.box("hvntm", x0 - sky130.HVNTM, y0 - sky130.HVNTM, x1 + sky130.HVNTM, y1 + sky130.HVNTM)

    inner_left, inner_right = ring_left + sky130.TAP, ring_right - sky130.TAP
    n_inner = (inner_left, n_ring_inner_bottom, inner_right, n_ring_inner_top)
    p_inner = (inner_left, p_ring_inner_bottom, inner_right, p_ring_inner_top)
    canvas.place(sky130.ring, {"kind": "p", "inner": n_inner, "net": "VSS"}, 0, 0)
    canvas.place(sky130.ring, {"kind": "n", "inner": p_inner, "net": "VDD"}, 0, 0)
    nwell = sky130.TAP + sky130.NWELL_TAP
    canvas.box("nwell", inner_left - nwell, p_ring_inner_bottom - nwell, inner_right + nwell, p_ring_inner_top + nwell)

    # ----------------------------------------------------------------------
    # Predriver and channel wiring
    # ----------------------------------------------------------------------

    regions_of = {}
    for segment in plans:
        y = track_y(segment.region, segment.track)
        regions_of.setdefault(segment.net, []).append(y)
        canvas.wires.append((y, segment.low, segment.high))
        for position, kind, device, index in pins[segment.net][segment.region]:
            if kind == "gate":
                x = gate_x[device.name]
                canvas.stubs.append((x, bar_y[device.row], y))
                canvas.via1.append((x, y))
            elif in_slice0(device):
                canvas.via1.append((position, y))
        if segment.net in trunk_x and segment.net not in ("PAD",):
            canvas.via2.append((trunk_x[segment.net], y))

    # ----------------------------------------------------------------------
    # Output straps, pads and stripes
    # ----------------------------------------------------------------------

    def half(row, outer):
        count = tracks[row]
        inner_count = count // 2
        chosen = range(inner_count, count) if outer else range(0, inner_count)
        ys = [track_y(row, index) for index in chosen]

        # a strap of one track must still hold a whole via2 pad
        reach = 150 if len(ys) > 1 else TRACK_WIDTH // 2
        return min(ys) - reach, max(ys) + reach

    strap_right = last_end + 200
    straps = {}
    for row, source in (("A", "VDD"), ("B", "VDD"), ("N", "VSS")):
        starts = [devices[name].x for piece in floor.slices for name in piece["main"] if devices[name].row == row]
        strap_left = min(starts, default=first) - 200
        y0, y1 = half(row, outer=True)
        straps[(row, source)] = [(strap_left, y0, strap_right, y1)]

        # the inner half carries PAD, broken where a pull column takes its gate net
        y0, y1 = half(row, outer=False)
        pieces, start = [], strap_left
        for piece in slices:
            for device in piece["pulled"]:
                if device.row != row:
                    continue
                pull_left, pull_right = piece["pull"]
                pieces.append((start, y0, pull_left - STRAP_OVER - STRAP_GAP, y1))
                straps[(row, device.drain)] = [(pull_left - STRAP_OVER, y0, pull_right + STRAP_OVER, y1)]
                start = pull_right + STRAP_OVER + STRAP_GAP
        straps[(row, "PAD")] = pieces or [(strap_left, y0, strap_right, y1)]

    for (row, net), boxes in straps.items():
        for x0, y0, x1, y1 in boxes:
            canvas.box("met2", x0, y0, x1, y1)
            for device in devices.values():
                if device.row != row or in_slice0(device):
                    continue
                geometry = sky130.mos_geometry(device.params)
                for index, x in enumerate(geometry["columns"]):
                    column = device.x + x
                    if device.column_net(index) == net and x0 <= column <= x1:
                        canvas.vias("via1", column - 160, y0, column + 160, y1)
        if net in pull_nets:
            canvas.via2.append((trunk_x[net], (boxes[0][1] + boxes[0][3]) // 2))

    # met4 buses
    buses = {
        "VDD": (ring_left, base_a, ring_right, base_a + height["A"]),
        "PAD": (first - 200, base_b, last_end + 200, base_b + height["B"]),
        "VSS": (ring_left, base_n, ring_right, base_n + height["N"]),
    }
    for x0, y0, x1, y1 in buses.values():
        canvas.box("met4", x0, y0, x1, y1)

    p_ring_centers = (p_ring_inner_bottom - sky130.TAP // 2, p_ring_inner_top + sky130.TAP // 2)
    n_ring_centers = (n_ring_inner_bottom - sky130.TAP // 2, n_ring_inner_top + sky130.TAP // 2)
    for piece in slices:
        origin, span = piece["origin"], piece["main"]
        pairs = max(1, (span + STRIPE_GAP) // (2 * (STRIPE_WIDTH + STRIPE_GAP)))
        count = 2 * pairs
        width = snap((span - (count - 1) * STRIPE_GAP) / count)
        for index in range(count):
            x0 = origin + index * (width + STRIPE_GAP)
            x1 = x0 + width
            if index % 2 == 0:
                stripes = [("VDD", p_ring_centers, ("A", "B")), ("VSS", n_ring_centers, ("N",))]
            else:
                pad_low, pad_high = half("N", outer=False)[0], half("A", outer=False)[1]
                stripes = [("PAD", (pad_low, pad_high), ("A", "B", "N"))]
            for net, (y0, y1), rows in stripes:
                if net != "PAD":
                    y0, y1 = y0 - 185, y1 + 185
                    for ring_y in (y0 + 185, y1 - 185):
                        canvas.vias("via1", x0, ring_y - 160, x1, ring_y + 160)
                        canvas.vias("via2", x0, ring_y - 185, x1, ring_y + 185)
                canvas.box("met3", x0, y0, x1, y1)
                for row in rows:
                    for sx0, sy0, sx1, sy1 in straps[(row, net)]:
                        if sx0 <= x0 and x1 <= sx1:
                            canvas.vias("via2", x0, sy0, x1, sy1)
                bx0, by0, bx1, by1 = buses[net]
                canvas.vias("via3", x0, max(y0, by0), x1, min(y1, by1))

    # ----------------------------------------------------------------------
    # Parts outside the rings
    # ----------------------------------------------------------------------

    trunk_ends, extent = {}, [ring_left - nwell, ring_right + nwell]
    if floor.parts:
        trunk_ends, more = floor.parts(canvas, trunk_x, nwell_top)
        extent += more

    # ----------------------------------------------------------------------
    # Trunks
    # ----------------------------------------------------------------------

    for net, x in trunk_x.items():
        ys = list(regions_of.get(net, [])) + trunk_ends.get(net, [])
        if net in pull_nets:
            boxes = [box for (row, name), found in straps.items() if name == net for box in found]
            ys += [(box[1] + box[3]) // 2 for box in boxes]
        elif net in ("VDD", "VSS"):
            bus = buses[net]
            ys += [bus[1] + 400, bus[3] - 400]
            canvas.vias("via3", x - 190, bus[1] + 400, x + 190, bus[3] - 400)
        canvas.trunks.append((x, min(ys), max(ys)))
        if net == "IN":
            y = snap((min(ys) + max(ys)) / 2)
            canvas.label("met3", x - TRUNK_WIDTH // 2, y - 300, x + TRUNK_WIDTH // 2, y + 300, "IN")

    # ----------------------------------------------------------------------
    # Wires, ports, HVI and boundary
    # ----------------------------------------------------------------------

    canvas.route()
    for net, (x0, y0, x1, y1) in buses.items():
        middle = snap((x0 + x1) / 2) if net != "PAD" else x1 - 1500
        canvas.label("met4", middle - 500, y0 + 500, middle + 500, y1 - 500, net)

    high_y = nwell_top + floor.above
    left, right = min(extent) - HVI_MARGIN, max(extent) + HVI_MARGIN
    canvas.box("hvi", left, 0, right, high_y)
    canvas.box("boundary", left, 0, right, high_y)


# ==========================================================================
# Ladder capacitors
# ==========================================================================
# x is taken from the first gate trunk of the ladder. Each capm is centered
# on its trunk where the row leaves room, else pushed right of the one
# before. A trunk whose capm cannot take it straight jogs on a met2 track
# to a trunk end clear of the other trunks.

@dataclass
class CfRow:
    side:    int            # capm side
    lefts:   list           # capm left edges
    islands: list           # trunk end under each capm's tab
    tracks:  list           # jog track of each trunk, None where it runs straight
    count:   int            # jog tracks

    def height(self):
        """Outermost resistor row to the far edge of the bottom plate."""
        return TRACK_PITCH * (self.count + 1) + CF_ISLAND + self.side + sky130.MIM_BOTTOM


def cf_row(side_um, segments, pitch):
    side = nm(side_um)
    trunks = [index * pitch for index in range(segments)]
    lefts = []
    for x in trunks:
        left = snap(x - side / 2)
        lefts.append(left if not lefts else max(left, lefts[-1] + side + CF_GAP))

    islands, jogs = [], {}
    for index, (x, left) in enumerate(zip(trunks, lefts)):
        low, high = left + CF_REACH, left + side - CF_REACH
        nearest = min(max(x, low), high)
        if abs(nearest - x) < TRUNK_PITCH:
            islands.append(x)
            continue

        # the trunk end keeps a trunk pitch from every other trunk
        others = trunks[:index] + trunks[index + 1:]
        spots = [nearest] + [other + sign * TRUNK_PITCH for other in others for sign in (-1, 1)]
        clear = [spot for spot in spots
                 if low <= spot <= high and all(abs(spot - other) >= TRUNK_PITCH for other in others)]
        if not clear:
            raise SizingError(f"the sizing cannot be drawn: no room for the Cf tab of segment {index + 1}")
        island = min(clear, key=lambda spot: abs(spot - x))
        islands.append(island)
        jogs[index] = Segment(f"cf{index + 1}", "cf", min(x, island), max(x, island))

    count = _allocate(list(jogs.values()))
    tracks = [jogs[index].track if index in jogs else None for index in range(segments)]
    return CfRow(side, lefts, islands, tracks, count)


def draw_cf(canvas, row, prefix, trunk_x, edge, step, bus_edge, trunk_ends, extent):
    """One ladder's capacitors past its outermost resistor row at edge, step +1 above it, -1 below."""
    origin = trunk_x[f"{prefix}1"]
    island_y = edge + step * TRACK_PITCH * (row.count + 1)
    near = island_y + step * CF_ISLAND
    bottom = near if step > 0 else near - row.side
    top = bottom + row.side
    half = TRUNK_WIDTH // 2

    # capacitors, trunk ends and top plate tabs
    for index, offset in enumerate(row.lefts):
        net, left = f"{prefix}{index + 1}", origin + offset
        trunk = trunk_x[net]
        canvas.place(sky130.mim, {"w": row.side, "l": row.side}, left, bottom)
        track = row.tracks[index]
        if track is None:
            island = trunk
            trunk_ends.setdefault(net, []).append(island_y)
        else:
            island = origin + row.islands[index]
            y = edge + step * TRACK_PITCH * (track + 1)
            trunk_ends.setdefault(net, []).append(y)
            canvas.wires.append((y, min(trunk, island), max(trunk, island)))
            canvas.via2 += [(trunk, y), (island, y)]
            canvas.trunks.append((island, min(y, island_y), max(y, island_y)))
        canvas.vias("via3", island - half, island_y - half, island + half, island_y + half)
        reach = min(max(island, left + CF_REACH), left + row.side - CF_REACH)
        canvas.box("met4", min(island, reach) - half, island_y - step * half,
                   max(island, reach) + half, near + step * (sky130.MIM_TOP + CF_TAB))

    # bottom plate sheet and its strip to the supply bus
    strip_right = origin + row.lefts[0] - CF_GAP
    strip_left = max(RING_LEFT, strip_right - CF_STRIP)
    if strip_right - strip_left < CF_STRIP // 2:
        raise SizingError("the sizing cannot be drawn: no room for the Cf supply strip left of the first capm")
    plate = (strip_left, bottom - sky130.MIM_BOTTOM,
             origin + row.lefts[-1] + row.side + sky130.MIM_BOTTOM, top + sky130.MIM_BOTTOM)
    canvas.box("met3", *plate)
    canvas.vias("via3", strip_left, plate[1], strip_right, plate[3])
    far = plate[3] if step > 0 else plate[1]
    canvas.box("met4", strip_left, bus_edge - step * CF_BUS, strip_right, far)
    extent += [plate[0], plate[2]]


# ==========================================================================
# The cell
# ==========================================================================

def design(sizing):
    devices, segments = _devices(sizing)
    p_length = nm(number(sizing, "p_ladder", "resistor_um", least=sky130.RES_LEAST / 1000))
    n_length = nm(number(sizing, "n_ladder", "resistor_um", least=sky130.RES_LEAST / 1000))
    slices = [{"main": [name for name in (f"mpa{index}", f"mpb{index}", f"mn{index}") if name in devices],
               "pull": [f"mpu{index}", f"mpd{index}"]} for index in range(1, segments + 1)]
    main, pull = columns(devices, slices)
    pitch = main + ISLAND_GAP + pull + SLICE_GAP

    # a ladder whose resistors outgrow the slice pitch goes to two rows
    ladder_rows = {}
    for prefix, length in (("pg", p_length), ("ng", n_length)):
        need = length + 2 * sky130.resistor_span(0) + RESISTOR_PAIR
        ladder_rows[prefix] = 1 if need <= pitch else 2
        pitch = max(pitch, math.ceil(need / ladder_rows[prefix]))
    pitch = math.ceil(pitch / sky130.GRID) * sky130.GRID

    # Cf rows past the ladders
    rows = {}
    for prefix, kind in (("pg", "p"), ("ng", "n")):
        side = cf_side(sizing, kind)
        if side:
            rows[prefix] = cf_row(side, segments, pitch)
    outer = {prefix: rows[prefix].height() if prefix in rows else sky130.RES_RPM for prefix in ("pg", "ng")}
    rn_y = outer["ng"] + HVI_MARGIN + RES_ROW_PITCH * (ladder_rows["ng"] - 1)
    below = rn_y + sky130.RES_RPM + RESISTOR_GAP

    def ladders(canvas, trunk_x, nwell_top):
        rp_y = nwell_top + RESISTOR_GAP + sky130.RES_RPM
        landings, trunk_ends, extent = {}, {}, []
        for prefix, length, y, step, start in (("pg", p_length, rp_y, RES_ROW_PITCH, "pdrv"),
                                               ("ng", n_length, rn_y, -RES_ROW_PITCH, "ndrv")):
            params = {"length": length}
            probe = sky130.resistor.generate(params=params)
            left_pin, right_pin = probe.pins["A"].xy, probe.pins["B"].xy
            band = []
            for index in range(1, segments + 1):
                row_y = y + step * ((index - 1) % ladder_rows[prefix])
                x = trunk_x[f"{prefix}{index}"] + 300 - right_pin[1][0]
                instance = canvas.place(sky130.resistor, params, x, row_y)
                band.append(instance.bbox)
                before = start if index == 1 else f"{prefix}{index - 1}"
                landings.setdefault(before, []).append((row_y, x + left_pin[0][0], x + left_pin[1][0]))
                landings.setdefault(f"{prefix}{index}", []).append((row_y, x + right_pin[0][0], x + right_pin[1][0]))

            # one rpm and psdm box per ladder, since rpm.2 asks 0.84 um between boxes
            far = y + step * (ladder_rows[prefix] - 1)
            extent.append(band[0][0][0])
            extent.append(max(box[1][0] for box in band))
            for layer in ("rpm", "psdm"):
                canvas.box(layer, band[0][0][0], min(y, far) - sky130.RES_RPM,
                           max(box[1][0] for box in band), max(y, far) + sky130.RES_RPM)

            # the VDD bus top lies under the n tap ring, the VSS bus bottom over the p tap ring
            if prefix in rows:
                if step > 0:
                    bus_edge = nwell_top - sky130.TAP - sky130.NWELL_TAP - sky130.RING_SPACE
                else:
                    bus_edge = below + sky130.TAP + sky130.RING_SPACE
                draw_cf(canvas, rows[prefix], prefix, trunk_x, far, 1 if step > 0 else -1, bus_edge,
                        trunk_ends, extent)

        # each head takes a via1 on its met1, a met2 run and a via2 onto the trunk
        for net, heads in landings.items():
            trunk = trunk_x[net]
            for row_y, low, high in heads:
                center = snap((low + high) / 2)
                if abs(center - trunk) < 400:
                    center = center - 500 if trunk >= center else center + 500
                canvas.wires.append((row_y, min(trunk, center), max(trunk, center)))
                canvas.vias("via1", center - 160, row_y - 160, center + 160, row_y + 160)
                canvas.via2.append((trunk, row_y))
                trunk_ends.setdefault(net, []).append(row_y)
        return trunk_ends, extent

    floor = Floor(
        rows=PREDRIVER_ROWS,
        trunks=["IN", "inb", "ina", "x", "yb", "y", "pen", "pdrv", "ndrv", "VDD", "VSS", "nandm", "norm"],
        external=("IN", "pdrv", "ndrv", "VDD", "VSS", "pen", "yb"),
        slices=slices,
        pitch=pitch,
        below=below,
        above=RESISTOR_GAP + sky130.RES_RPM + RES_ROW_PITCH * (ladder_rows["pg"] - 1) + outer["pg"] + HVI_MARGIN,
        parts=ladders)
    canvas = Canvas("slewpad")
    draw(canvas, devices, floor)
    return canvas.design
