# ==========================================================================
# __init__.py  layout generators of the cells
# ==========================================================================

from ..kits import KITS
from ..netlist import SizingError
from . import clkout, decapunit, export, refpad, slewpad

CELLS = {"slewpad": slewpad.design, "refpad": refpad.design, "decapunit": decapunit.design,
         "decaptile": decapunit.tile_design, "clkout": clkout.design}
OUTLINES = {"decapunit": decapunit.outline, "decaptile": decapunit.tile_outline, "clkout": clkout.outline}

# kits whose cells the generators draw; the others are sized on the PCells' footprints
DRAWN_KITS = ("sky130",)


def _drawn(sizing, cell):
    if cell not in CELLS:
        known = ", ".join(sorted(CELLS))
        raise SizingError(f"no layout generator for cell '{cell}': this tool draws {known}")
    # a sizing that is no table, or names no known kit, goes to the generators, which refuse it
    if not isinstance(sizing, dict) or sizing.get("kit") not in KITS:
        return True
    return sizing["kit"] in DRAWN_KITS


def build(sizing: dict, cell: str, gds_path: str):
    """Draw one cell from a sizing and write it to gds_path; returns its size in um."""

    # an unknown cell is reported as a sizing error, so the command line prints it plainly
    if not _drawn(sizing, cell):
        raise SizingError(f"no layout generator for kit {sizing.get('kit')!r} yet: this tool draws "
                          f"{', '.join(DRAWN_KITS)}")
    drawn = CELLS[cell](sizing)
    box = export.write(drawn, gds_path, cell)
    return box.width(), box.height()


def area_um2(sizing: dict, cell: str):
    """Bounding-box area of one cell in um2, drawn but not written, or from the kit's
    PCell footprints where no generator draws the kit yet."""
    if not _drawn(sizing, cell):
        from . import footprint
        return footprint.area_um2(sizing, cell)

    # the composed cells know their outline before any shape is drawn
    if cell in OUTLINES:
        box = OUTLINES[cell](sizing)
    else:
        box = clkout.extent(CELLS[cell](sizing))
    return box.width() * box.height() / 1e6
