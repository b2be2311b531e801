# ==========================================================================
# rows.py  rows, guard bands and binding corners of the search
# ==========================================================================

import math
from dataclasses import dataclass

from .. import kitfiles
from .. import spec as limits_file
from .settings import BENCHES, PENALTY


class OptimiseError(RuntimeError):
    pass


class OptimiseInputError(OptimiseError):
    """A bound or sizing form that the search cannot start from."""


class OutOfRuns(RuntimeError):
    pass


# Extracted over schematic figures of the hand sizing at ss (CI sign-off run); a figure
# is multiplied by its band against a max and divided by it against a min.
BANDS = {
    "rise_ns": 1.30, "fall_ns": 1.30, "tplh_ns": 1.30, "tphl_ns": 1.30,
    "voh_drop_v": 1.15, "vol_v": 1.15,
    "resonance_mhz": 1.03,
    "droop_pct": 1.10, "ratio": 1.10, "vss_ratio": 1.10,
}
BAND_BASIS = {
    "edges_and_delays": "extracted edges and delays about 1.30 times the schematic's",
    "dc": "voh_drop_v 0.327 V extracted against 0.294 V schematic at ss (1.11), vol_v 0.345 V against 0.302 V (1.14)",
    "resonance": "235 MHz extracted against 240.7 MHz schematic at ss (1.024)",
    "droop_and_didt": "1.10 where no figure binds it (extracted droop fell to 0.53 to 0.56 of the schematic's "
                      "and didt_ratio grew by at most 1.064)",
    "kits": "SKY130's extracted-to-schematic ratios on every kit until that kit has extracted cells "
            "(SG13G2 has none yet)",
}

# corners that bind each figure (studies/crossings), the first one configured
BINDING = {
    "rise_ns": ("ss",), "fall_ns": ("ss",), "tplh_ns": ("ss",), "tphl_ns": ("ss",),
    "voh_drop_v": ("ss",), "vol_v": ("ss",),
    "droop_pct": ("ff",),
    "resonance_mhz": ("slow_cold", "ss"),
    "ratio": ("ss_bcs", "fast_hot", "ff"),
    "vss_ratio": ("ss_lowv_cold_bcs", "ss_highv_cold_bcs", "tt"),
}


# ==========================================================================
# Corners of the project's configuration
# ==========================================================================

def config_for(kit):
    return kitfiles.config(kit)


def with_config_corners(spec, config):
    """The specification with the [[corner]] tables of the project's configuration
    after its own; the configuration must include a limits file of the same kit."""
    try:
        return limits_file.with_project_corners(spec, config)
    except limits_file.SpecError as error:
        raise OptimiseError(str(error)) from None


# ==========================================================================
# Rows and judging
# ==========================================================================

@dataclass(frozen=True)
class Limit:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    band: float


def limits(spec):
    """Rows that the loop judges, each with its band; mismatch and refdroop rows stay with sign-off."""
    found = []
    for row in spec.binding_rows():
        bench, _, figure = row.figure.partition(".")
        if row.samples or bench not in BENCHES or figure not in BENCHES[bench]:
            continue
        if figure not in BANDS:
            raise OptimiseError(f"row {row.name}: no guard band for {row.figure}")
        found.append(Limit(row.name, bench, figure, row.min, row.max, BANDS[figure]))
    if not found:
        raise OptimiseError(f"{spec.path}: no row of the edge, dc, droop, pdn or didt benches")
    return tuple(found)


def binding_corners(spec, rows):
    """Corner of each row, the first of its BINDING entry that the specification holds."""
    names = [corner.name for corner in spec.corners]
    found = {}
    for row in rows:
        choices = [name for name in BINDING.get(row.figure, ()) if name in names]
        if not choices:
            raise OptimiseError(f"row {row.name}: none of the corners {BINDING.get(row.figure)} is configured")
        found[row.name] = choices[0]
    return found


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def shortfall(limit, value):
    """0 when the row holds with its band, else the excess in limits; a missing or
    non-finite figure is the finite PENALTY."""
    if not _finite(value):
        return PENALTY
    excess = 0.0
    if limit.high is not None:
        excess = max(excess, (value * limit.band - limit.high) / max(abs(limit.high), 1e-12))
    if limit.low is not None:
        excess = max(excess, (limit.low - value / limit.band) / max(abs(limit.low), 1e-12))
    return excess
