# ==========================================================================
# clkout.py  slewpad with its decap array beside it
# ==========================================================================
#
# The decapunit array sits right of slewpad, on the unit grid, with columns
# filled bottom to top. slewpad's met4 VDD bus runs on into the array's met4
# plate. Its met4 VSS bus ends on a met3 strip along the array's left edge,
# which joins the array's met3 plate.

import math
from dataclasses import dataclass

import klayout.db as kdb
import laygo2
import numpy as np

from ..netlist import SizingError, decap_tiles, tile_sizing
from . import decapunit, export, slewpad
from .decapunit import UNIT_GRID, Sheet

GAP        = 1000    # slewpad's outline to the met3 strip
STRIP      = 2400    # met3 strip width
BUS_END    = 600     # VSS met4 end to the array's met4 plate


def extent(design):
    """Bounding box, in nm, of every shape that export.write draws."""
    found = kdb.Box()
    for element in design.elements.values():
        if isinstance(element, (laygo2.object.Rect, laygo2.object.Pin)):
            found += export._box(element)
        elif isinstance(element, laygo2.object.VirtualInstance):
            for shape in element.native_elements.values():
                if isinstance(shape, laygo2.object.Rect):
                    found += export._box(shape, np.asarray(element.xy), element.transform)
    return found


def _bus(design, net):
    """The met4 rectangle under slewpad's label of net."""
    labels = [pin for pin in design.pins.values() if pin.netname == net and pin.layer[0] == "met4"]
    if not labels:
        raise SizingError(f"slewpad has no met4 label {net}")
    center = export._box(labels[0]).center()
    buses = [export._box(rect) for rect in design.rects.values()
             if list(rect.layer) == ["met4", "drawing"] and export._box(rect).contains(center)]
    if not buses:
        raise SizingError(f"slewpad's {net} label lies on no met4 bus")
    return max(buses, key=lambda box: box.area())


def _round_up(value):
    return math.ceil(value / UNIT_GRID) * UNIT_GRID


@dataclass
class Floor:
    driver:  object            # slewpad's laygo2 design
    unit:    object            # decapunit.Unit
    count:   int
    vdd:     kdb.Box           # slewpad's met4 buses
    vss:     kdb.Box
    bounds:  kdb.Box           # slewpad's extent
    left:    int = 0           # array origin
    bottom:  int = 0
    rows:    int = 1
    outline: kdb.Box = None    # the whole cell

    @property
    def array(self):
        columns = math.ceil(self.count / self.rows)
        return kdb.Box(self.left, self.bottom, self.left + columns * self.unit.width,
                       self.bottom + self.rows * self.unit.height)

    @property
    def strip(self):
        array = self.array
        return kdb.Box(self.left - STRIP, min(self.vss.bottom, array.bottom), self.left,
                       max(self.vss.top, array.top))

    def arrange(self, rows):
        """Array of `rows` rows, raised where needed to meet the VDD bus; returns the whole box."""
        self.rows = rows
        self.bottom = math.floor(self.bounds.bottom / UNIT_GRID) * UNIT_GRID
        height = rows * self.unit.height
        if self.bottom + height < self.vdd.top:
            self.bottom = _round_up(self.vdd.top - height)
        return self.bounds + self.array + self.strip


def floorplan(sizing):
    """slewpad and the array rows of least total area."""
    unit, count = decapunit.plan(tile_sizing(sizing)), decap_tiles(sizing)
    drawn = slewpad.design(sizing)
    floor = Floor(drawn, unit, count, _bus(drawn, "VDD"), _bus(drawn, "VSS"), extent(drawn))
    floor.left = _round_up(floor.bounds.right + GAP + STRIP)
    areas = [floor.arrange(rows).area() for rows in range(1, floor.count + 1)]
    floor.outline = floor.arrange(1 + areas.index(min(areas)))
    return floor


def outline(sizing):
    return floorplan(sizing).outline


def design(sizing):
    floor = floorplan(sizing)
    drawn, unit, left, bottom = floor.driver, floor.unit, floor.left, floor.bottom

    # units, column by column
    for index in range(floor.count):
        column, row = divmod(index, floor.rows)
        sheet = Sheet(drawn, f"U{index + 1}_")
        decapunit.draw(sheet, unit, left + column * unit.width, bottom + row * unit.height, ports=False)

    # supply joins
    sheet = Sheet(drawn, "J")
    vdd, vss, strip = floor.vdd, floor.vss, floor.strip
    sheet.box("met3", strip.left, strip.bottom, strip.right, strip.top)
    sheet.box("met4", vss.right, vss.bottom, left - BUS_END, vss.top)
    sheet.vias("via3", left - STRIP, vss.bottom, left - BUS_END, vss.top)
    sheet.box("met4", vdd.right, vdd.bottom, left, vdd.top)

    whole = floor.outline
    sheet.box("boundary", whole.left, whole.bottom, whole.right, whole.top)
    return drawn
