# ==========================================================================
# netlist.py  SPICE netlists of the cells from a sizing
# ==========================================================================

import json
import math
import os

from .kits import kit as find_kit

GENERATOR = "saaslewpadsizer netlist"
CELLS = ("slewpad", "refpad", "decapunit", "decaptile", "clkout")

# reference chains
STAGE_RATIO = 4                           # gate width, stage over stage before it
P_SHARE     = 2 / 3                       # p:n = 2:1, as the predriver
GRID_NM     = 10                          # width grid
FEEDBACK    = {"p_um": 2.0, "n_um": 1.0}  # inverters sensing the output gates

# decoupling
MOS_KEYS    = ("mos_w_um", "mos_l_um", "mos_fingers")
MIM_KEYS    = ("mim_w_um", "mim_l_um")
MIM         = {"sky130": {"device": "sky130_fd_pr__cap_mim_m3_1", "least_um": 2.0, "most_um": 50.0,
                          "f_per_um2": 2e-15, "grow_um": 0.15},
               "sg13g2": {"device": "cap_cmim", "least_um": 1.14, "most_um": 72.0,
                          "f_per_um2": 1.5e-15, "grow_um": 0.0533}}
UNITS_LEAST = 1
UNITS_MOST  = 64

# sides of clkout's own decap tile, square MIM alone
TILE_SIDES_UM = {"sky130": (10.0, 14.0, 20.0, 26.0, 34.0),
                 "sg13g2": (10.0, 14.0, 20.0, 28.0, 40.0, 56.0, 72.0)}

# ladder Cf, square MIM of these sides from each gate node to its segment's source rail
CF_SIDES_UM = {"sky130": (4.0, 6.0, 8.0, 11.0, 16.0),
               "sg13g2": (4.0, 6.0, 8.0, 11.0, 16.0)}

# rppd bent every FOLD_UM of body; each bend adds 2 w / kappa + ps of length (resistors_mod.lib)
RPPD = {"fold_um": 20.0, "kappa": 1.85, "w_grow_um": 0.006, "ps_um": 0.18, "grid_um": 0.005}


class SizingError(ValueError):
    pass


class OutputError(ValueError):
    pass


def load_sizing(path):
    try:
        with open(path) as handle:
            sizing = json.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not JSON ({error})")
    except OSError as error:
        raise SizingError(f"{path}: cannot read the sizing file ({error.strerror or error})")
    return sizing


def lookup(sizing, *keys):
    """The raw value under a key path of a sizing; raises SizingError when it is missing."""
    node = sizing
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise SizingError("sizing has no " + ".".join(keys))
        node = node[key]
    return node


def _value(sizing, *keys):
    node = lookup(sizing, *keys)
    if isinstance(node, bool) or not isinstance(node, (int, float)) or node <= 0:
        raise SizingError(f"sizing {'.'.join(keys)} must be a positive number, not {node!r}")
    return node


def _um(value):
    return f"{value:g}"


def fingers_of(kit, width_um):
    """Fingers of a one-finger device card, so that none is wider than the kit's widest."""
    if not kit.finger_most_um:
        return 1
    return max(1, math.ceil(width_um / kit.finger_most_um - 1e-6))


def rppd_body(length_um, width_um):
    """Bends and segment length of an rppd of body length_um, and the body that they give."""
    bends = max(0, math.ceil(length_um / RPPD["fold_um"] - 1e-9) - 1)
    bend_um = 2 / RPPD["kappa"] * (width_um + RPPD["w_grow_um"]) + RPPD["ps_um"]
    segment = round((length_um - bend_um * bends) / (bends + 1) / RPPD["grid_um"]) * RPPD["grid_um"]
    return bends, round(segment, 4), (bends + 1) * segment + bend_um * bends


class Writer:
    def __init__(self, kit, length, straight=False):
        self.kit = kit
        self.length = length
        self.straight = straight     # bent resistors as one straight body of the same length
        self.lines = []

    def mos(self, name, kind, drain, gate, source, body, width, fingers=1, length=None):
        model = self.kit.nfet if kind == "n" else self.kit.pfet
        length = length or self.length
        if self.kit.units:
            count = fingers if fingers > 1 else fingers_of(self.kit, width)
            total = width * fingers
            self.lines.append(
                f"X{name} {drain} {gate} {source} {body} {model} "
                f"w={_um(total)}u l={_um(length)}u ng={count} m=1")
            return
        multiplier = f" m={fingers}" if fingers > 1 else ""
        self.lines.append(
            f"X{name} {drain} {gate} {source} {body} {model} "
            f"w={_um(width)} l={_um(length)}{multiplier}")

    def inverter(self, name, source, out, size):
        self.mos(name + "p", "p", out, source, "VDD", "VDD", size["p_um"])
        self.mos(name + "n", "n", out, source, "VSS", "VSS", size["n_um"])

    def mim(self, name, top, bottom, side):
        self.lines.append(f"X{name} {top} {bottom} {mim_card(self.kit, side, side)}")

    def resistor(self, name, first, second, length):
        if self.kit.units:
            width = self.kit.resistor_width_um
            bends, segment, body = rppd_body(length, width)
            shape = f"l={body:.10g}u b=0" if self.straight else f"l={_um(segment)}u b={bends}"
            self.lines.append(f"X{name} {first} {second} VSS {self.kit.resistor} w={_um(width)}u {shape} m=1")
            return
        self.lines.append(
            f"X{name} {first} {second} VSS {self.kit.resistor} l={_um(length)}")


def mim_card(kit, width_um, length_um):
    """Device and size words of one MIM card of the kit."""
    device = MIM[kit.name]["device"]
    if kit.units:
        return f"{device} w={_um(width_um)}u l={_um(length_um)}u m=1"
    return f"{device} w={_um(width_um)} l={_um(length_um)}"


# ==========================================================================
# Common parts
# ==========================================================================

def _predriver(sizing, stages):
    pre = sizing.get("predriver")
    if not isinstance(pre, dict):
        raise SizingError("sizing has no predriver")
    for stage in stages:
        _value(sizing, "predriver", stage, "n_um")
        _value(sizing, "predriver", stage, "p_um")
    return pre


def _outputs(sizing):
    return {
        "pfinger": _value(sizing, "pfet_segment", "finger_um"),
        "pcount": int(_value(sizing, "pfet_segment", "fingers")),
        "nfinger": _value(sizing, "nfet_segment", "finger_um"),
        "ncount": int(_value(sizing, "nfet_segment", "fingers")),
    }


def _logic(writer, pre, nand_hold, nor_hold):
    # input stage
    writer.inverter("in1", "IN", "inb", pre["in1"])
    writer.inverter("in2", "inb", "ina", pre["in2"])

    # break-before-make gates
    writer.mos("nandpa", "p", "x", "ina", "VDD", "VDD", pre["nand"]["p_um"])
    writer.mos("nandpb", "p", "x", nand_hold, "VDD", "VDD", pre["nand"]["p_um"])
    writer.mos("nandna", "n", "x", "ina", "nandm", "VSS", pre["nand"]["n_um"])
    writer.mos("nandnb", "n", "nandm", nand_hold, "VSS", "VSS", pre["nand"]["n_um"])
    writer.mos("norpa", "p", "norm", "ina", "VDD", "VDD", pre["nor"]["p_um"])
    writer.mos("norpb", "p", "y", nor_hold, "norm", "VDD", pre["nor"]["p_um"])
    writer.mos("norna", "n", "y", "ina", "VSS", "VSS", pre["nor"]["n_um"])
    writer.mos("nornb", "n", "y", nor_hold, "VSS", "VSS", pre["nor"]["n_um"])


def _head(cell, text, ports="IN PAD VDD VSS"):
    return [
        f"* {cell}.spice  generated by {GENERATOR} from the sizing, do not edit",
        f"* {text}",
        "",
        f".subckt {cell} {ports}",
    ]


def mim_nominal_ff(kit_name, width_um, length_um):
    """Typical capacitance of a MIM device, fF, from the kit's area density and edge growth."""
    rule = MIM[kit_name]
    return rule["f_per_um2"] * (width_um + rule["grow_um"]) * (length_um + rule["grow_um"]) * 1e15


def cf_drawn(kit_name):
    """Drawn ladder Cf values of a kit, nominal fF to the MIM side in um, zero first."""
    drawn = {0.0: None}
    for side in CF_SIDES_UM.get(kit_name, ()):
        drawn[round(mim_nominal_ff(kit_name, side, side), 1)] = side
    return drawn


def cf_side(sizing, kind):
    """MIM side of a ladder's Cf in um, or None for none; a Cf that is not drawn is refused."""
    kit_name = sizing.get("kit", "")
    value = lookup(sizing, f"{kind}_ladder", "cf_fF")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
        raise SizingError(f"sizing {kind}_ladder.cf_fF must be zero or a drawn value, not {value!r}")
    drawn = cf_drawn(kit_name)
    if value not in drawn:
        values = ", ".join(f"{choice:g}" for choice in drawn)
        raise SizingError(f"sizing {kind}_ladder.cf_fF {value:g} fF cannot be drawn: kit {kit_name} draws "
                          f"{values} fF")
    return drawn[value]


def _count(sizing, key, least, most):
    value = _value(sizing, key)
    if not float(value).is_integer() or not least <= value <= most:
        raise SizingError(f"sizing {key} must be a whole number from {least} to {most}, not {value!r}")
    return int(value)


# ==========================================================================
# slewpad
# ==========================================================================

def slewpad_lines(sizing, straight=False):
    kit = find_kit(sizing.get("kit", ""))
    length = _value(sizing, "length_um")
    segments = int(_value(sizing, "segments"))
    pre = _predriver(sizing, ("in1", "in2", "nand", "nor", "pen", "pdrv", "yb", "ndrv"))
    writer = Writer(kit, length, straight)

    _logic(writer, pre, "yb", "pen")

    # last predriver stages
    writer.inverter("pen", "x", "pen", pre["pen"])
    writer.inverter("pdrv", "pen", "pdrv", pre["pdrv"])
    writer.inverter("yb", "y", "yb", pre["yb"])
    writer.inverter("ndrv", "yb", "ndrv", pre["ndrv"])

    outputs = _outputs(sizing)
    prg = _value(sizing, "p_ladder", "resistor_um")
    nrg = _value(sizing, "n_ladder", "resistor_um")
    pull_up = _value(sizing, "pull_up_um")
    pull_down = _value(sizing, "pull_down_um")

    pcf = cf_side(sizing, "p")
    ncf = cf_side(sizing, "n")

    # gate ladders with common turn-off, and Cf from each gate to its source rail
    for index in range(1, segments + 1):
        before = "pdrv" if index == 1 else f"pg{index - 1}"
        writer.resistor(f"rp{index}", before, f"pg{index}", prg)
        writer.mos(f"mpu{index}", "p", f"pg{index}", "pen", "VDD", "VDD", pull_up)
        if pcf:
            writer.mim(f"cfp{index}", f"pg{index}", "VDD", pcf)
    for index in range(1, segments + 1):
        before = "ndrv" if index == 1 else f"ng{index - 1}"
        writer.resistor(f"rn{index}", before, f"ng{index}", nrg)
        writer.mos(f"mpd{index}", "n", f"ng{index}", "yb", "VSS", "VSS", pull_down)
        if ncf:
            writer.mim(f"cfn{index}", f"ng{index}", "VSS", ncf)

    # output segments
    for index in range(1, segments + 1):
        writer.mos(f"mp{index}", "p", "PAD", f"pg{index}", "VDD", "VDD",
                   outputs["pfinger"], outputs["pcount"])
        writer.mos(f"mn{index}", "n", "PAD", f"ng{index}", "VSS", "VSS",
                   outputs["nfinger"], outputs["ncount"])

    head = _head("slewpad", f"kit {kit.name}, {segments} segments")
    return head + writer.lines + [".ends", ""]


# ==========================================================================
# refpad
# ==========================================================================

def chain_count(output_um, logic_um):
    count = 0
    stage = output_um
    while stage > logic_um:
        stage /= STAGE_RATIO
        count += 1
    return count


def _snap(width_um, least_um):
    nanometres = round(width_um * 1000)
    snapped = (nanometres + GRID_NM // 2) // GRID_NM * GRID_NM / 1000
    return max(snapped, least_um)


def chain_stages(output_um, count, least_um):
    stages = []
    for power in range(count, 0, -1):
        gate = output_um / STAGE_RATIO ** power
        stages.append({
            "p_um": _snap(gate * P_SHARE, least_um),
            "n_um": _snap(gate * (1 - P_SHARE), least_um),
        })
    return stages


def refpad_chains(sizing, least_um):
    segments = int(_value(sizing, "segments"))
    pre = _predriver(sizing, ("in1", "in2", "nand", "nor"))
    outputs = _outputs(sizing)
    pwidth = outputs["pfinger"] * outputs["pcount"] * segments
    nwidth = outputs["nfinger"] * outputs["ncount"] * segments

    # logic gate size is its p plus n width seen from one input
    nand = pre["nand"]["p_um"] + pre["nand"]["n_um"]
    nor = pre["nor"]["p_um"] + pre["nor"]["n_um"]

    # The shorter chain is padded at its start with quarter stages, which fall to the least
    # width, so both output gates switch after the same, even number of stages.
    longest = max(chain_count(pwidth, nand), chain_count(nwidth, nor))
    count = longest + longest % 2
    return {
        "p": chain_stages(pwidth, count, least_um),
        "n": chain_stages(nwidth, count, least_um),
        "p_um": pwidth,
        "n_um": nwidth,
    }


def _chain(writer, side, start, stages):
    node = start
    for index, size in enumerate(stages, start=1):
        out = f"{side}gate" if index == len(stages) else f"{side}chain{index}"
        writer.inverter(f"{side}chain{index}", node, out, size)
        node = out
    return node


def refpad_lines(sizing):
    kit = find_kit(sizing.get("kit", ""))
    length = _value(sizing, "length_um")
    segments = int(_value(sizing, "segments"))
    pre = _predriver(sizing, ("in1", "in2", "nand", "nor"))
    chains = refpad_chains(sizing, kit.least_width_um)
    outputs = _outputs(sizing)
    writer = Writer(kit, length)

    # The NAND waits for the nfet gate and the NOR for the pfet gate, so neither output
    # device turns on before the other is off, whatever the chain lengths.
    _logic(writer, pre, "nfeed", "pfeed")

    # tapered chains
    pgate = _chain(writer, "p", "x", chains["p"])
    ngate = _chain(writer, "n", "y", chains["n"])
    writer.inverter("pfeed", pgate, "pfeed", FEEDBACK)
    writer.inverter("nfeed", ngate, "nfeed", FEEDBACK)

    # output devices
    writer.mos("mp", "p", "PAD", pgate, "VDD", "VDD",
               outputs["pfinger"], outputs["pcount"] * segments)
    writer.mos("mn", "n", "PAD", ngate, "VSS", "VSS",
               outputs["nfinger"], outputs["ncount"] * segments)

    text = (f"kit {kit.name}, reference driver, Wp {_um(chains['p_um'])} um, "
            f"Wn {_um(chains['n_um'])} um, {len(chains['p'])} stages a chain")
    return _head("refpad", text) + writer.lines + [".ends", ""]


# ==========================================================================
# decapunit
# ==========================================================================

def decap_parts(sizing, kit):
    unit = sizing.get("decapunit")
    if not isinstance(unit, dict):
        raise SizingError("sizing has no decapunit")
    unknown = sorted(set(unit) - set(MOS_KEYS) - set(MIM_KEYS))
    if unknown:
        raise SizingError(f"sizing decapunit has unknown keys {', '.join(unknown)}")

    parts = {}
    if any(key in unit for key in MOS_KEYS):
        parts["mos"] = {key: _value(sizing, "decapunit", key) for key in MOS_KEYS}
        fingers = parts["mos"]["mos_fingers"]
        if not float(fingers).is_integer():
            raise SizingError(f"sizing decapunit.mos_fingers must be a whole number, not {fingers!r}")
        if parts["mos"]["mos_w_um"] < kit.least_width_um:
            raise SizingError(f"sizing decapunit.mos_w_um is below the least width of {kit.least_width_um} um")
    if any(key in unit for key in MIM_KEYS):
        if kit.name not in MIM:
            raise SizingError(f"no MIM capacitor known for kit {kit.name}")
        rule = MIM[kit.name]
        parts["mim"] = {key: _value(sizing, "decapunit", key) for key in MIM_KEYS}
        for key, side in parts["mim"].items():
            if not rule["least_um"] <= side <= rule["most_um"]:
                raise SizingError(f"sizing decapunit.{key} must be from {rule['least_um']:g} "
                                  f"to {rule['most_um']:g} um, not {side!r}")
    if not parts:
        raise SizingError("sizing decapunit has neither a MOS nor a MIM part")
    return parts


def tile_side(sizing):
    """Side of clkout's decap tile in um, one of the kit's list."""
    kit_name = sizing.get("kit", "")
    side = lookup(sizing, "decaptile", "side_um")
    sides = TILE_SIDES_UM.get(kit_name, ())
    if isinstance(side, bool) or not isinstance(side, (int, float)) or side not in sides:
        listed = ", ".join(f"{choice:g}" for choice in sides) or "none"
        raise SizingError(f"sizing decaptile.side_um must be one of {listed} um for kit {kit_name}, not {side!r}")
    return float(side)


def tile_sizing(sizing):
    """The sizing with the decap tile in the place of decapunit, for the unit's generators."""
    side = tile_side(sizing)
    return dict(sizing, decapunit={"mim_w_um": side, "mim_l_um": side})


def decaptile_lines(sizing):
    kit = find_kit(sizing.get("kit", ""))
    side = tile_side(sizing)
    device = MIM[kit.name]["device"]
    text = f"kit {kit.name}, decap tile of clkout, {device} of {_um(side)} um"
    return (_head("decaptile", text, "VDD VSS") + [f"Xmim VDD VSS {mim_card(kit, side, side)}"]
            + [".ends", ""])


def decapunit_lines(sizing):
    kit = find_kit(sizing.get("kit", ""))
    parts = decap_parts(sizing, kit)
    writer = Writer(kit, None)
    described = []

    # The nfet's gate sits on VDD over a channel inverted from its source and drain on VSS.
    if "mos" in parts:
        mos = parts["mos"]
        writer.mos("mos", "n", "VSS", "VDD", "VSS", "VSS", mos["mos_w_um"], int(mos["mos_fingers"]),
                   length=mos["mos_l_um"])
        described.append(f"{kit.nfet} in inversion")

    # top plate first
    if "mim" in parts:
        device = MIM[kit.name]["device"]
        mim = parts["mim"]
        writer.lines.append(f"Xmim VDD VSS {mim_card(kit, mim['mim_w_um'], mim['mim_l_um'])}")
        described.append(device)

    text = f"kit {kit.name}, decoupling unit, " + " under ".join(described)
    return _head("decapunit", text, "VDD VSS") + writer.lines + [".ends", ""]


# ==========================================================================
# clkout
# ==========================================================================

def decap_tiles(sizing):
    return _count(sizing, "decap_tiles", UNITS_LEAST, UNITS_MOST)


def clkout_lines(sizing):
    kit = find_kit(sizing.get("kit", ""))
    units = decap_tiles(sizing)
    tile_side(sizing)

    # Repeated instances, because ngspice can drop m= on a subcircuit.
    lines = ["Xslewpad IN PAD VDD VSS slewpad"]
    lines += [f"Xdecap{index} VDD VSS decaptile" for index in range(1, units + 1)]

    text = f"kit {kit.name}, slewpad and {units} decaptile cells, each defined in its own file"
    return _head("clkout", text) + lines + [".ends", ""]


# ==========================================================================
# Files
# ==========================================================================

def cell_lines(sizing, cell, straight=False):
    """Lines of one cell; straight writes each bent resistor as one body, as the optimiser's decks do."""
    if cell == "slewpad":
        return slewpad_lines(sizing, straight)
    if cell == "refpad":
        return refpad_lines(sizing)
    if cell == "decapunit":
        return decapunit_lines(sizing)
    if cell == "decaptile":
        return decaptile_lines(sizing)
    if cell == "clkout":
        return clkout_lines(sizing)
    raise SizingError(f"unknown cell '{cell}': the netlister writes {', '.join(CELLS)}")


def write(sizing, cell, folder):
    lines = cell_lines(sizing, cell)
    if not os.path.isdir(folder):
        reason = "is not a folder" if os.path.exists(folder) else "does not exist"
        raise OutputError(f"output folder {folder} {reason}")
    path = os.path.join(folder, f"{cell}.spice")
    try:
        with open(path, "w") as handle:
            handle.write("\n".join(lines))
    except OSError as error:
        raise OutputError(f"cannot write {path}: {error.strerror or error}")
    return path
