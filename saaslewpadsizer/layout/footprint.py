# ==========================================================================
# footprint.py  sg13g2 cell areas from the kit's PCell boxes
# ==========================================================================
"""Area of an sg13g2 cell, a lower estimate until its layout exists.

Every device card of the cell's netlist is evaluated as the kit's SG13_dev
PCell in KLayout. A transistor counts as the box around its PCell and its own
closed tap ring, a resistor or MIM as its PCell box grown by half the least
space to a like neighbour, each m times, and the cell as the sum. Gate
contacts, wiring and packing are not counted, and clkout is slewpad plus its
decap tiles.
"""

import contextlib
import functools
import importlib
import os
import re
import sys
import tempfile
from dataclasses import dataclass

from .. import netlist
from ..netlist import SizingError

KIT        = "sg13g2"
KIT_FOLDER = "ihp-sg13g2"
LIBRARY    = "SG13_dev"
PACKAGE    = "sg13g2_pycell_lib"
PYTHON     = "libs.tech/klayout/python"
CNI        = "libs.tech/klayout/python/pycell4klayout-api/source/python"
TOLERANCE  = 0.0051    # um, one 5 nm grid step of the PCell's rounding


class FootprintError(SizingError):
    pass


# --------------------------------------------------------------------------
# Devices and their cards
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    pcell:   str
    lengths: tuple      # parameters in um, written with a u suffix
    counts:  tuple      # whole-number parameters
    body:    tuple      # GDS layer whose shapes are checked against the card


DEVICES = {
    "sg13_hv_nmos": Device("nmosHV", ("w", "l"), ("ng", "m"), (1, 0)),      # Activ
    "sg13_hv_pmos": Device("pmosHV", ("w", "l"), ("ng", "m"), (1, 0)),      # Activ
    "rppd":         Device("rppd",   ("w", "l"), ("b", "m"),  (128, 0)),    # PolyRes
    "cap_cmim":     Device("cmim",   ("w", "l"), ("m",),      (36, 0)),     # MIM
}

LENGTH = re.compile(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?u")
COUNT  = re.compile(r"\d+")

# --------------------------------------------------------------------------
# Tap rings and spacings, um
# --------------------------------------------------------------------------
# The ring is 0.44 um of Activ, spaced from the device's own Activ by the
# least space the kit's rules allow: across the fingers (side) and past the
# gate ends (end). The nmosHV ring is a p tap in pSD 0.10 um wide, so pSD.d
# (0.18 to N+ Activ) and pSD.j1 (0.40 to a thick-oxide NFET gate) set its
# spaces, and its ThickGateOx reaches 0.27 um past it (TGO.a). The pmosHV
# ring is an n tap next to the PCell's pSD, which ends 0.18 um past the Activ
# and 0.40 um past the gates, so Act.b (0.21) and pSD.d1 (0.03) set its
# spaces, and its NWell reaches 0.62 um past it (NW.e1).

@dataclass(frozen=True)
class Ring:
    side:  float
    end:   float
    width: float
    outer: float


RINGS = {
    "nmosHV": Ring(side=0.28, end=0.50, width=0.44, outer=0.27),
    "pmosHV": Ring(side=0.21, end=0.43, width=0.44, outer=0.62),
}

# Half the least space to a like neighbour, past the PCell box. The rppd box
# is its EXTBlock (EXTB.b 0.31), the cmim box its Metal5 plate (Mn.e 0.24,
# or Mn.f 0.60 for a plate wider than 10 um).
RESISTOR_MARGIN   = 0.31 / 2
PLATE_MARGIN      = 0.24 / 2
WIDE_PLATE_MARGIN = 0.60 / 2
WIDE_PLATE        = 10.0


# --------------------------------------------------------------------------
# PCell evaluation
# --------------------------------------------------------------------------

def _root():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_FOLDER)


@contextlib.contextmanager
def _quiet():
    """Yield a reader of what the PCell library printed on file 1."""

    # The library warns from KLayout's own logger, straight to file 1, when
    # psutil is missing, and writes its preprocessed modules under fixed
    # names in the temporary folder, so both are diverted to private files.
    sys.stdout.flush()
    saved_folder = tempfile.tempdir
    saved_output = os.dup(1)
    with tempfile.TemporaryDirectory() as folder, tempfile.TemporaryFile("w+") as output:

        def printed():
            output.seek(0)
            return output.read().strip()

        os.dup2(output.fileno(), 1)
        tempfile.tempdir = folder
        try:
            yield printed
        finally:
            os.dup2(saved_output, 1)
            os.close(saved_output)
            tempfile.tempdir = saved_folder


@functools.lru_cache(maxsize=None)
def _layout(root):
    package = os.path.join(root, PYTHON, PACKAGE)
    if not os.path.isdir(package):
        raise FootprintError(f"no SG13G2 PCell library at {package}")
    loaded = sys.modules.get(PACKAGE)
    if loaded is not None and os.path.dirname(os.path.abspath(loaded.__file__)) != os.path.abspath(package):
        raise FootprintError(f"the PCell library of {os.path.dirname(loaded.__file__)} is already loaded, "
                             f"not {package}")

    for folder in (CNI, PYTHON):
        path = os.path.join(root, folder)
        if path not in sys.path:
            sys.path.insert(0, path)

    # pya first, then the library, which registers SG13_dev on import
    import pya
    with _quiet() as printed:
        try:
            importlib.import_module(PACKAGE)
        except (Exception, SystemExit) as error:
            raise FootprintError(f"cannot load the PCell library {package}: {error!r} {printed()}")
    if pya.Library.library_by_name(LIBRARY) is None:
        raise FootprintError(f"{package} registered no library {LIBRARY}")
    return pya.Layout()


@dataclass(frozen=True)
class Measure:
    box:   tuple     # left, bottom, right, top of the whole PCell, um
    body:  tuple     # the same of its body layer
    least: float     # least side of a body shape


@functools.lru_cache(maxsize=None)
def measure(root, device, parameters):
    """Boxes of one PCell evaluated by KLayout, parameters as a sorted tuple of pairs."""
    layout = _layout(root)
    pcell = device.pcell
    with _quiet() as printed:
        cell = layout.create_cell(pcell, LIBRARY, dict(parameters))
        text = printed()
    if cell is None:
        raise FootprintError(f"library {LIBRARY} has no PCell {pcell}")

    box = cell.dbbox()
    shapes = [shape.dbbox() for shape in cell.shapes(layout.layer(*device.body)).each()]
    if box.empty() or not shapes:
        raise FootprintError(f"PCell {pcell} {dict(parameters)} drew nothing: {text}")
    body = shapes[0]
    for shape in shapes[1:]:
        body = body + shape
    least = min(min(shape.width(), shape.height()) for shape in shapes)
    return Measure((box.left, box.bottom, box.right, box.top),
                   (body.left, body.bottom, body.right, body.top), least)


# --------------------------------------------------------------------------
# Cards
# --------------------------------------------------------------------------

def parse_card(card):
    """(model, {parameter: text}) of one instance card."""
    tokens = card.split()
    if len(tokens) < 2 or tokens[0][0] not in "Xx":
        raise FootprintError(f"not an instance card: {card!r}")
    settings = [index for index, token in enumerate(tokens) if "=" in token]
    split = settings[0] if settings else len(tokens)
    if any("=" not in token for token in tokens[split:]):
        raise FootprintError(f"parameters must follow the model: {card!r}")
    model = tokens[split - 1]

    values = {}
    for token in tokens[split:]:
        name, _, value = token.partition("=")
        if name in values:
            raise FootprintError(f"{name}= is given twice in {card!r}")
        values[name] = value
    return model, values


def _device(model, values, card):
    device = DEVICES[model]
    wanted = set(device.lengths) | set(device.counts)
    missing = sorted(wanted - set(values))
    unknown = sorted(set(values) - wanted)
    if missing or unknown:
        listed = ", ".join(f"{name}=" for name in missing + unknown)
        reason = "lacks" if missing else "has unknown"
        raise FootprintError(f"{model} card {reason} {listed}: {card!r}")

    parameters = {}
    for name in device.lengths:
        if not LENGTH.fullmatch(values[name]) or float(values[name][:-1]) <= 0:
            raise FootprintError(f"{name}= must be a positive length in um with a u suffix: {card!r}")
        parameters[name] = float(values[name][:-1])
    for name in device.counts:
        if not COUNT.fullmatch(values[name]):
            raise FootprintError(f"{name}= must be a whole number: {card!r}")
        parameters[name] = int(values[name])
    if parameters.get("ng", 1) < 1 or parameters["m"] < 1:
        raise FootprintError(f"ng= and m= must be at least 1: {card!r}")
    return device, parameters


def _check(device, parameters, found, card):
    """Refuse a PCell that drew other than the card, because the kit's PCells clamp some values."""
    left, bottom, right, top = found.body
    wanted = {"w": parameters["w"], "l": parameters["l"]}
    if device.pcell in RINGS:
        drawn = {"w": top - bottom}
        wanted["w"] /= parameters["ng"]
    elif device.pcell == "rppd":
        drawn = {"w": found.least}
        if parameters["b"] == 0:
            drawn["l"] = top - bottom
    else:
        drawn = {"w": right - left, "l": top - bottom}

    for name, value in drawn.items():
        if abs(value - wanted[name]) > TOLERANCE:
            raise FootprintError(f"{device.pcell} PCell drew {name} {value:g} um, not {wanted[name]:g} um, "
                                 f"for {card!r}")


def evaluate(card):
    """(device, parameters, Measure) of one device card, its PCell checked against the card."""
    model, values = parse_card(card)
    if model not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise FootprintError(f"unknown device {model!r}: the footprint knows {known}")
    device, parameters = _device(model, values, card)

    pcell = {name: (f"{value:.10g}u" if name in device.lengths else value)
             for name, value in parameters.items() if name != "m"}
    found = measure(_root(), device, tuple(sorted(pcell.items())))
    _check(device, parameters, found, card)
    return device, parameters, found


def card_area_um2(card):
    """Footprint of one device card in um2."""
    device, parameters, found = evaluate(card)

    # transistor, the box around its PCell and its ring
    left, bottom, right, top = found.box
    if device.pcell in RINGS:
        ring = RINGS[device.pcell]
        side = ring.side + ring.width + ring.outer
        end = ring.end + ring.width + ring.outer
        body_left, body_bottom, body_right, body_top = found.body
        left, right = min(left, body_left - side), max(right, body_right + side)
        bottom, top = min(bottom, body_bottom - end), max(top, body_top + end)
    elif device.pcell == "rppd":
        left, bottom, right, top = (left - RESISTOR_MARGIN, bottom - RESISTOR_MARGIN,
                                    right + RESISTOR_MARGIN, top + RESISTOR_MARGIN)
    else:
        wide = min(right - left, top - bottom) > WIDE_PLATE
        margin = WIDE_PLATE_MARGIN if wide else PLATE_MARGIN
        left, bottom, right, top = left - margin, bottom - margin, right + margin, top + margin
    return (right - left) * (top - bottom) * parameters["m"]


# --------------------------------------------------------------------------
# Cells
# --------------------------------------------------------------------------

def lines_area_um2(lines, subcircuit=None):
    """Summed footprint of one cell's netlist lines; subcircuit(name) gives a project cell's area."""
    total = 0.0
    cards = 0
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        first = text.split()[0].lower()
        if first in (".subckt", ".ends"):
            continue

        model, values = parse_card(text)
        if model in netlist.CELLS and not values:
            if subcircuit is None:
                raise FootprintError(f"subcircuit {model} outside a sizing: {text!r}")
            total += subcircuit(model)
        else:
            total += card_area_um2(text)
        cards += 1
    if not cards:
        raise FootprintError("the cell has no device or subcircuit card")
    return total


def area_um2(sizing, cell):
    """Footprint of one cell of an sg13g2 sizing in um2, a lower estimate."""
    name = sizing.get("kit") if isinstance(sizing, dict) else None
    if name != KIT:
        raise FootprintError(f"footprint areas are for kit {KIT}, not {name!r}")
    if cell not in netlist.CELLS:
        raise FootprintError(f"unknown cell '{cell}': the footprint knows {', '.join(netlist.CELLS)}")

    areas = {}

    def cell_area(part):
        if part in areas:
            if areas[part] is None:
                raise FootprintError(f"cell {part} contains itself")
            return areas[part]
        areas[part] = None
        areas[part] = lines_area_um2(netlist.cell_lines(sizing, part), cell_area)
        return areas[part]

    return cell_area(cell)
