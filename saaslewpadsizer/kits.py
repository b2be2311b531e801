# ==========================================================================
# kits.py  device names, model forms and sizing ranges of each kit
# ==========================================================================

import math
import os
from dataclasses import dataclass


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Range:
    low:      float
    high:     float
    unit:     str
    basis:    str
    whole:    bool = False
    drawn:    bool = False    # only the drawn values between low and high
    optional: bool = False    # checked where the sizing has the key
    product:  tuple = ()      # key paths whose product is the value


@dataclass(frozen=True)
class Kit:
    name: str
    pdk_folder: str
    nfet: str
    pfet: str
    resistor: str
    subcircuit_prefix: str
    resistor_width_um: float
    least_width_um: float
    model_folder: str
    model_files: dict
    ranges: dict
    units: str = ""               # suffix of a card's lengths, "" for the kit's own um scale
    finger_most_um: float = 0.0   # widest finger of one device card, 0 for no split


# ==========================================================================
# SKY130
# ==========================================================================

SKY130_PFET_MODEL = "sky130_fd_pr__pfet_g5v0d10v5.pm3.spice"
SKY130_NFET_MODEL = "sky130_fd_pr__nfet_g5v0d10v5.pm3.spice"

SKY130_BINS    = "sky130 model bins"
SKY130_STAGE   = ("one device from the least width to 200 um, inside the 0.42 to 1010 um of the loaded model "
                  "libs.tech/combined/continuous/models_fet.spice; the layout splits it into fingers of at most "
                  "the output's, and 200 um stages were the widest timed (77 s at worst, layout verb before commit f5c0e98)")
SKY130_LADDER  = "0.55 um body that the layout draws, up to the optimiser's longest ladder resistor"
SKY130_FINGERS = "fingers a segment, at most 160 to bound the layout's run time"
SKY130_TOTAL   = "finger_um x fingers x segments a side, the widest driver searched and drawn"
SKY130_CF      = "drawn values of netlist.cf_drawn, none or a square MIM of 4 to 16 um"

# sizing keys and their ranges
SKY130_RANGES = {
    "length_um":              Range(0.5,  20.0,   "um", f"{SKY130_BINS}, {SKY130_PFET_MODEL} and {SKY130_NFET_MODEL}, "
                                                        "the layout draws 0.5 um and longer"),
    "segments":               Range(2,    8,      "",   "a segmented driver, up to the optimiser's 8", whole=True),
    "pfet_segment.finger_um": Range(0.42, 20.0,   "um", f"{SKY130_BINS}, {SKY130_PFET_MODEL}"),
    "pfet_segment.fingers":   Range(1,    160,    "",   SKY130_FINGERS, whole=True),
    "nfet_segment.finger_um": Range(0.42, 20.0,   "um", f"{SKY130_BINS}, {SKY130_NFET_MODEL}"),
    "nfet_segment.fingers":   Range(1,    160,    "",   SKY130_FINGERS, whole=True),
    "pfet_total_um":          Range(0.84, 2400.0, "um", SKY130_TOTAL,
                                    product=("pfet_segment.finger_um", "pfet_segment.fingers", "segments")),
    "nfet_total_um":          Range(0.84, 2400.0, "um", SKY130_TOTAL,
                                    product=("nfet_segment.finger_um", "nfet_segment.fingers", "segments")),
    "p_ladder.resistor_um":   Range(0.55, 12.0,   "um", SKY130_LADDER),
    "p_ladder.width_um":      Range(0.35, 0.35,   "um", "the only res_high_po drawn, sky130_fd_pr__res_high_po_0p35"),
    "p_ladder.cf_fF":         Range(0.0,  521.6,  "fF", SKY130_CF, drawn=True),
    "n_ladder.resistor_um":   Range(0.55, 12.0,   "um", SKY130_LADDER),
    "n_ladder.width_um":      Range(0.35, 0.35,   "um", "the only res_high_po drawn, sky130_fd_pr__res_high_po_0p35"),
    "n_ladder.cf_fF":         Range(0.0,  521.6,  "fF", SKY130_CF, drawn=True),
    "pull_up_um":             Range(0.42, 200.0,  "um", SKY130_STAGE),
    "pull_down_um":           Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.in1.p_um":     Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.in1.n_um":     Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.in2.p_um":     Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.in2.n_um":     Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.nand.p_um":    Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.nand.n_um":    Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.nor.p_um":     Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.nor.n_um":     Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.pen.p_um":     Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.pen.n_um":     Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.pdrv.p_um":    Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.pdrv.n_um":    Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.yb.p_um":      Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.yb.n_um":      Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.ndrv.p_um":    Range(0.42, 200.0,  "um", SKY130_STAGE),
    "predriver.ndrv.n_um":    Range(0.42, 200.0,  "um", SKY130_STAGE),
    "decapunit.mos_w_um":     Range(0.42, 20.0,   "um", f"{SKY130_BINS}, {SKY130_NFET_MODEL}", optional=True),
    "decapunit.mos_l_um":     Range(0.5,  20.0,   "um", f"{SKY130_BINS}, {SKY130_NFET_MODEL}", optional=True),
    "decapunit.mos_fingers":  Range(1,    160,    "",   "fingers of one unit, held as a segment's", whole=True,
                                    optional=True),
    "decapunit.mim_w_um":     Range(2.0,  50.0,   "um", "MIM rule of sky130_fd_pr__cap_mim_m3_1", optional=True),
    "decapunit.mim_l_um":     Range(2.0,  50.0,   "um", "MIM rule of sky130_fd_pr__cap_mim_m3_1", optional=True),
    "decaptile.side_um":      Range(10.0, 34.0,   "um", "the kit's tile sides, netlist.TILE_SIDES_UM", drawn=True),
    "decap_tiles":            Range(1,    64,     "",   "at most 64 tiles", whole=True),
}


# ==========================================================================
# SG13G2
# ==========================================================================

SG13G2_MOS_MODEL = "sg13g2_moshv_parm.lib"

SG13G2_VALID   = f"valid range of {SG13G2_MOS_MODEL}, L 0.45 to 10 um (nmos) and 0.40 to 10 um (pmos), W 0.30 to 10 um a finger"
SG13G2_STAGE   = ("one device from the least finger width to 200 um, written as fingers of at most 10 um, "
                  "the SKY130 stage range")
SG13G2_LADDER  = "rppd at least 0.5 um long (PCell), up to the optimiser's longest ladder resistor, bent every 20 um"
SG13G2_FINGERS = "fingers a segment, at most 160 to bound the layout's run time"
SG13G2_TOTAL   = "finger_um x fingers x segments a side, the widest driver searched"
SG13G2_CF      = "drawn values of netlist.cf_drawn, none or a square cap_cmim of 4 to 16 um"
SG13G2_MIM     = "cap_cmim of 1.14 um side (PCell) up to 72 um, under the 8 pF that one device may have"

SG13G2_RANGES = {
    "length_um":              Range(0.45, 10.0,   "um", SG13G2_VALID),
    "segments":               Range(2,    8,      "",   "a segmented driver, up to the optimiser's 8", whole=True),
    "pfet_segment.finger_um": Range(0.30, 10.0,   "um", SG13G2_VALID),
    "pfet_segment.fingers":   Range(1,    160,    "",   SG13G2_FINGERS, whole=True),
    "nfet_segment.finger_um": Range(0.30, 10.0,   "um", SG13G2_VALID),
    "nfet_segment.fingers":   Range(1,    160,    "",   SG13G2_FINGERS, whole=True),
    "pfet_total_um":          Range(0.60, 2400.0, "um", SG13G2_TOTAL,
                                    product=("pfet_segment.finger_um", "pfet_segment.fingers", "segments")),
    "nfet_total_um":          Range(0.60, 2400.0, "um", SG13G2_TOTAL,
                                    product=("nfet_segment.finger_um", "nfet_segment.fingers", "segments")),
    "p_ladder.resistor_um":   Range(0.5,  120.0,  "um", SG13G2_LADDER),
    "p_ladder.width_um":      Range(0.5,  0.5,    "um", "rppd at the PCell's least width, the only width drawn"),
    "p_ladder.cf_fF":         Range(0.0,  386.6,  "fF", SG13G2_CF, drawn=True),
    "n_ladder.resistor_um":   Range(0.5,  120.0,  "um", SG13G2_LADDER),
    "n_ladder.width_um":      Range(0.5,  0.5,    "um", "rppd at the PCell's least width, the only width drawn"),
    "n_ladder.cf_fF":         Range(0.0,  386.6,  "fF", SG13G2_CF, drawn=True),
    "pull_up_um":             Range(0.30, 200.0,  "um", SG13G2_STAGE),
    "pull_down_um":           Range(0.30, 200.0,  "um", SG13G2_STAGE),
    **{f"predriver.{stage}.{side}_um": Range(0.30, 200.0, "um", SG13G2_STAGE)
       for stage in ("in1", "in2", "nand", "nor", "pen", "pdrv", "yb", "ndrv") for side in "pn"},
    "decapunit.mos_w_um":     Range(0.30, 10.0,   "um", SG13G2_VALID, optional=True),
    "decapunit.mos_l_um":     Range(0.45, 10.0,   "um", SG13G2_VALID, optional=True),
    "decapunit.mos_fingers":  Range(1,    160,    "",   "fingers of one unit, held as a segment's", whole=True,
                                    optional=True),
    "decapunit.mim_w_um":     Range(1.14, 72.0,   "um", SG13G2_MIM, optional=True),
    "decapunit.mim_l_um":     Range(1.14, 72.0,   "um", SG13G2_MIM, optional=True),
    "decaptile.side_um":      Range(10.0, 72.0,   "um", "the kit's tile sides, netlist.TILE_SIDES_UM", drawn=True),
    "decap_tiles":            Range(1,    64,     "",   "at most 64 tiles", whole=True),
}

KITS = {
    "sky130": Kit(
        name="sky130",
        pdk_folder="sky130A",
        nfet="sky130_fd_pr__nfet_g5v0d10v5",
        pfet="sky130_fd_pr__pfet_g5v0d10v5",
        resistor="sky130_fd_pr__res_high_po_0p35",
        subcircuit_prefix="X",
        resistor_width_um=0.35,
        least_width_um=0.42,
        model_folder="libs.ref/sky130_fd_pr/spice",
        model_files={"p": SKY130_PFET_MODEL, "n": SKY130_NFET_MODEL},
        ranges=SKY130_RANGES,
    ),
    "sg13g2": Kit(
        name="sg13g2",
        pdk_folder="ihp-sg13g2",
        nfet="sg13_hv_nmos",
        pfet="sg13_hv_pmos",
        resistor="rppd",
        subcircuit_prefix="X",
        resistor_width_um=0.5,
        least_width_um=0.30,
        model_folder="libs.tech/ngspice/models",
        model_files={"p": "sg13g2_moshv_mod.lib", "n": "sg13g2_moshv_mod.lib"},
        ranges=SG13G2_RANGES,
        units="u",
        finger_most_um=10.0,
    ),
}

SIDES = {"p": "pfet", "n": "nfet"}


def kit(name):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}': this tool knows {known}")
    found = KITS[name]
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not os.path.isdir(os.path.join(root, found.pdk_folder)):
        raise KitError(f"kit '{name}' is not installed under {root}")
    return found


# ==========================================================================
# Ranges
# ==========================================================================

def within(value, low, high):
    """Whether value lies in low to high, with slack for a product's rounding."""
    slack = 1e-9 * max(1.0, abs(low), abs(high))
    return low - slack <= value <= high + slack


def bounds(kit_name, key):
    """(low, high) of one sizing key of a kit."""
    found = kit(kit_name).ranges
    if key not in found:
        raise KitError(f"kit {kit_name} lists no range for sizing key {key}")
    return found[key].low, found[key].high


def widest_fingers(kit_name, side, finger_um, segments):
    """Most whole fingers a segment of side p or n that the sizing check accepts."""
    if side not in SIDES:
        raise KitError(f"side must be p or n, not {side!r}")
    ranges = kit(kit_name).ranges
    kind = SIDES[side]
    for key, value in ((f"{kind}_segment.finger_um", finger_um), ("segments", segments)):
        entry = ranges[key]
        if not within(value, entry.low, entry.high):
            raise KitError(f"{key} {value:g} is outside {entry.low:g} to {entry.high:g} for kit {kit_name}")

    count = ranges[f"{kind}_segment.fingers"]
    total = ranges[f"{kind}_total_um"]
    most = min(int(count.high), math.floor(total.high / (finger_um * segments)) + 1)
    while most > 0 and not within(finger_um * most * segments, total.low, total.high):
        most -= 1
    return most
