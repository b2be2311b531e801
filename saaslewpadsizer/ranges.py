# ==========================================================================
# ranges.py  geometry of a sizing against its kit's ranges
# ==========================================================================

import math

from . import netlist
from .kits import kit as find_kit
from .kits import within
from .netlist import SizingError

# sections of geometry that no kit ranges, refused rather than passed unchecked
UNRANGED = ("xosc",)

# drawn values, checked by the netlister's own lookups
DRAWN = {
    "p_ladder.cf_fF":    lambda sizing: netlist.cf_side(sizing, "p"),
    "n_ladder.cf_fF":    lambda sizing: netlist.cf_side(sizing, "n"),
    "decaptile.side_um": netlist.tile_side,
}


def _text(value, unit):
    return f"{value:g} {unit}" if unit else f"{value:g}"


def _span(entry):
    return f"{entry.low:g} to {_text(entry.high, entry.unit)}"


def _wanted(entry):
    """The range as the words after 'must be a number'."""
    if entry.low == entry.high:
        return f"of {_text(entry.low, entry.unit)}"
    return f"from {_span(entry)}"


def _number(sizing, key, entry):
    """The value under a dotted key, refused unless it is a finite number."""
    kind = "positive number" if entry.low > 0 else "number"
    node = sizing
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SizingError(f"sizing has no {key}, which must be a {kind} {_wanted(entry)} ({entry.basis})")
        node = node[part]
    garbled = isinstance(node, bool) or not isinstance(node, (int, float))
    if garbled or not math.isfinite(node):
        raise SizingError(f"sizing {key} must be a {kind} {_wanted(entry)}, not {node!r} ({entry.basis})")
    return node


def _present(sizing, key):
    node = sizing
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            return False
        node = node[part]
    return True


def _held(key, value, entry, shown=None):
    if entry.whole and not float(value).is_integer():
        raise SizingError(f"sizing {key} {value:g} is not a whole number {_wanted(entry)} ({entry.basis})")
    if not within(value, entry.low, entry.high):
        wanted = f"is not {_text(entry.low, entry.unit)}" if entry.low == entry.high else \
            f"is outside {_span(entry)}"
        raise SizingError(f"sizing {key} {_text(value, entry.unit)}{shown or ''} {wanted} ({entry.basis})")


def check_ranges(sizing):
    """Refuse a sizing with any geometry number outside its kit's range, one line naming
    the key, the value and the range."""
    if not isinstance(sizing, dict):
        raise SizingError(f"a sizing must be a JSON object, not {type(sizing).__name__}")
    name = sizing.get("kit")
    if not isinstance(name, str):
        raise SizingError(f"sizing kit must be a kit name, not {name!r}")
    ranges = find_kit(name).ranges

    for section in UNRANGED:
        if section in sizing:
            raise SizingError(f"sizing section {section} has geometry for which kit {name} lists no ranges")

    # parts before the products that they make
    values = {}
    for key, entry in ranges.items():
        if entry.product or (entry.optional and not _present(sizing, key)):
            continue
        value = _number(sizing, key, entry)
        if entry.drawn:
            if key not in DRAWN:
                raise SizingError(f"kit {name} lists {key} as drawn values, but no lookup of them is known")
            DRAWN[key](sizing)
            continue
        _held(key, value, entry)
        values[key] = value

    for key, entry in ranges.items():
        if entry.product:
            value = math.prod(values[part] for part in entry.product)
            _held(key, value, entry, f" ({' x '.join(entry.product)})")

    # a unit with neither part, or with a key that no range covers
    netlist.decap_parts(sizing, find_kit(name))
    return sizing
