# ==========================================================================
# faultpredict.py  model predictions of the planted code faults
# ==========================================================================

import argparse
import copy
import json
import math
import sys
import tempfile
from pathlib import Path

from . import droop, kitfiles, model, netlist
from .kits import KitError
from .netlist import SizingError
from .ngspice import Batch, RunError
from .ranges import check_ranges
from .spec import SpecError
from .spec import load as load_spec

MAX_RUNS = 60
DIGITS   = 4           # significant digits written to the sizing


class FaultError(ValueError):
    pass


# ==========================================================================
# Choosing and judging
# ==========================================================================

def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def choose(values):
    """Element with the greatest value; a tie keeps the first (model.worst_corner's rule)."""
    try:
        return model.worst_corner(values, greatest=True)
    except model.ModelError as error:
        raise FaultError(f"choosing an element: {error}") from None


def row_of(spec, name):
    for row in spec.rows:
        if row.name == name:
            if row.max is None and row.min is None:
                raise FaultError(f"{spec.path}: row {name} has no limit")
            return row
    raise FaultError(f"{spec.path}: no row '{name}'")


def judge(row, values):
    """The corner farthest past the row's limit, and whether any corner fails it."""
    try:
        corner = model.worst_corner(values, greatest=row.max is not None)
    except model.ModelError as error:
        raise FaultError(f"{row.name}: {error}") from None
    if row.max is not None:
        failed = values[corner] > row.max
        limit = {"max": row.max}
    else:
        failed = values[corner] < row.min
        limit = {"min": row.min}
    return {"verdict": "caught" if failed else "predicted miss", "corner": corner,
            row.name: _rounded(values[corner]), "limit": limit}


def _rounded(value):
    return float(f"{value:.{DIGITS}g}")


def _by_corner(values):
    return {corner: _rounded(value) for corner, value in values.items()}


# ==========================================================================
# Faulted copies of a sizing
# ==========================================================================

def _segments(sizing):
    if not isinstance(sizing, dict):
        raise SizingError(f"sizing must be a table, not {type(sizing).__name__}")
    value = netlist.lookup(sizing, "segments")
    if not _finite(value) or value != int(value) or value < 1:
        raise SizingError(f"sizing segments must be a whole number of at least 1, not {value!r}")
    return int(value)


def bypassed(sizing, index):
    """Copy with the p ladder's resistor index (Xrp<index>) replaced by a wire."""
    faulted = copy.deepcopy(sizing)
    netlist.lookup(faulted, "p_ladder")["bypassed"] = [index]
    return faulted


def half_width(sizing, index):
    """Copy with pfet segment index (Xmp<index>) at half its width."""
    faulted = copy.deepcopy(sizing)
    segment = netlist.lookup(faulted, "pfet_segment")
    width = netlist.lookup(segment, "finger_um") * netlist.lookup(segment, "fingers")
    segment["widths_um"] = [width / 2 if number == index else width
                            for number in range(1, _segments(sizing) + 1)]
    return faulted


def _corners(spec, corners):
    if isinstance(corners, str) or not corners:
        raise FaultError(f"corners must be a list of corner names, not {corners!r}")
    names = list(corners)
    if len(set(names)) != len(names):
        raise FaultError(f"corners {names} repeat")
    for name in names:
        spec.corner(name)
    return names


# ==========================================================================
# Model faults
# ==========================================================================

def _model(spec, sizing, runner, corners, fit):
    return {corner: model.predict(sizing, spec, corner, runner, fit) for corner in corners}


def _search(spec, sizing, runner, corners, fit, faulted, element, figure):
    """Model figures of each candidate copy and the one whose worst corner is greatest."""
    found, worst = {}, {}
    for index in range(1, _segments(sizing) + 1):
        name = element.format(index=index)
        found[name] = _model(spec, faulted(sizing, index), runner, corners, fit)
        worst[name] = max(found[name][corner][figure] for corner in corners)
    chosen = choose(worst)
    return chosen, found[chosen], worst


def gate_resistor_bypassed(spec, sizing, runner, corners, fit, intact):
    row = row_of(spec, "didt_ratio")
    chosen, faulted, worst = _search(spec, sizing, runner, corners, fit, bypassed, "Xrp{index}", "ratio")
    ratios = {corner: faulted[corner]["ratio"] for corner in corners}
    return {
        "row": row.name,
        "element": chosen,
        "reason": "the p ladder resistor whose bypass the model predicts to raise the peak VDD dI/dt most, "
                  "by the greatest didt_ratio over the corners (candidates)",
        "patch": f"{chosen} replaced by a wire",
        "candidates": _by_corner(worst),
        "intact": {"didt_ratio": _by_corner({corner: intact[corner]["ratio"] for corner in corners}),
                   "vdd_didt_ma_per_ns": _by_corner({corner: intact[corner]["vdd_didt_ma_per_ns"]
                                                     for corner in corners})},
        "faulted": {"didt_ratio": _by_corner(ratios),
                    "vdd_didt_ma_per_ns": _by_corner({corner: faulted[corner]["vdd_didt_ma_per_ns"]
                                                      for corner in corners})},
        **judge(row, ratios),
    }


def pfet_half_width(spec, sizing, runner, corners, fit, intact):
    row = row_of(spec, "rise_ns")
    chosen, faulted, worst = _search(spec, sizing, runner, corners, fit, half_width, "Xmp{index}", "rise_ns")
    width = sizing["pfet_segment"]["finger_um"] * sizing["pfet_segment"]["fingers"]
    figures = ("rise_ns", "voh_drop_v")
    entry = {
        "row": row.name,
        "element": chosen,
        "reason": "the pfet segment whose half width the model predicts to slow the rise most, "
                  "by the greatest rise_ns over the corners (candidates)",
        "patch": f"{chosen} at {width / 2:g} of {width:g} um",
        "candidates": _by_corner(worst),
        "intact": {name: _by_corner({corner: intact[corner][name] for corner in corners}) for name in figures},
        "faulted": {name: _by_corner({corner: faulted[corner][name] for corner in corners}) for name in figures},
        **judge(row, {corner: faulted[corner]["rise_ns"] for corner in corners}),
    }

    # a half-width segment may trip the DC row first
    other = judge(row_of(spec, "voh_drop_v"), {corner: faulted[corner]["voh_drop_v"] for corner in corners})
    other["verdict"] = "fails" if other["verdict"] == "caught" else "holds"
    entry["other_rows"] = {"voh_drop_v": other}
    return entry


# ==========================================================================
# Droop fault
# ==========================================================================

def _run(runner, jobs, what):
    results = dict(runner.run(jobs))
    for key, _, _ in jobs:
        found = results.get(key)
        if isinstance(found, Exception) or not isinstance(found, dict):
            raise RunError(f"{what} run {key} failed: {found}")
    return results


def capture_deck(spec, corner, netlists, currents_path):
    """The droop bench's capture of slewpad's port currents, written to an absolute path
    because a runner places each run in a folder of its own."""
    deck = droop.capture_deck(spec, corner, netlists, "slewpad")
    written = f"wrdata {droop.CURRENTS_FILE} "
    if deck.count(written) != 1 or " " in str(currents_path):
        raise FaultError(f"cannot point the capture deck at {currents_path}")
    return deck.replace(written, f"wrdata {currents_path} ")


def decap_removed(spec, sizing, runner, corners, folder):
    row = row_of(spec, "droop_pct")
    tiles = netlist.decap_tiles(sizing)
    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    paths = {}
    for cell in ("slewpad", "decaptile"):
        paths[cell] = cells / f"{cell}.spice"
        paths[cell].write_text("\n".join(netlist.cell_lines(sizing, cell)))

    # slewpad alone on the package, and the tile's capacitance
    jobs = []
    for corner in corners:
        path = (folder / f"currents_{corner}.txt").resolve()
        if path.exists():
            path.unlink()
        jobs.append((f"capture {corner}", capture_deck(spec, corner, [paths["slewpad"]], path), ("droop_pct",)))
        jobs.append((f"tile {corner}", droop.unit_deck(spec, corner, [paths["decaptile"]], "decaptile"),
                     ("unit_pf",)))
    results = _run(runner, jobs, "droop")

    jobs, tile_pf = [], {}
    for corner in corners:
        currents = droop.read_currents(folder / f"currents_{corner}.txt", results[f"capture {corner}"]["droop_pct"])
        tile_pf[corner] = results[f"tile {corner}"]["unit_pf"]
        if not tile_pf[corner] > 0:
            raise FaultError(f"decaptile measured {tile_pf[corner]} pF at {corner}")
        jobs.append((f"removed {corner}", droop.estimate_deck(spec, corner, currents, 0.0), ("droop_pct",)))
        jobs.append((f"intact {corner}", droop.estimate_deck(spec, corner, currents, tiles * tile_pf[corner] * 1e-12),
                     ("droop_pct",)))
    results = _run(runner, jobs, "droop estimate")

    removed = {corner: results[f"removed {corner}"]["droop_pct"] for corner in corners}
    return {
        "row": row.name,
        "element": f"Xdecap1..Xdecap{tiles}",
        "reason": "every decaptile instance of clkout",
        "patch": f"Xdecap1 to Xdecap{tiles} removed",
        "intact": {"droop_pct": _by_corner({corner: results[f"intact {corner}"]["droop_pct"] for corner in corners}),
                   "decap_pf": _by_corner({corner: tiles * tile_pf[corner] for corner in corners})},
        "faulted": {"droop_pct": _by_corner(removed)},
        **judge(row, removed),
    }


# ==========================================================================
# All three
# ==========================================================================

def predict(spec, sizing, runner, corners, folder=None, fit=None):
    """The "faults" table of a sizing: each code fault's element, its reason, the model's
    figures with the fault and without it at every corner, and its verdict. runner is
    anything with run(jobs) as ngspice.Batch, so every run counts against its bound."""
    _segments(sizing)
    if kitfiles.of_sizing(sizing) != spec.kit:
        raise FaultError(f"the sizing is of kit {sizing['kit']} and the specification of {spec.kit}")
    corners = _corners(spec, corners)
    folder = Path(folder) if folder is not None else Path(tempfile.mkdtemp(prefix="faultpredict_"))
    fit = fit or getattr(runner, "fit", None) or model.load_fit()

    intact = _model(spec, sizing, runner, corners, fit)
    return {
        "corners": corners,
        "gate_resistor_bypassed": gate_resistor_bypassed(spec, sizing, runner, corners, fit, intact),
        "pfet_half_width": pfet_half_width(spec, sizing, runner, corners, fit, intact),
        "decap_removed": decap_removed(spec, sizing, runner, corners, folder),
    }


# ==========================================================================
# Command line
# ==========================================================================

def report(faults):
    lines = []
    for fault in ("gate_resistor_bypassed", "pfet_half_width", "decap_removed"):
        entry = faults[fault]
        lines.append(f"{fault}: {entry['element']}, {entry['verdict']} ({entry['row']} {entry[entry['row']]:g} "
                     f"at {entry['corner']}, limit {' '.join(f'{key} {value:g}' for key, value in entry['limit'].items())})")
        for state in ("intact", "faulted"):
            for figure, values in entry[state].items():
                text = ", ".join(f"{corner} {value:g}" for corner, value in values.items())
                lines.append(f"  {state:8s}{figure:22s}{text}")
        for figure, other in entry.get("other_rows", {}).items():
            lines.append(f"  {figure} {other['verdict']} ({other[figure]:g} at {other['corner']})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saaslewpadsizer.faultpredict",
                                     description="model predictions of the planted code faults of a sizing")
    parser.add_argument("sizing")
    parser.add_argument("--limits", help="default signoff/clkout_<kit>.limits.toml of the sizing's kit")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--max-runs", type=int, default=MAX_RUNS)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--json", help="file for the faults table")
    parser.add_argument("--out", required=True, help="new or empty folder for the runs")
    args = parser.parse_args(argv)

    try:
        sizing = check_ranges(netlist.load_sizing(args.sizing))
        spec = load_spec(args.limits or kitfiles.limits(kitfiles.of_sizing(sizing)))
        root = Path(args.out)
        if root.exists() and any(root.iterdir()):
            raise FaultError(f"{root} is not empty")
        batch = Batch(root / "runs", args.workers, args.max_runs, kit=spec.kit)
        corners = [name.strip() for name in args.corners.split(",") if name.strip()]
        faults = predict(spec, sizing, batch, corners, root / "droop")
    except (FaultError, SizingError, KitError, SpecError, RunError, model.ModelError, droop.DroopError) as error:
        print(f"faultpredict: {error}", file=sys.stderr)
        return 1

    print(report(faults))
    print(f"{batch.runs} ngspice runs ({batch.failed} failed) in {root / 'runs'}")
    if args.json:
        Path(args.json).write_text(json.dumps(faults, indent=2) + "\n")
        print(f"wrote {args.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
