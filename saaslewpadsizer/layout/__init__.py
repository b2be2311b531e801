# ==========================================================================
# __init__.py  layout generators of the cells
# ==========================================================================

from ..netlist import SizingError
from . import export, slewpad

CELLS = {"slewpad": slewpad.design}


def build(sizing: dict, cell: str, gds_path: str):
    """Draw one cell from a sizing and write it to gds_path; returns its size in um."""

    # an unknown cell is reported as a sizing error, so the command line prints it plainly
    if cell not in CELLS:
        known = ", ".join(sorted(CELLS))
        raise SizingError(f"no layout generator for cell '{cell}': this tool draws {known}")
    drawn = CELLS[cell](sizing)
    box = export.write(drawn, gds_path, cell)
    return box.width(), box.height()
