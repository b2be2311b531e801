# ==========================================================================
# candidate.py  one point of the search, and the choice
# ==========================================================================

import copy
import math
from dataclasses import dataclass, field

from .rows import _finite, shortfall
from .settings import DIDT_CORNER, FINGER_UM, TIE_SHARE
from .taper import tapered


@dataclass
class Candidate:
    segments: int
    p_fingers: int
    n_fingers: int
    p_ladder_um: float
    n_ladder_um: float
    units: int
    p_cf_ff: float = 0.0
    n_cf_ff: float = 0.0
    tile_um: float | None = None                   # side of the decap tile, the template's when None
    runs: dict = field(default_factory=dict)       # (corner, bench) -> figures or error text
    area_um2: float = math.inf
    screened: str = ""                             # why the model screen dropped it
    objective: float = math.nan

    def key(self):
        return (self.segments, self.p_fingers, self.n_fingers, self.p_ladder_um, self.n_ladder_um, self.units,
                self.p_cf_ff, self.n_cf_ff, self.tile_um)

    def sizing(self, template):
        sizing = copy.deepcopy(template)
        for key in ("search", "faults"):
            sizing.pop(key, None)
        sizing["segments"] = self.segments
        sizing["pfet_segment"] = {"finger_um": FINGER_UM, "fingers": self.p_fingers}
        sizing["nfet_segment"] = {"finger_um": FINGER_UM, "fingers": self.n_fingers}
        sizing["p_ladder"] = dict(template["p_ladder"], resistor_um=self.p_ladder_um, cf_fF=self.p_cf_ff)
        sizing["n_ladder"] = dict(template["n_ladder"], resistor_um=self.n_ladder_um, cf_fF=self.n_cf_ff)
        sizing["decap_tiles"] = self.units
        if self.tile_um is not None:
            sizing["decaptile"] = {"side_um": self.tile_um}
        return tapered(sizing)

    def value(self, corner, row):
        found = self.runs.get((corner, row.bench))
        return found.get(row.figure) if isinstance(found, dict) else None

    def excess(self, rows, corners):
        """Summed shortfall of the rows at the given corners; a row's run not made counts as failed."""
        return sum(shortfall(row, self.value(corner, row)) for corner in corners for row in rows)

    def peak_didt(self, corner=DIDT_CORNER):
        """Larger of slewpad's VDD and VSS peaks in A/ns, infinite when not simulated."""
        found = self.runs.get((corner, "didt"))
        if not isinstance(found, dict):
            return math.inf
        values = [found.get("slew_vdd_didt"), found.get("slew_vss_didt")]
        return max(values) if all(_finite(value) for value in values) else math.inf

    def record(self):
        return {"segments": self.segments, "pfet_fingers": self.p_fingers, "nfet_fingers": self.n_fingers,
                "p_ladder_um": self.p_ladder_um, "n_ladder_um": self.n_ladder_um,
                "p_cf_fF": self.p_cf_ff, "n_cf_fF": self.n_cf_ff, "decap_tiles": self.units,
                "tile_um": self.tile_um,
                "area_um2": _rounded(self.area_um2, 2), "peak_didt_a_per_ns_ff": _rounded(self.peak_didt())}


def _rounded(value, digits=6):
    return round(value, digits) if _finite(value) else None


def choose(candidates, rows, corners):
    """Least area among the candidates that meet every row; within TIE_SHARE of it by
    tie_key."""
    feasible = [candidate for candidate in candidates
                if candidate.excess(rows, corners) == 0 and _finite(candidate.area_um2)]
    if not feasible:
        return None
    least = min(candidate.area_um2 for candidate in feasible)
    close = [candidate for candidate in feasible if candidate.area_um2 <= least * (1 + TIE_SHARE)]
    return min(close, key=tie_key)


def tie_key(candidate):
    """Order among candidates within TIE_SHARE of the least area: those without Cf first,
    because a Cf row costs more area once the small tile is chosen than the search's area
    shows, then the least peak dI/dt at ff, then the least area."""
    return (candidate.p_cf_ff + candidate.n_cf_ff > 0, candidate.peak_didt(), candidate.area_um2)
