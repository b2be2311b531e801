# ==========================================================================
# netlist.py  SPICE netlists of the cells from a sizing
# ==========================================================================

import json

from .kits import kit as find_kit

GENERATOR = "saaslewpadsizer netlist"


class SizingError(ValueError):
    pass


def load_sizing(path):
    try:
        with open(path) as handle:
            sizing = json.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file")
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON ({error})")
    return sizing


def _value(sizing, *keys):
    node = sizing
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise SizingError("sizing has no " + ".".join(keys))
        node = node[key]
    if isinstance(node, bool) or not isinstance(node, (int, float)) or node <= 0:
        raise SizingError(f"sizing {'.'.join(keys)} must be a positive number, not {node!r}")
    return node


def _um(value):
    return f"{value:g}"


class Writer:
    def __init__(self, kit, length):
        self.kit = kit
        self.length = length
        self.lines = []

    def mos(self, name, kind, drain, gate, source, body, width, fingers=1):
        model = self.kit.nfet if kind == "n" else self.kit.pfet
        multiplier = f" m={fingers}" if fingers > 1 else ""
        self.lines.append(
            f"X{name} {drain} {gate} {source} {body} {model} "
            f"w={_um(width)} l={_um(self.length)}{multiplier}")

    def inverter(self, name, source, out, size):
        self.mos(name + "p", "p", out, source, "VDD", "VDD", size["p_um"])
        self.mos(name + "n", "n", out, source, "VSS", "VSS", size["n_um"])

    def resistor(self, name, first, second, length):
        self.lines.append(
            f"X{name} {first} {second} VSS {self.kit.resistor} l={_um(length)}")


def slewpad_lines(sizing, reference=False):
    kit = find_kit(sizing.get("kit", ""))
    length = _value(sizing, "length_um")
    segments = int(_value(sizing, "segments"))
    pre = sizing.get("predriver")
    if not isinstance(pre, dict):
        raise SizingError("sizing has no predriver")
    for stage in ("in1", "in2", "nand", "nor", "pen", "pdrv", "yb", "ndrv"):
        _value(sizing, "predriver", stage, "n_um")
        _value(sizing, "predriver", stage, "p_um")
    writer = Writer(kit, length)
    cell = "refpad" if reference else "slewpad"

    # input stage
    writer.inverter("in1", "IN", "inb", pre["in1"])
    writer.inverter("in2", "inb", "ina", pre["in2"])

    # break-before-make gates
    writer.mos("nandpa", "p", "x", "ina", "VDD", "VDD", pre["nand"]["p_um"])
    writer.mos("nandpb", "p", "x", "yb", "VDD", "VDD", pre["nand"]["p_um"])
    writer.mos("nandna", "n", "x", "ina", "nandm", "VSS", pre["nand"]["n_um"])
    writer.mos("nandnb", "n", "nandm", "yb", "VSS", "VSS", pre["nand"]["n_um"])
    writer.mos("norpa", "p", "norm", "ina", "VDD", "VDD", pre["nor"]["p_um"])
    writer.mos("norpb", "p", "y", "pen", "norm", "VDD", pre["nor"]["p_um"])
    writer.mos("norna", "n", "y", "ina", "VSS", "VSS", pre["nor"]["n_um"])
    writer.mos("nornb", "n", "y", "pen", "VSS", "VSS", pre["nor"]["n_um"])

    # last predriver stages
    widen = segments if reference else 1
    writer.inverter("pen", "x", "pen", pre["pen"])
    writer.inverter("pdrv", "pen", "pdrv",
                    {k: v * widen for k, v in pre["pdrv"].items()})
    writer.inverter("yb", "y", "yb", pre["yb"])
    writer.inverter("ndrv", "yb", "ndrv",
                    {k: v * widen for k, v in pre["ndrv"].items()})

    pfinger = _value(sizing, "pfet_segment", "finger_um")
    pcount = int(_value(sizing, "pfet_segment", "fingers"))
    nfinger = _value(sizing, "nfet_segment", "finger_um")
    ncount = int(_value(sizing, "nfet_segment", "fingers"))

    if reference:
        writer.mos("mp", "p", "PAD", "pdrv", "VDD", "VDD", pfinger, pcount * segments)
        writer.mos("mn", "n", "PAD", "ndrv", "VSS", "VSS", nfinger, ncount * segments)
    else:
        prg = _value(sizing, "p_ladder", "resistor_um")
        nrg = _value(sizing, "n_ladder", "resistor_um")
        pull_up = _value(sizing, "pull_up_um")
        pull_down = _value(sizing, "pull_down_um")

        # gate ladders with common turn-off
        for index in range(1, segments + 1):
            before = "pdrv" if index == 1 else f"pg{index - 1}"
            writer.resistor(f"rp{index}", before, f"pg{index}", prg)
            writer.mos(f"mpu{index}", "p", f"pg{index}", "pen", "VDD", "VDD", pull_up)
        for index in range(1, segments + 1):
            before = "ndrv" if index == 1 else f"ng{index - 1}"
            writer.resistor(f"rn{index}", before, f"ng{index}", nrg)
            writer.mos(f"mpd{index}", "n", f"ng{index}", "yb", "VSS", "VSS", pull_down)

        # output segments
        for index in range(1, segments + 1):
            writer.mos(f"mp{index}", "p", "PAD", f"pg{index}", "VDD", "VDD", pfinger, pcount)
            writer.mos(f"mn{index}", "n", "PAD", f"ng{index}", "VSS", "VSS", nfinger, ncount)

    head = [
        f"* {cell}.spice  generated by {GENERATOR} from the sizing, do not edit",
        f"* kit {kit.name}, {segments} segments" + (", reference driver" if reference else ""),
        "",
        f".subckt {cell} IN PAD VDD VSS",
    ]
    return head + writer.lines + [".ends", ""]


def write(sizing_path, cell, out_path):
    sizing = load_sizing(sizing_path)
    lines = slewpad_lines(sizing, reference=(cell == "refpad"))
    with open(out_path, "w") as handle:
        handle.write("\n".join(lines))
