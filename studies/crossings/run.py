# ==========================================================================
# run.py  cell benches at the crossings of the specified ranges
# ==========================================================================

import argparse
import csv
import json
import math
import re
import sys
import tempfile
from pathlib import Path

from saaslewpadsizer import ngspice
from saaslewpadsizer import spec as limits

ROOT      = Path(__file__).resolve().parents[2]
LIMITS    = ROOT / "signoff" / "clkout_sky130.limits.toml"
DESIGNS   = ROOT / "designs" / "sky130"
BENCHES   = ROOT / "benches"
PACKAGE   = BENCHES / "package.spice"
EXTRACTED = ROOT / "build" / "signoff" / "clkout_sky130" / "spec" / "values.csv"

LOCKED = ("tt", "ss", "ff")

# name: process, vdd, temperature, passives
CROSSINGS = {
    "slow_cold": ("ss", 3.0, -40, "high"),
    "fast_hot":  ("ff", 3.0, 125, "low"),
    "ss_low":    ("ss", 3.0, 125, "low"),
    "ff_high":   ("ff", 3.6, -40, "high"),
}

CROSSINGS_SG13G2 = {
    "slow_cold": ("ss", 3.0, -40, "wcs"),
    "fast_hot":  ("ff", 3.0, 125, "bcs"),
    "ss_bcs":    ("ss", 3.0, 125, "bcs"),
    "ff_wcs":    ("ff", 3.6, -40, "wcs"),
}

# kit: limits, designs, extracted figures (none before layout), crossings
KITS = {
    "sky130": (LIMITS, DESIGNS, EXTRACTED, CROSSINGS),
    "sg13g2": (ROOT / "signoff" / "clkout_sg13g2.limits.toml", ROOT / "designs" / "sg13g2", None,
               CROSSINGS_SG13G2),
}

# bench: cells, printed figures
BENCH_CELLS = {
    "edge":  (("slewpad", "decaptile", "clkout"), ("rise_ns", "fall_ns", "tplh_ns", "tphl_ns")),
    "didt":  (("slewpad", "refpad"), ("slew_vdd_didt", "slew_vss_didt", "ref_vdd_didt", "ref_vss_didt",
                                      "ratio", "vss_ratio")),
    "dc":    (("slewpad", "decaptile", "clkout"), ("voh_drop_v", "vol_v")),
    "droop": (("slewpad", "decaptile", "clkout"), ("droop_pct",)),
    "pdn":   (("slewpad", "decaptile", "clkout"), ("resonance_mhz",)),
}

WORKERS = 3


class CrossingError(ValueError):
    pass


# ==========================================================================
# Crossings
# ==========================================================================

def kit_files(kit):
    if kit not in KITS:
        raise CrossingError(f"no crossings for kit {kit!r} (kits: {', '.join(KITS)})")
    return KITS[kit]


def max_runs(crossings):
    return len(BENCH_CELLS) * (len(crossings) + len(LOCKED))


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{what}: {value!r} is not a number")
    return float(value)


def _span(spec, key):
    values = [getattr(corner, key) for corner in spec.corners]
    return min(values), max(values)


def crossing(spec, name, process, vdd, temp, passives):
    """A Corner inside the ranges of the locked corners, with their parameters."""
    if not isinstance(name, str) or not re.fullmatch(r"[a-z]\w*", name):
        raise CrossingError(f"crossing name {name!r} is not a lower-case word")
    if any(corner.name == name for corner in spec.corners):
        raise CrossingError(f"crossing {name}: the name of a locked corner")
    if process not in limits.PROCESSES:
        raise CrossingError(f"crossing {name}: unknown process {process!r}")

    vdd = _number(vdd, f"crossing {name}.vdd")
    low, high = _span(spec, "vdd")
    if not low <= vdd <= high:
        raise CrossingError(f"crossing {name}: vdd {vdd} V outside {low} to {high} V")
    temp = _number(temp, f"crossing {name}.temp")
    low, high = _span(spec, "temp")
    if not low <= temp <= high:
        raise CrossingError(f"crossing {name}: temperature {temp} C outside {low} to {high} C")

    # res and cap move together, since sky130 swaps both files at once, and sg13g2 keeps to the same pairs
    choices = (limits.TYPICAL, *limits.PASSIVES[spec.kit])
    if passives not in choices:
        raise CrossingError(f"crossing {name}: passives {passives!r} not one of {', '.join(choices)}")

    params = [corner.params for corner in spec.corners]
    if not params or any(other != params[0] for other in params[1:]):
        raise CrossingError(f"crossing {name}: the locked corners' parameters differ, so none can be copied")

    return limits.Corner(name, process, vdd, temp, passives, passives, dict(params[0]))


def grid(spec, named):
    """Every ss and ff corner at the ends of the ranges with equal passives, the locked ones left out
    and the named crossings under their names."""
    vdds, temps = _span(spec, "vdd"), _span(spec, "temp")
    locked = {(corner.process, corner.vdd, corner.temp, corner.res)
              for corner in spec.corners if corner.res == corner.cap}
    names = {tuple(values): name for name, values in named.items()}
    found = {}
    for process in ("ss", "ff"):
        for vdd, supply in zip(vdds, ("lowv", "highv")):
            for temp, heat in zip(temps, ("cold", "hot")):
                for passives in limits.PASSIVES[spec.kit]:
                    key = (process, vdd, temp, passives)
                    if key not in locked:
                        found[names.get(key, f"{process}_{supply}_{heat}_{passives}")] = key
    return found


def corners(spec, crossings=None):
    if crossings is None:
        crossings = kit_files(spec.kit)[3]
    built = {name: spec.corner(name) for name in LOCKED}
    for name, (process, vdd, temp, passives) in crossings.items():
        built[name] = crossing(spec, name, process, vdd, temp, passives)
    return built


# ==========================================================================
# Decks
# ==========================================================================

def deck(spec, corner, bench, designs=None):
    cells, _ = BENCH_CELLS[bench]
    designs = designs or kit_files(spec.kit)[1]
    path = BENCHES / f"{bench}.sp"
    text = path.read_text()
    body = text.split("\n")[1:]
    includes = [index for index, line in enumerate(body) if line.strip() == ".include package.spice"]
    if len(includes) != 1:
        raise CrossingError(f"{path} does not include package.spice once")
    body[includes[0]] = f".include {PACKAGE}"

    lines = [f"* crossings {bench}, {corner.name}", ngspice.header(spec, corner) + ngspice.parameters(corner)]
    for cell in cells:
        netlist = Path(designs) / f"{cell}.spice"
        if not netlist.is_file():
            raise CrossingError(f"no netlist {netlist}")
        lines.append(f".include {netlist}")
    return "\n".join(lines + body)


# ==========================================================================
# Judging
# ==========================================================================

def rows(spec):
    """(row, bench, figure) of every binding single-run row that a bench here prints."""
    found = []
    for row in spec.binding_rows():
        bench, _, figure = row.figure.partition(".")
        if row.samples == 0 and bench in BENCH_CELLS and figure in BENCH_CELLS[bench][1]:
            found.append((row, bench, figure))
    return found


def margin(row, value):
    """Share of the limit left, negative on a miss."""
    if row.max is not None:
        return (row.max - value) / abs(row.max)
    return (value - row.min) / abs(row.min)


def binding(row, values):
    """(name, value) nearest the limit, the first on a tie."""
    if not values:
        raise CrossingError(f"{row.name}: no figure to judge")
    return min(values.items(), key=lambda item: margin(row, item[1]))


def binds(row, locked, crossed):
    """Crossings nearer the limit than every locked corner."""
    if not locked:
        raise CrossingError(f"{row.name}: no locked corner to compare with")
    nearest = min(margin(row, value) for value in locked.values())
    return [name for name, value in crossed.items() if margin(row, value) < nearest]


def growth(row, schematic, extracted):
    """Extracted over schematic figure at each locked corner that has both."""
    ratios = {}
    for name in LOCKED:
        if name in schematic and name in extracted:
            if schematic[name] <= 0 or extracted[name] <= 0:
                raise CrossingError(f"{row.name} at {name}: figures must be positive to scale")
            ratios[name] = extracted[name] / schematic[name]
    if not ratios:
        raise CrossingError(f"{row.name}: no locked corner with both figures")
    return ratios


def adverse(row, ratios):
    """(corner, ratio) that moves the row most toward its limit, the first on a tie."""
    if not ratios:
        raise CrossingError(f"{row.name}: no growth to pick from")
    pick = max if row.max is not None else min
    return pick(ratios.items(), key=lambda item: item[1])


def read_extracted(path):
    """Sign-off's extracted figures, {row: {corner: value}}, MC samples left out."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    with handle:
        for line in csv.DictReader(handle):
            try:
                where, value, netlist = line["where"], float(line["value"]), line["netlist"]
                name = line["row"]
            except (KeyError, TypeError, ValueError):
                raise CrossingError(f"{path}: garbled line {line}") from None
            if not math.isfinite(value):
                raise CrossingError(f"{path}: {name} at {where} is {value}")
            if netlist == "layout" and where in LOCKED:
                found.setdefault(name, {})[where] = value
    if not found:
        raise CrossingError(f"{path}: no extracted figure of a locked corner")
    return found


# ==========================================================================
# Main
# ==========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", choices=tuple(KITS), default="sky130")
    parser.add_argument("--out", type=Path, default=None, help="run folder, a fresh one under /tmp if left out")
    parser.add_argument("--designs", type=Path, default=None, help="netlist folder, the kit's designs/ if left out")
    parser.add_argument("--grid", action="store_true", help="every ss and ff corner at the range ends instead")
    parser.add_argument("--extracted", type=Path, default=None,
                        help="sign-off's values.csv, by default sky130's and none on sg13g2")
    arguments = parser.parse_args(argv)
    out = arguments.out or Path(tempfile.mkdtemp(prefix="crossings_"))
    out.mkdir(parents=True, exist_ok=True)

    limits_path, designs, extracted_path, crossings = kit_files(arguments.kit)
    designs = arguments.designs.resolve() if arguments.designs else designs
    extracted_path = arguments.extracted or extracted_path
    spec = limits.load(str(limits_path))
    if spec.kit != arguments.kit:
        raise CrossingError(f"{limits_path} is of kit {spec.kit}, not {arguments.kit}")
    if arguments.grid:
        crossings = grid(spec, crossings)
    built = corners(spec, crossings)
    extracted = read_extracted(extracted_path) if extracted_path else {}

    # every bench at every corner, one counted batch
    batch = ngspice.Batch(out / "runs", WORKERS, max_runs(crossings), kit=spec.kit)
    jobs = [((name, bench), deck(spec, corner, bench, designs), figures)
            for name, corner in built.items() for bench, (_, figures) in BENCH_CELLS.items()]
    results = batch.run(jobs)

    figures, failures = {}, []
    for number, ((name, bench), found) in enumerate(results, 1):
        if isinstance(found, Exception):
            failures.append(f"{name} {bench} (run_{number:04d}): {found}")
            continue
        for figure, value in found.items():
            figures.setdefault(f"{bench}.{figure}", {})[name] = value

    # rows against crossings, locked corners and extracted growth
    table, misses, estimated_misses = [], [], []
    for row, bench, figure in rows(spec):
        values = figures.get(row.figure, {})
        crossed = {name: values[name] for name in crossings if name in values}
        locked = {name: values[name] for name in LOCKED if name in values}
        entry = {"row": row.name, "limit": row.max if row.max is not None else row.min,
                 "sense": "max" if row.max is not None else "min", "unit": row.unit,
                 "crossings": crossed, "locked": locked, "extracted": extracted.get(row.name, {})}
        if crossed:
            entry["binding"] = binding(row, crossed)
            entry["binding_margin"] = margin(row, entry["binding"][1])
            entry["worst"] = binding(row, {**locked, **crossed})
            entry["binds"] = binds(row, locked, crossed)
            misses += [f"{row.name} at {name}: {value:.4g}" for name, value in crossed.items()
                       if margin(row, value) < 0]
        # ss growth, and the growth least in the row's favour of the three
        if locked and entry["extracted"]:
            ratios = growth(row, locked, entry["extracted"])
            entry["growth"] = ratios
            entry["adverse"] = adverse(row, ratios)
            for key, ratio in (("estimate_ss", ratios.get("ss")), ("estimate_adverse", entry["adverse"][1])):
                if ratio is not None:
                    entry[key] = {name: value * ratio for name, value in crossed.items()}
                    estimated_misses += [f"{row.name} at {name}: {value:.4g} ({key})"
                                         for name, value in entry[key].items() if margin(row, value) < 0]
        table.append(entry)

    # report
    (out / "results.json").write_text(json.dumps({"kit": spec.kit, "designs": str(designs), "figures": figures,
                                                  "rows": table, "failures": failures, "runs": batch.runs},
                                                 indent=1))
    names = (*LOCKED, *crossings)
    print(f"{'row':15} {'limit':>8} " + " ".join(f"{name:>9}" for name in names)
          + f" {'binding':>9} {'margin':>7} {'worst':>9}  {'x ss':>6} {'x worst':>10}")
    for entry in table:
        cells = {**entry["locked"], **entry["crossings"]}
        sense = "<=" if entry["sense"] == "max" else ">="
        line = f"{entry['row']:15} {sense} {entry['limit']:<5g} "
        line += " ".join(f"{cells[name]:9.4g}" if name in cells else f"{'-':>9}" for name in names)
        if "binding" in entry:
            line += f" {entry['binding'][0]:>9} {entry['binding_margin']:7.1%} {entry['worst'][0]:>9}"
        if "growth" in entry:
            corner, ratio = entry["adverse"]
            line += f"  {entry['growth'].get('ss', math.nan):6.3f} {ratio:6.3f} ({corner})"
        print(line)

    if not extracted:
        print("no extracted figures, so no estimate after extraction")
    else:
        print("estimated extracted figures of the crossings, schematic times the ss growth (worst growth)")
    for entry in table:
        if "estimate_ss" in entry:
            print(f"{entry['row']:15} " + " ".join(
                f"{name}={entry['estimate_ss'][name]:.4g} ({entry['estimate_adverse'][name]:.4g})"
                for name in entry["estimate_ss"]))

    print(f"{batch.runs} runs, {batch.failed} failed, folder {out}")
    for failure in failures:
        print(f"failed: {failure}")
    for miss in misses:
        print(f"miss on the schematic: {miss}")
    for miss in estimated_misses:
        print(f"estimated miss after extraction: {miss}")
    for entry in table:
        if entry.get("binds"):
            print(f"{entry['row']} bound by {', '.join(entry['binds'])} beyond every locked corner")
    if not misses:
        print("no crossing misses a row on the schematic")
    if extracted and not estimated_misses:
        print("no estimated miss after extraction")
    return 1 if failures or misses else 0


if __name__ == "__main__":
    sys.exit(main())
