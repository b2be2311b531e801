# ==========================================================================
# export.py  laygo2 design to GDS through klayout.db
# ==========================================================================

import os

import klayout.db as kdb
import laygo2
import numpy as np
from laygo2.util.transform import Mt

from ..netlist import OutputError
from .sky130 import LAYERS

LABEL_SIZE = 0.2   # um


def _box(element, origin=np.zeros(2, dtype=int), transform="R0"):
    """Corners of a Rect or Pin after its own extensions and its master's move."""
    corners = np.sort(np.asarray(element.xy), axis=0)
    if isinstance(element, laygo2.object.Rect):
        grow = np.array([[-element.hextension, -element.vextension],
                         [element.hextension, element.vextension]])
        corners = corners + grow
    corners = origin + corners @ Mt(transform).T
    corners = np.sort(corners, axis=0)
    return kdb.Box(int(corners[0][0]), int(corners[0][1]), int(corners[1][0]), int(corners[1][1]))


def _layer(layout, name, purpose):
    number, datatype = LAYERS[(name, purpose)]
    return layout.layer(number, datatype)


def write(design, path, cell_name):
    """Write one flat top cell; returns its bounding box in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)

    for element in design.elements.values():

        # wires and shapes
        if isinstance(element, laygo2.object.Rect):
            top.shapes(_layer(layout, *element.layer)).insert(_box(element))

        # port shapes with their text
        elif isinstance(element, laygo2.object.Pin):
            name, _ = element.layer
            box = _box(element)
            top.shapes(_layer(layout, name, "pin")).insert(box)
            text = kdb.Text(element.netname, box.center().x, box.center().y)
            text.size = int(LABEL_SIZE / layout.dbu)
            top.shapes(_layer(layout, name, "label")).insert(text)

        # own templates, flattened
        elif isinstance(element, laygo2.object.VirtualInstance):
            for shape in element.native_elements.values():
                if isinstance(shape, laygo2.object.Rect):
                    box = _box(shape, np.asarray(element.xy), element.transform)
                    top.shapes(_layer(layout, *shape.layer)).insert(box)

    # one polygon set per layer
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 5:
            continue
        region = kdb.Region(top.shapes(index)).merged()
        top.shapes(index).clear()
        top.shapes(index).insert(region)

    try:
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        layout.write(path)
    except (OSError, RuntimeError) as error:
        raise OutputError(f"cannot write {path}: {error}") from None
    return top.dbbox()
