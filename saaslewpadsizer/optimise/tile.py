# ==========================================================================
# tile.py  decap tile side of the chosen point
# ==========================================================================

import math

from .. import netlist
from .candidate import Candidate, _rounded
from .rows import _finite, shortfall
from .settings import BENCHES, FAULT_RUNS, UNITS_MOST


class TileChoice:
    """Steps of the search that size and choose the decap tile side."""

    # ----------------------------------------------------------------------
    # Tile side of the chosen point
    # ----------------------------------------------------------------------

    def tile_share(self, side):
        """Tile capacitance over the search tile's, from the MIM area with its edge growth."""
        grow = netlist.MIM[self.spec.kit]["grow_um"]
        return ((side + grow) / (self.search_tile + grow)) ** 2

    def area_sizing(self, candidate):
        """The candidate's sizing with its decap as the array of the smallest side that holds
        the same capacitance in at most UNITS_MOST tiles. The search's area is taken on it,
        so that a part of slewpad that the tall search tile would hide, a Cf row for one,
        still costs area, as it will once the tile side is chosen."""
        sizing = candidate.sizing(self.template)
        for side in sorted(self.tile_sides):
            count = math.ceil(candidate.units / self.tile_share(side) - 1e-9)
            if count <= UNITS_MOST:
                sizing["decaptile"] = {"side_um": side}
                sizing["decap_tiles"] = count
                break
        return sizing

    def tile_counts(self, chosen):
        """Counts of each side to estimate: one tile, and the count of the chosen point's
        capacitance."""
        counts = {}
        for side in self.tile_sides:
            same = min(self.units_most_of(side), math.ceil(chosen.units / self.tile_share(side) - 1e-9))
            counts[side] = sorted({1, max(1, same)})
        return counts

    def units_most_of(self, side):
        """Most tiles of a side under the resonance bound, and at most UNITS_MOST."""
        if "ceiling_pf" not in self.decap:
            return UNITS_MOST
        largest = max(self.tile_pf.values()) * self.tile_share(side)
        return min(UNITS_MOST, max(1, math.floor(self.decap["ceiling_pf"] / largest)))

    def tile_least(self, side, counts, estimated):
        """Least count of a side whose estimated droop meets the droop rows at every corner and
        whose capacitance keeps the model resonance in the band, or None."""
        rows = [row for row in self.rows if row.bench == "droop"]
        for count in counts:
            values = estimated[(side, count)]
            if all(shortfall(row, values.get(corner)) == 0 for row in rows for corner in self.corners) \
                    and self.resonance_excess(None, count * max(self.tile_pf.values()) * 1e-12
                                              * self.tile_share(side)) == 0:
                return count
        return None

    def choose_tile(self, chosen):
        """The chosen point with the tile side of least clkout area: for each side its least
        count by the droop estimate at every corner, then one ff droop run a side."""
        for corner in self.corners:
            if corner not in self.tile_pf:
                self.tile_pf[corner] = self.tools.unit_pf(self.template, corner)
        counts = self.tile_counts(chosen)
        pairs = [(side, count) for side in self.tile_sides for count in counts[side]]
        currents = self.tools.currents(chosen.sizing(self.template), self.corners)
        capacitances = {corner: [count * self.tile_pf[corner] * 1e-12 * self.tile_share(side)
                                 for side, count in pairs] for corner in self.corners}
        found = self.tools.estimates(currents, capacitances)
        estimated = {pair: {corner: found[corner][index] for corner in self.corners}
                     for index, pair in enumerate(pairs)}

        group = []
        for side in self.tile_sides:
            count = self.tile_least(side, counts[side], estimated)
            if count is None:
                continue
            option = Candidate(*chosen.key()[:5], count, chosen.p_cf_ff, chosen.n_cf_ff, side)
            option.area_um2 = self.tools.area(option.sizing(self.template))
            group.append(option)
        rows = [row for row in self.rows if row.bench == "droop"]
        corner = self.binding[rows[0].name] if rows else "ff"
        self.simulate([("droop", corner, group, "tile sides")], plain=True,
                      keep=FAULT_RUNS + self.bank_runs() + len(self.corners) * len(BENCHES))
        holding = [option for option in group if all(shortfall(row, option.value(corner, row)) == 0 for row in rows)]

        self.tile = {"search_side_um": self.search_tile, "estimated_pct": {
            f"{side:g} um x {count}": {corner: _rounded(value, 4) for corner, value in values.items()
                                       if _finite(value)} for (side, count), values in estimated.items()},
            "ff_droop_pct": {f"{option.tile_um:g} um x {option.units}": _rounded(option.value(corner, rows[0]), 4)
                             for option in group} if rows else {},
            "area_um2": {f"{option.tile_um:g} um x {option.units}": _rounded(option.area_um2, 2) for option in group}}
        if not holding:
            self.tile["reason"] = "no side's estimate and ff run held the droop rows, so the search tile stays"
            kept = Candidate(*chosen.key()[:8], self.search_tile)
            kept.runs = chosen.runs
            kept.area_um2 = self.tools.area(kept.sizing(self.template))
            return kept
        best = min(holding, key=lambda option: (option.area_um2, -option.tile_um))
        self.tile["side_um"], self.tile["tiles"] = best.tile_um, best.units
        self.tile["reason"] = (f"{best.units} tile{'s' if best.units > 1 else ''} of {best.tile_um:g} um, the least "
                               f"clkout area among the sides whose estimate holds the droop rows at every corner and "
                               f"whose ff droop run holds them")
        self.log(f"decap tile: {self.tile['reason']}, {best.area_um2:.0f} um2")
        return best
