# ==========================================================================
# kits.py  device names and model forms of each kit
# ==========================================================================

import os
from dataclasses import dataclass


class KitError(ValueError):
    pass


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
    ),
}


def kit(name):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}': this tool knows {known}")
    found = KITS[name]
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not os.path.isdir(os.path.join(root, found.pdk_folder)):
        raise KitError(f"kit '{name}' is not installed under {root}")
    return found
