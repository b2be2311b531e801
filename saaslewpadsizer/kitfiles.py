# ==========================================================================
# kitfiles.py  limits, configuration, sizing and decks of each kit
# ==========================================================================

import re
import tomllib
from pathlib import Path

from .kits import KitError
from .spec import KIT_NAMES

ROOT = Path(__file__).resolve().parent.parent

# equal-droop decks under benches/, SKY130's under the names that sign-off first gave them
DECKS = {
    "sky130": {"refdroop": "refdroop",        "clkdroop": "clkdroop"},
    "sg13g2": {"refdroop": "refdroop_sg13g2", "clkdroop": "clkdroop_sg13g2"},
}
BENCHES = ("refdroop", "clkdroop")

# second line of a netlist that saaslewpadsizer wrote
NETLIST_KIT = re.compile(r"^\* kit (\w+),")
HEAD_LINES  = 3


def known(kit):
    if kit not in DECKS:
        raise KitError(f"unknown kit {kit!r}: the project has the files of {', '.join(sorted(DECKS))}")
    return kit


# ==========================================================================
# Files of a kit
# ==========================================================================

def limits(kit):
    return ROOT / "signoff" / f"clkout_{known(kit)}.limits.toml"


def config(kit):
    return ROOT / "signoff" / f"clkout_{known(kit)}.toml"


def sizing(kit):
    return ROOT / "designs" / known(kit) / "sizing.json"


def deck_name(kit, bench):
    """Name of the kit's refdroop or clkdroop deck under benches/, without .sp."""
    if bench not in BENCHES:
        raise KitError(f"no deck {bench!r} is kept a kit, only {', '.join(BENCHES)}")
    return DECKS[known(kit)][bench]


def deck(kit, bench):
    return ROOT / "benches" / f"{deck_name(kit, bench)}.sp"


# ==========================================================================
# Kit of an input
# ==========================================================================

def of_sizing(sizing):
    name = sizing.get("kit") if isinstance(sizing, dict) else None
    if not isinstance(name, str):
        raise KitError(f"the sizing names no kit (kit is {name!r})")
    return known(name)


def of_netlists(paths):
    """The kit that the heads of generated netlists name, the same in each."""
    found = {}
    for path in paths:
        try:
            with open(path) as handle:
                head = [handle.readline() for _ in range(HEAD_LINES)]
        except (OSError, UnicodeDecodeError) as error:
            raise KitError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None
        matches = [NETLIST_KIT.match(line) for line in head]
        named = [match.group(1) for match in matches if match]
        if not named:
            raise KitError(f"{path} names no kit in its first {HEAD_LINES} lines, so give the limits file")
        found[str(path)] = named[0]
    if not found:
        raise KitError("no netlist is given")
    if len(set(found.values())) > 1:
        listed = ", ".join(f"{path} {name}" for path, name in found.items())
        raise KitError(f"the netlists are of different kits ({listed})")
    return known(next(iter(found.values())))


def _toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path} is not TOML ({error})") from None


def of_config(path):
    """Project kit of a sign-off configuration, from the limits files that it includes."""
    table = _toml(path)
    included = table.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise KitError(f"{path}: include must be a path or a list of paths")

    named = [table["kit"]] if "kit" in table else []
    for name in included:
        part = _toml(ROOT / name)
        if "kit" in part:
            named.append(part["kit"])
    if not named:
        raise KitError(f"{path} and the files that it includes name no kit")
    if not all(isinstance(name, str) for name in named):
        raise KitError(f"{path}: a kit that is not a name ({', '.join(map(repr, named))})")
    if len(set(named)) > 1:
        raise KitError(f"{path} and the files that it includes name different kits: {', '.join(map(str, named))}")
    if named[0] not in KIT_NAMES:
        raise KitError(f"{path}: unknown kit {named[0]!r} (sign-off names {', '.join(sorted(KIT_NAMES))})")
    return known(KIT_NAMES[named[0]])
