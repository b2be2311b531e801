# ==========================================================================
# spec.py  limits file of a kit, read into corners and rows
# ==========================================================================

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

# paths of a configuration are relative to the project's root, as in sign-off
ROOT = Path(__file__).resolve().parent.parent

# limits file kit name to project kit
KIT_NAMES = {"sky130": "sky130", "ihp-sg13g2": "sg13g2"}

# passive corners besides typical
PASSIVES  = {"sky130": ("low", "high"), "sg13g2": ("bcs", "wcs")}
TYPICAL   = "typ"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# corner parameters of the pin and its network, each with its sign
POSITIVE     = ("cload", "iload", "tin", "fclk", "fband", "rvdd", "lvdd", "rvss", "lvss", "rsig", "lsig",
                "rdie", "xr1", "xl1", "xc1", "xc0", "xcl")
NOT_NEGATIVE = ("cpkg", "csig", "cdie")
ABSOLUTE_ZERO_C = -273.15

TOP_KEYS    = {"kind", "kit", "corner", "spec", "goal"}
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "params"}
ROW_KEYS    = {"name", "figure", "min", "max", "samples", "stretch", "unit", "about", "cell"}
GOAL_KEYS   = {"figure", "value", "min", "max", "about"}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    params: dict


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    samples: int
    stretch: bool
    unit: str


@dataclass(frozen=True)
class Goal:
    figure: str
    value: str
    min: float | None
    max: float | None


@dataclass(frozen=True)
class Spec:
    kit: str
    corners: tuple
    rows: tuple
    goals: tuple
    path: str = ""

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        known = ", ".join(corner.name for corner in self.corners)
        raise SpecError(f"{self.path}: no corner '{name}' (corners: {known})")

    def binding_rows(self):
        return tuple(row for row in self.rows if not row.stretch)


# --------------------------------------------------------------------------
# Checked values
# --------------------------------------------------------------------------

def _need(table, key, where):
    if key not in table:
        raise SpecError(f"{where}: missing key '{key}'")
    return table[key]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: {value!r} is not a number")
    return value


def _text(value, where):
    if not isinstance(value, str) or not value.strip():
        raise SpecError(f"{where}: {value!r} is not a name")
    return value


def _table(value, where):
    if not isinstance(value, dict):
        raise SpecError(f"{where}: {value!r} is not a table")
    return value


def _only(table, keys, where):
    unknown = sorted(set(table) - keys)
    if unknown:
        raise SpecError(f"{where}: unknown key '{unknown[0]}'")


def _list(data, key, where):
    entries = data.get(key, [])
    if not isinstance(entries, list):
        raise SpecError(f"{where}: '{key}' must be a list of tables ([[{key}]])")
    return entries


# --------------------------------------------------------------------------
# Sections
# --------------------------------------------------------------------------

def _corner(entry, kit, where):
    entry = _table(entry, where)
    _only(entry, CORNER_KEYS, where)
    name = _text(_need(entry, "name", where), f"{where}.name")
    where = f"corner {name}"

    process = _need(entry, "process", where)
    if process not in PROCESSES:
        raise SpecError(f"{where}.process: unknown process {process!r} (one of {', '.join(PROCESSES)})")

    vdd = _number(_need(entry, "vdd", where), f"{where}.vdd")
    if vdd <= 0:
        raise SpecError(f"{where}.vdd: {vdd} is not a positive supply")
    temp = _number(_need(entry, "temp", where), f"{where}.temp")
    if temp <= ABSOLUTE_ZERO_C:
        raise SpecError(f"{where}.temp: {temp} is not above absolute zero")

    passives = {}
    for part in ("res", "cap"):
        value = entry.get(part, TYPICAL)
        if value != TYPICAL and value not in PASSIVES[kit]:
            choices = ", ".join((TYPICAL, *PASSIVES[kit]))
            raise SpecError(f"{where}.{part}: {value!r} is not a passive corner of {kit} ({choices})")
        passives[part] = value

    # sky130 swaps both passive files into a process section at once
    if kit == "sky130" and (passives["res"] == TYPICAL) != (passives["cap"] == TYPICAL):
        raise SpecError(f"{where}: res and cap must both be typical or both not on sky130")

    params = {}
    for key, value in _table(_need(entry, "params", where), f"{where}.params").items():
        if not re.fullmatch(r"[A-Za-z]\w*", key) or key.lower() in ("vdd", "temp"):
            raise SpecError(f"{where}.params.{key}: not a parameter name")
        if key not in POSITIVE + NOT_NEGATIVE:
            raise SpecError(f"{where}.params.{key}: unknown corner parameter")
        params[key] = _number(value, f"{where}.params.{key}")
    _physical(params, where)

    return Corner(name, process, vdd, temp, passives["res"], passives["cap"], params)


def _physical(params, where):
    """Every parameter of the network present, each with its sign, and fband above fclk."""
    for key in POSITIVE + NOT_NEGATIVE:
        if key not in params:
            raise SpecError(f"{where}.params: missing key '{key}'")
    for key in POSITIVE:
        if params[key] <= 0:
            raise SpecError(f"{where}.params.{key}: {params[key]!r} is not above zero")
    for key in NOT_NEGATIVE:
        if params[key] < 0:
            raise SpecError(f"{where}.params.{key}: {params[key]!r} is negative")
    if params["fband"] <= params["fclk"]:
        raise SpecError(f"{where}.params.fband: {params['fband']!r} is not above fclk ({params['fclk']!r})")


def _row(entry, where):
    entry = _table(entry, where)
    _only(entry, ROW_KEYS, where)
    name = _text(_need(entry, "name", where), f"{where}.name")
    where = f"spec {name}"
    figure = _text(_need(entry, "figure", where), f"{where}.figure")

    if "min" not in entry and "max" not in entry:
        raise SpecError(f"{where}: neither min nor max")
    low = _number(entry["min"], f"{where}.min") if "min" in entry else None
    high = _number(entry["max"], f"{where}.max") if "max" in entry else None

    samples = entry.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise SpecError(f"{where}.samples: {samples!r} is not a count")
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{where}.stretch: {stretch!r} is not true or false")
    unit = entry.get("unit", "")
    if not isinstance(unit, str):
        raise SpecError(f"{where}.unit: {unit!r} is not text")

    return Row(name, figure, low, high, samples, stretch, unit)


def _goal(entry, where):
    entry = _table(entry, where)
    _only(entry, GOAL_KEYS, where)
    figure = _text(_need(entry, "figure", where), f"{where}.figure")
    value = _text(_need(entry, "value", where), f"{where}.value")
    if "min" not in entry and "max" not in entry:
        raise SpecError(f"{where}: neither min nor max")
    low = _number(entry["min"], f"{where}.min") if "min" in entry else None
    high = _number(entry["max"], f"{where}.max") if "max" in entry else None
    return Goal(figure, value, low, high)


# --------------------------------------------------------------------------
# Loading
# --------------------------------------------------------------------------

def _unique(names, what, path):
    seen = set()
    for name in names:
        if name in seen:
            raise SpecError(f"{path}: {what} '{name}' appears twice")
        seen.add(name)


def _toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML ({error})") from None


def load(path):
    path = str(path)
    data = _toml(path, "limits file")

    try:
        _only(data, TOP_KEYS, "top level")
        kit_name = _need(data, "kit", "top level")
        if kit_name not in KIT_NAMES:
            known = ", ".join(sorted(KIT_NAMES))
            raise SpecError(f"kit: unknown kit {kit_name!r} (this tool knows {known})")
        kit = KIT_NAMES[kit_name]

        corners = tuple(_corner(entry, kit, f"corner #{index + 1}")
                        for index, entry in enumerate(_list(data, "corner", "top level")))
        rows = tuple(_row(entry, f"spec #{index + 1}")
                     for index, entry in enumerate(_list(data, "spec", "top level")))
        goals = tuple(_goal(entry, f"goal #{index + 1}")
                      for index, entry in enumerate(_list(data, "goal", "top level")))
        if not corners:
            raise SpecError("corner: no [[corner]] tables")
        if not rows:
            raise SpecError("spec: no [[spec]] rows")
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from None

    _unique([corner.name for corner in corners], "corner", path)
    _unique([row.name for row in rows], "row", path)
    return Spec(kit, corners, rows, goals, path)


def with_project_corners(spec, config_path):
    """The specification with the [[corner]] tables of the project's configuration after its
    own, as sign-off adds them; the configuration must include a limits file of the same kit."""
    config_path = str(config_path)
    data = _toml(config_path, "configuration")
    included = data.get("include")
    if not isinstance(included, str):
        raise SpecError(f"{config_path}: no include of a limits file")
    locked = load(ROOT / included)
    if locked.kit != spec.kit:
        raise SpecError(f"{config_path} includes a limits file of kit {locked.kit}, the specification is of {spec.kit}")

    try:
        added = tuple(_corner(entry, spec.kit, f"corner #{index + 1}")
                      for index, entry in enumerate(_list(data, "corner", "top level")))
    except SpecError as error:
        raise SpecError(f"{config_path}: {error}") from None
    for index, corner in enumerate(added):
        if any(known.name == corner.name for known in spec.corners + added[:index]):
            raise SpecError(f"{config_path}: corner {corner.name} is already a corner")
    return Spec(spec.kit, spec.corners + added, spec.rows, spec.goals, spec.path)
