# ==========================================================================
# run.py  equation model against ngspice runs of the slewpad
# ==========================================================================

import argparse
import copy
import csv
import importlib.util
import json
import math
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from saaslewpadsizer import model, netlist, ngspice
from saaslewpadsizer import spec as limits
from saaslewpadsizer.ranges import check_ranges

ROOT    = Path(__file__).resolve().parents[2]
HERE    = Path(__file__).resolve().parent
LIMITS  = ROOT / "signoff" / "clkout_sky130.limits.toml"
CONFIG  = "signoff/clkout_sky130.toml"
SIZING  = ROOT / "doc" / "sizing-sky130-hand.json"    # the report's figures are of the hand sizing
DESIGN  = ROOT / "designs" / "sky130" / "sizing.json"  # the design that sign-off runs
DESIGNS = ROOT / "designs" / "sky130"
EDGE    = ROOT / "benches" / "edge.sp"
PACKAGE = ROOT / "benches" / "package.spice"
PLOT    = HERE / "prediction_check.png"

CORNERS       = ("tt", "ss", "ff")
BOUND         = 0.35     # model against simulation, of the simulated figure
SG13G2_BOUND  = 0.30     # under 1/3, so any prediction within it has its double and half outside
SIGNOFF_BOUND = 0.005    # project runner against sign-off
FINE_STEP     = 1e-12    # s, once at tt against the 5 ps step
TURN_ON       = 2.5e-9   # s after an input edge, the output devices' turn-on window
MAX_RUNS      = 27       # SKY130 bench runs, sign-off's three not counted
MODEL_RUNS    = 16       # small model runs, four a corner and one a changed ladder
SG13G2_RUNS   = 23       # bench runs with the four ladder variants
WORKERS       = 3

# Sizing variants at tt, for the spread that the optimiser screens. The ladder
# variants also part rise from fall and VDD from VSS, which the nominal sizing
# keeps nearly equal. The segment-count variants keep each total width. Their
# fingers stay clear of 3.01 to 3.3 um, where the kit's pfet_g5v0d10v5 (l = 0.5)
# draws up to 1.9 times the current per um of a 300 um device.
VARIANTS = {
    "n ladder 0.5 um": {"n_ladder": {"resistor_um": 0.5}},
    "n ladder 15 um":  {"n_ladder": {"resistor_um": 15.0}},
    "p ladder 1 um":   {"p_ladder": {"resistor_um": 1.0}},
    "p ladder 5 um":   {"p_ladder": {"resistor_um": 5.0}},
    "N = 3":           {"segments": 3, "pfet_segment": {"finger_um": 5.0, "fingers": 20},
                        "nfet_segment": {"finger_um": 100 / 12, "fingers": 4}},
    "N = 8":           {"segments": 8, "pfet_segment": {"finger_um": 2.5, "fingers": 15},
                        "nfet_segment": {"finger_um": 2.5, "fingers": 5}},
}

# SG13G2 variants at tt scale the sizing's own ladder resistors, so they suit any
# sizing of the kit. The short ladders part VDD from VSS (or the reverse) and
# the long ones part rise from fall.
SG13G2_LADDERS = {
    "n ladder / 8": ("n_ladder", 1 / 8),
    "n ladder x 2": ("n_ladder", 2),
    "p ladder / 8": ("p_ladder", 1 / 8),
    "p ladder x 2": ("p_ladder", 2),
}

EDGES = ("rise_ns", "fall_ns", "tplh_ns", "tphl_ns")
DIDT  = ("vdd_didt", "vss_didt", "ref_vdd_didt", "ref_vss_didt", "ratio", "vss_ratio")

# judged figures in groups, for the worst error of each
GROUPS = {"delay": ("tplh_ns", "tphl_ns"), "edge": ("rise_ns", "fall_ns"),
          "dI/dt": ("vdd_didt", "vss_didt", "ratio", "vss_ratio")}

# figures under the bound, and each one's counterpart for the swap
JUDGED = {"rise_ns": "fall_ns", "fall_ns": "rise_ns", "tplh_ns": "tphl_ns", "tphl_ns": "tplh_ns",
          "vdd_didt": "vss_didt", "vss_didt": "vdd_didt", "ratio": "vss_ratio", "vss_ratio": "ratio"}
SHOWN  = {"ref_vdd_didt": "ref_vss_didt", "ref_vss_didt": "ref_vdd_didt"}

# model figure names
PREDICTED = {"rise_ns": "rise_ns", "fall_ns": "fall_ns", "tplh_ns": "tplh_ns", "tphl_ns": "tphl_ns",
             "vdd_didt": "vdd_didt_ma_per_ns", "vss_didt": "vss_didt_ma_per_ns",
             "ref_vdd_didt": "ref_vdd_didt_ma_per_ns", "ref_vss_didt": "ref_vss_didt_ma_per_ns",
             "ratio": "ratio", "vss_ratio": "vss_ratio"}


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Design:
    """Netlists that sign-off reads and the sizing that they must be."""
    folder: Path
    sizing: Path


@dataclass(frozen=True)
class KitFiles:
    kit:       str
    limits:    Path
    config:    str
    sizing:    Path
    committed: bool     # sign-off reads the kit's committed netlists, else the study writes its own
    bound:     float
    plot:      Path
    runs:      int


SKY130 = Design(DESIGNS, DESIGN)

KITS = {
    "sky130": KitFiles("sky130", LIMITS, CONFIG, SIZING, True, BOUND, PLOT, MAX_RUNS),
    "sg13g2": KitFiles("sg13g2", ROOT / "signoff" / "clkout_sg13g2.limits.toml", "signoff/clkout_sg13g2.toml",
                       ROOT / "designs" / "sg13g2" / "sizing.json", False, SG13G2_BOUND,
                       HERE / "prediction_check_sg13g2.png", SG13G2_RUNS),
}


def kit_files(name):
    if name not in KITS:
        raise CheckError(f"unknown kit {name!r} (known: {', '.join(KITS)})")
    return KITS[name]


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _saturation():
    path = ROOT / "studies" / "segment_saturation" / "run.py"
    found = importlib.util.spec_from_file_location("segment_saturation_run", path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


saturation = _saturation()


# ==========================================================================
# Comparing
# ==========================================================================

def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CheckError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def error(predicted, simulated):
    """Relative error of a predicted figure, of the simulated one."""
    return _finite(predicted, "predicted figure") / _finite(simulated, "simulated figure") - 1


def trials(predicted, simulated, figure, counterpart):
    """Errors of the prediction, of it doubled and halved, and of its counterpart in its place."""
    value = predicted[figure]
    return {"error": error(value, simulated[figure]),
            "doubled": error(2 * value, simulated[figure]),
            "halved": error(value / 2, simulated[figure]),
            "swapped": error(predicted[counterpart], simulated[figure])}


def worst_errors(checks):
    """Largest |error| of each group over every case, with its case and figure.
    A tie keeps the first."""
    found = {}
    for group, figures in GROUPS.items():
        for name, (predicted, simulated) in checks.items():
            for figure in figures:
                if figure not in predicted or figure not in simulated:
                    raise CheckError(f"no {figure} in case {name}")
                value = error(predicted[figure], simulated[figure])
                if group not in found or abs(value) > abs(found[group][0]):
                    found[group] = (value, name, figure)
    return found


def caught(found, bound=BOUND):
    """Whether the prediction holds and each wrong one would not."""
    return {"holds": abs(found["error"]) <= bound,
            **{name: abs(found[name]) > bound for name in ("doubled", "halved", "swapped")}}


def coverage(checks, bound=BOUND):
    """For each judged figure, whether a doubled and a halved prediction fall outside
    the bound in every case where the prediction holds, and a swapped one in at least
    one such case. A case outside the bound is a miss of its own and tells a wrong
    model from a right one in no way. A swap can only be caught where the model
    parts the two counterparts."""
    if not checks:
        raise CheckError("no cases to judge")
    found = {}
    for figure, counterpart in JUDGED.items():
        verdicts = []
        for name, (predicted, simulated) in checks.items():
            for needed in (figure, counterpart):
                if needed not in predicted or needed not in simulated:
                    raise CheckError(f"no {needed} in case {name}")
            verdicts.append(caught(trials(predicted, simulated, figure, counterpart), bound))
        held = [verdict for verdict in verdicts if verdict["holds"]]
        found[figure] = {"doubled": all(verdict["doubled"] for verdict in held),
                         "halved":  all(verdict["halved"] for verdict in held),
                         "swapped": any(verdict["swapped"] for verdict in held)}
    return found


def signoff_gap(runner, signoff):
    """Largest relative difference of the runner's edge figures from sign-off's."""
    gaps = {}
    for figure in EDGES:
        if figure not in runner or figure not in signoff:
            raise CheckError(f"no {figure} to compare with sign-off")
        gaps[figure] = abs(error(runner[figure], signoff[figure]))
    return gaps


def read_values(path, corner):
    """Edge figures of one corner from sign-off's values.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as failure:
        raise CheckError(f"{path}: cannot read ({failure.strerror})") from None
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise CheckError(f"{path}: no row, where and value columns")

    found = {}
    for row in rows:
        if row["where"] != corner or row["row"] not in EDGES:
            continue
        if row["row"] in found:
            raise CheckError(f"{path}: {row['row']} twice at {corner}")
        try:
            found[row["row"]] = _finite(float(row["value"]), f"{path}: {row['row']}")
        except (TypeError, ValueError):
            raise CheckError(f"{path}: {row['row']} = {row['value']!r} is not a number") from None
    missing = [figure for figure in EDGES if figure not in found]
    if missing:
        raise CheckError(f"{path}: no {', '.join(missing)} at {corner}")
    return found


# ==========================================================================
# Decks
# ==========================================================================

def schematic(sizing, cell, design=SKY130):
    """The design's netlist of a cell, which must be the one the sizing gives."""
    path = design.folder / f"{cell}.spice"
    try:
        lines = path.read_text().rstrip("\n").split("\n")
    except OSError as failure:
        raise CheckError(f"{path}: cannot read ({failure.strerror})") from None
    if lines != "\n".join(netlist.cell_lines(sizing, cell)).rstrip("\n").split("\n"):
        raise CheckError(f"{path} is not the netlist of {shown(design.sizing)} (remake it with make netlists)")
    return lines


# cells behind each cell that the edge bench may instantiate, in deck order
EDGE_PARTS = {"slewpad": ("slewpad",), "clkout": ("slewpad", "decaptile", "clkout")}


def edge_cell(text=None):
    """The cell of the edge bench's one xdut line."""
    text = EDGE.read_text() if text is None else text
    found = re.findall(r"^xdut\s+in\s+pad\s+vddd\s+vssd\s+(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise CheckError(f"{EDGE} has {len(found)} xdut lines of the form 'xdut in pad vddd vssd CELL', not one")
    if found[0] not in EDGE_PARTS:
        raise CheckError(f"{EDGE} instantiates '{found[0]}' (known: {', '.join(EDGE_PARTS)})")
    return found[0]


def edge_lines(sizing, cell, committed, design=SKY130):
    """Netlist of the edge bench's cell and the cells inside it, from the design's
    files (checked against the sizing) or from the netlister."""
    lines = []
    for part in EDGE_PARTS[cell]:
        lines += schematic(sizing, part, design) if committed else netlist.cell_lines(sizing, part)
    return lines


def edge_deck(spec, corner, cell_lines, title):
    """benches/edge.sp behind the corner's header, as sign-off assembles it."""
    lines = EDGE.read_text().split("\n")
    body = "\n".join(lines[1:])
    if body.count(".include package.spice") != 1:
        raise CheckError(f"{EDGE} no longer includes package.spice once")
    body = body.replace(".include package.spice", f".include {PACKAGE}")
    head = f"* {title}\n" + ngspice.header(spec, corner) + ngspice.parameters(spec.corner(corner))
    return head + "\n".join(cell_lines) + "\n" + body


def didt_deck(spec, corner, cell_lines, cell, title, step=None, gear=False):
    """segment_saturation's dI/dt deck, on a finer largest step if given. Gear
    integration shows which 1 ps peaks are the trapezoidal rule's own ringing."""
    deck = saturation.didt_deck(spec, corner, cell_lines, cell, title)
    if step is None:
        return deck
    line = re.compile(r"^\.tran 5p (\S+) 0 5p$", re.M)
    if len(line.findall(deck)) != 1:
        raise CheckError("the dI/dt deck has no single .tran 5p line to refine")
    method = ".option method=gear\n" if gear else ""
    return line.sub(lambda found: f"{method}.tran {step:g} {found[1]} 0 {step:g}", deck)


def total_um(sizing, side):
    return sizing[side]["finger_um"] * sizing[side]["fingers"] * sizing["segments"]


def ladder_variants(sizing):
    """SG13G2 variants of a sizing, each ladder resistor scaled on a 1 nm grid."""
    found = {}
    for name, (side, factor) in SG13G2_LADDERS.items():
        length = netlist.lookup(sizing, side, "resistor_um")
        if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length):
            raise CheckError(f"sizing {side}.resistor_um must be a number, not {length!r}")
        found[name] = {side: {"resistor_um": round(length * factor, 3)}}
    return found


def variant(sizing, name, variants=None):
    """The sizing with one variant's changes, which must keep both total widths."""
    variants = VARIANTS if variants is None else variants
    if name not in variants:
        raise CheckError(f"no variant '{name}' (known: {', '.join(variants)})")
    changed = copy.deepcopy(sizing)
    for key, value in variants[name].items():
        if isinstance(value, dict):
            changed[key].update(value)
        else:
            changed[key] = value
    for side in ("pfet_segment", "nfet_segment"):
        if not math.isclose(total_um(changed, side), total_um(sizing, side), rel_tol=1e-9):
            raise CheckError(f"variant '{name}' has {total_um(changed, side):g} um of {side}, "
                             f"the sizing {total_um(sizing, side):g} um")
    return changed


# ==========================================================================
# Runs
# ==========================================================================

def fail(message):
    print(f"prediction_check: {message}", file=sys.stderr)
    sys.exit(1)


def simulate(batch, spec, sizing, design, variants=None, where=SKY130):
    """Bench runs of the base sizing, its variants and, for the comparison with
    sign-off, the design's own netlists in where."""
    variants = VARIANTS if variants is None else variants
    cells = {cell: netlist.cell_lines(sizing, cell) for cell in ("slewpad", "refpad")}
    bench_cell = edge_cell()
    edge_cells = edge_lines(sizing, bench_cell, committed=False)
    jobs = []
    for corner in CORNERS:
        jobs.append(((corner, "edge"), edge_deck(spec, corner, edge_cells, f"prediction_check edge, {corner}"),
                     EDGES, None))
        for cell in cells:
            jobs.append(((corner, cell), didt_deck(spec, corner, cells[cell], cell, f"prediction_check {cell}, {corner}"),
                         ("tplh_ns", "tphl_ns"), saturation.STEP))
    for cell in cells:
        jobs.append((("tt", f"{cell} fine"), didt_deck(spec, "tt", cells[cell], cell,
                                                       f"prediction_check {cell} on 1 ps, tt", FINE_STEP),
                     ("tplh_ns", "tphl_ns"), FINE_STEP))
    jobs.append((("tt", "slewpad gear"), didt_deck(spec, "tt", cells["slewpad"], "slewpad",
                                                   "prediction_check slewpad on 1 ps with gear, tt", FINE_STEP, True),
                 ("tplh_ns", "tphl_ns"), FINE_STEP))
    for name in variants:
        changed = variant(sizing, name, variants)
        jobs.append(((name, "edge"), edge_deck(spec, "tt", edge_lines(changed, bench_cell, committed=False),
                                               f"prediction_check {name} edge, tt"), EDGES, None))
        jobs.append(((name, "slewpad"), didt_deck(spec, "tt", netlist.cell_lines(changed, "slewpad"), "slewpad",
                                                  f"prediction_check {name}, tt"), ("tplh_ns", "tphl_ns"),
                     saturation.STEP))

    # sign-off's counterpart runs the same files as sign-off
    design_cells = edge_lines(design, bench_cell, committed=True, design=where)
    for corner in CORNERS:
        jobs.append(((corner, "design edge"), edge_deck(spec, corner, design_cells,
                                                        f"prediction_check committed design edge, {corner}"),
                     EDGES, None))

    first = batch.runs + 1
    results = batch.run((key, deck, figures) for key, deck, figures, step in jobs)
    rows = {}
    for index, ((key, found), (_, _, _, step)) in enumerate(zip(results, jobs)):
        if isinstance(found, Exception):
            fail(f"{key}: {found}")
        folder = batch.root / f"run_{first + index:04d}"
        row = {"run": folder.name, **found}
        if step is not None:
            corner = "tt" if key[0] in variants else key[0]
            windows = saturation.windows(spec.corner(corner))[0]
            try:
                row["probes"] = saturation.measure(folder / saturation.DATA_FILE, windows, step)
                if step != saturation.STEP:
                    row["probes_5ps"] = saturation.measure(folder / saturation.DATA_FILE, windows, saturation.STEP)
                else:
                    row["sources"] = sources(folder / saturation.DATA_FILE, windows)
            except saturation.MeasureError as failure:
                fail(f"{key}: {failure}")
        rows[key] = row
    return rows


def sources(path, windows):
    """The rest of the cell (port less output devices) over both edges, and the output
    devices over their own turn-on, each peak with its time after the input edge."""
    edges = [start + saturation.LEAD for start, end in windows]
    found = {}
    parts = (("rest_vdd", "rvdd", windows), ("rest_vss", "rvss", windows),
             ("p_turn_on", "ovdd", [(edges[0], edges[0] + TURN_ON)]),
             ("n_turn_on", "ovss", [(edges[1], edges[1] + TURN_ON)]))
    for name, probe, spans in parts:
        measured = saturation.measure(path, spans, names=(probe,))[probe]
        index = measured["didt"].index(measured["peak_didt"])
        edge = index if len(spans) == 2 else (0 if probe == "ovdd" else 1)
        found[name] = (measured["peak_didt"] * 1e-6, ("rise", "fall")[edge], measured["didt_time"][index] - edges[edge])
    return found


def simulated_figures(rows, corner, edge_key, slewpad_key, refpad_key):
    slew = rows[slewpad_key]["probes"]
    ref = rows[refpad_key]["probes"]
    found = {figure: rows[edge_key][figure] for figure in EDGES}
    found.update({
        "vdd_didt": slew["ivdd"]["peak_didt"] * 1e-6,
        "vss_didt": slew["ivss"]["peak_didt"] * 1e-6,
        "ref_vdd_didt": ref["ivdd"]["peak_didt"] * 1e-6,
        "ref_vss_didt": ref["ivss"]["peak_didt"] * 1e-6,
    })
    found["ratio"] = found["vdd_didt"] / found["ref_vdd_didt"]
    found["vss_ratio"] = found["vss_didt"] / found["ref_vss_didt"]
    return found


def only_missed_rows(returncode, stdout, stderr):
    """Whether sign-off ended with 1 for a row outside its limit alone, which still
    leaves every figure in values.csv."""
    if returncode != 1 or stderr.strip() or not re.search(r"^row \S+, missed on the schematic", stdout, re.M):
        return False
    return not re.search(r"error|fail|crash|time-out|timed out|cannot|could not", stdout, re.I)


def signoff_edges(corner, config=CONFIG, root=ROOT, out=None):
    out = Path(out or f"/tmp/pc_{corner}")
    command = ["signoff", "sim", config, "edge", "--corner", corner, "--schematic", "--out", str(out)]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("signoff is not installed") from None
    if done.returncode != 0 and not only_missed_rows(done.returncode, done.stdout, done.stderr):
        raise CheckError(f"{' '.join(command)} ended with {done.returncode}: {done.stderr.strip()[-300:]}")
    return " ".join(command), read_values(out / "spec" / "values.csv", corner)


# ==========================================================================
# Tables
# ==========================================================================

def markdown(head, body):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return "\n".join(lines + ["| " + " | ".join(cells) + " |" for cells in body])


def percent(value):
    return f"{round(value * 100):+d}"


def number(value):
    return f"{value:.4f}" if value < 1 else f"{value:.3g}" if value >= 100 else f"{value:.2f}"


def comparison_table(predicted, simulated, bound=BOUND):
    body = []
    for figure in (*JUDGED, *SHOWN):
        counterpart = JUDGED.get(figure) or SHOWN[figure]
        found = trials(predicted, simulated, figure, counterpart)
        verdict = caught(found, bound)
        marks = " ".join(name for name in ("doubled", "halved", "swapped") if not verdict[name])
        status = ("within" if verdict["holds"] else "outside") if figure in JUDGED else "shown"
        body.append([figure, number(predicted[figure]), number(simulated[figure]), percent(found["error"]),
                     percent(found["doubled"]), percent(found["halved"]), percent(found["swapped"]),
                     status + (f", not caught: {marks}" if marks else "")])
    head = ["Figure", "Model", "ngspice", "Error %", "x2 %", "x1/2 %", "Swapped %", "Verdict"]
    return markdown(head, body)


def case_table(checks, figures):
    """Some figures of every case, model against ngspice."""
    body = []
    for name, (predicted, simulated) in checks.items():
        body.append([name] + [f"{number(predicted[figure])} / {number(simulated[figure])} "
                              f"({percent(error(predicted[figure], simulated[figure]))})" for figure in figures])
    return markdown(["Case", *(f"{figure}, model / ngspice (error %)" for figure in figures)], body)


def signoff_root(files, sizing, sizing_path, folder):
    """A project root for sign-off that holds the kit's configuration and limits, the
    edge bench and the sizing's own netlists, so that nothing is written under designs/."""
    folder = Path(folder)
    netlists = folder / "designs" / files.kit
    for part in ("signoff", "benches"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    netlists.mkdir(parents=True, exist_ok=True)
    for path in (ROOT / files.config, files.limits, EDGE, PACKAGE):
        shutil.copy(path, folder / path.relative_to(ROOT))
    for cell in netlist.CELLS:
        netlist.write(sizing, cell, netlists)
    return Design(netlists, Path(sizing_path))


def plot(checks, path, variants=VARIANTS, bound=BOUND, kit="sky130"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figures = list(JUDGED)
    figure, axes = pyplot.subplots(figsize=(8.4, 4.4), dpi=100)
    width = 0.8 / len(checks)
    for offset, (name, (predicted, simulated)) in enumerate(checks.items()):
        values = [error(predicted[item], simulated[item]) * 100 for item in figures]
        axes.bar([index + offset * width for index in range(len(figures))], values, width,
                 label=f"{name} at tt" if name in variants else name)
    for level in (-bound, bound):
        axes.axhline(level * 100, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks([index + 0.4 - width / 2 for index in range(len(figures))])
    axes.set_xticklabels(figures, rotation=30, fontsize=7)
    axes.set_ylabel(f"model error, % (bound {bound * 100:.0f} %)")
    if kit != "sky130":
        axes.set_title(kit, fontsize=9)
    axes.grid(axis="y", alpha=0.3)
    axes.legend(fontsize=6, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    figure.tight_layout()
    figure.savefig(path)


# ==========================================================================
# Study
# ==========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="equation model against ngspice runs of the slewpad")
    parser.add_argument("--kit", default="sky130", help="sky130 (default) or sg13g2")
    parser.add_argument("--sizing", help="base sizing, default the kit's own (SKY130's hand sizing)")
    parser.add_argument("--out", help="run folder, default a fresh one under /tmp")
    parser.add_argument("--plot", help="plot file, default the kit's beside this script")
    args = parser.parse_args(argv)

    try:
        files = kit_files(args.kit)
    except CheckError as failure:
        fail(str(failure))
    sizing_path = Path(args.sizing) if args.sizing else files.sizing
    plot_path = Path(args.plot) if args.plot else files.plot
    spec = limits.load(files.limits)
    try:
        sizing = netlist.load_sizing(sizing_path)
        if sizing.get("kit") != files.kit:
            raise CheckError(f"{sizing_path} is a sizing of kit {sizing.get('kit')!r}, not {files.kit}")
        if files.committed:
            design, variants = netlist.load_sizing(DESIGN), VARIANTS
        else:
            design, variants = check_ranges(sizing), ladder_variants(sizing)

            # the variants must stay inside the kit's ranges too
            for name in variants:
                check_ranges(variant(sizing, name, variants))
    except (CheckError, netlist.SizingError) as failure:
        fail(str(failure))
    root = Path(args.out) if args.out else Path(tempfile.mkdtemp(prefix="prediction_check_"))
    if root.exists() and any(root.iterdir()):
        fail(f"{root} is not empty")
    print(f"runs in {root}, {files.kit}, sizing {sizing_path}")
    where = SKY130 if files.committed else signoff_root(files, sizing, sizing_path, root / "signoff_root")

    # benches
    batch = ngspice.Batch(root / "bench", WORKERS, files.runs, kit=files.kit)
    try:
        rows = simulate(batch, spec, sizing, design, variants, where)
    except (CheckError, netlist.SizingError) as failure:
        fail(str(failure))

    # model
    runner = ngspice.Batch(root / "model", WORKERS, MODEL_RUNS, kit=files.kit)
    try:
        predicted = {corner: model.predict(sizing, spec, corner, runner) for corner in CORNERS}
        for name in variants:
            predicted[name] = model.predict(variant(sizing, name, variants), spec, "tt", runner)
    except (model.ModelError, netlist.SizingError, ngspice.RunError) as failure:
        fail(f"model: {failure}")
    terms = predicted
    predicted = {name: {figure: found[source] for figure, source in PREDICTED.items()}
                 for name, found in predicted.items()}

    # model against the benches
    checks = {corner: (predicted[corner], simulated_figures(rows, corner, (corner, "edge"), (corner, "slewpad"),
                                                           (corner, "refpad")))
              for corner in CORNERS}
    for name in variants:
        checks[name] = (predicted[name], simulated_figures(rows, "tt", (name, "edge"), (name, "slewpad"),
                                                           ("tt", "refpad")))
    missed = []
    for name, (found, simulated) in checks.items():
        print(f"\n{name}\n")
        print(comparison_table(found, simulated, files.bound))
        missed += [f"{name} {figure}" for figure in JUDGED
                   if not caught(trials(found, simulated, figure, JUDGED[figure]), files.bound)["holds"]]

    print("\nedge figures of every case\n")
    print(case_table(checks, EDGES))
    print("\ndI/dt figures (mA/ns) and ratios of every case\n")
    print(case_table(checks, GROUPS["dI/dt"]))
    print("\nworst error of each group\n")
    worst = worst_errors(checks)
    print(markdown(["Group", "Worst error %", "Case", "Figure"],
                   [[group, percent(value), name, figure] for group, (value, name, figure) in worst.items()]))

    # wrong predictions that the bound catches
    print(f"\nwrong predictions outside {files.bound * 100:.0f} %: doubled and halved in every case "
          f"within the bound, swapped in at least one of them\n")
    covered = coverage(checks, files.bound)
    print(markdown(["Figure", "Doubled", "Halved", "Swapped"],
                   [[figure, *("caught" if found[name] else "not caught" for name in ("doubled", "halved", "swapped"))]
                    for figure, found in covered.items()]))
    missed += [f"{figure} {name} not caught" for figure, found in covered.items()
               for name in ("doubled", "halved", "swapped") if not found[name]]

    # where the port peaks come from
    print("\nport peaks, their sources and the model's terms, mA/ns (ns after the input edge)\n")
    body = []
    for name, corner, key in (*((corner, corner, (corner, "slewpad")) for corner in CORNERS),
                              *((name, "tt", (name, "slewpad")) for name in variants)):
        row = rows[key]
        model_terms = terms[name]
        for port, probe in (("VDD", "ivdd"), ("VSS", "ivss")):
            measured = row["probes"][probe]
            index = measured["didt"].index(measured["peak_didt"])
            edges = [start + saturation.LEAD for start, end in saturation.windows(spec.corner(corner))[0]]
            rest = row["sources"][f"rest_{probe[1:]}"]
            turn_on = row["sources"]["p_turn_on" if port == "VDD" else "n_turn_on"]
            kind = "p" if port == "VDD" else "n"
            body.append([name, port, row["run"],
                         f"{measured['peak_didt'] * 1e-6:.2f} ({('rise', 'fall')[index]} "
                         f"+{(measured['didt_time'][index] - edges[index]) * 1e9:.2f})",
                         f"{rest[0]:.2f} ({rest[1]} +{rest[2] * 1e9:.2f})",
                         f"{turn_on[0]:.2f} ({turn_on[1]} +{turn_on[2] * 1e9:.2f})",
                         f"{model_terms['turnoff_rise_didt_ma_per_ns']:.2f}",
                         f"{model_terms['turnoff_fall_didt_ma_per_ns']:.2f}",
                         f"{model_terms[f'segment_{kind}_didt_ma_per_ns']:.2f}"])
    print(markdown(["Case", "Port", "Run", "Port peak", "Rest of the cell", "Output turn-on",
                    "Model turn-off, rise", "Model turn-off, fall", "Model first segment"], body))

    # runner against sign-off
    print("\nrunner against sign-off\n")
    body = []
    for corner in CORNERS:
        try:
            if files.committed:
                command, signoff = signoff_edges(corner)
            else:
                command, signoff = signoff_edges(corner, files.config, root / "signoff_root",
                                                 root / "signoff" / corner)
            gaps = signoff_gap(rows[(corner, "design edge")], signoff)
        except CheckError as failure:
            fail(str(failure))
        for figure in EDGES:
            body.append([corner, figure, rows[(corner, "design edge")]["run"],
                         f"{rows[(corner, 'design edge')][figure]:.6g}", f"{signoff[figure]:.6g}",
                         f"{gaps[figure] * 100:.3f}"])
            if gaps[figure] > SIGNOFF_BOUND:
                missed.append(f"{corner} {figure} against sign-off")
        print(command)
    print()
    print(markdown(["Corner", "Figure", "Run", "Runner", "Sign-off", "Difference %"], body))

    # derivative step
    print("\n5 ps against 1 ps at tt\n")
    body = []
    edges = [start + saturation.LEAD for start, end in saturation.windows(spec.corner("tt"))[0]]
    for cell, key, method, simulator in (("slewpad", "slewpad", "trap", "5 ps"), ("slewpad", "slewpad fine", "trap", "1 ps"),
                                         ("slewpad", "slewpad gear", "gear", "1 ps"), ("refpad", "refpad", "trap", "5 ps"),
                                         ("refpad", "refpad fine", "trap", "1 ps")):
        row = rows[("tt", key)]
        for probe in saturation.PROBES:
            reference = rows[("tt", cell)]["probes"][probe]["peak_didt"]
            for step, found in (("5 ps", row.get("probes_5ps")), ("1 ps", row["probes"] if "probes_5ps" in row else None),
                                ("5 ps", row["probes"] if "probes_5ps" not in row else None)):
                if found is None:
                    continue
                index = found[probe]["didt"].index(found[probe]["peak_didt"])
                after = found[probe]["didt_time"][index] - edges[index]
                body.append([cell, probe, row["run"], method, simulator, step,
                             f"{found[probe]['peak_didt'] * 1e-6:.2f}", f"{('rise', 'fall')[index]} +{after * 1e9:.3f}",
                             percent(reference / found[probe]["peak_didt"] - 1)])
    print(markdown(["Cell", "Probe", "Run", "Integration", "Largest step", "Derivative step", "Peak mA/ns",
                    "At, ns after the input edge", "5 ps figure against this %"], body))

    results = {"kit": files.kit, "sizing": str(sizing_path), "bound": files.bound,
               "runs": {f"{key[0]} {key[1]}": row for key, row in rows.items()},
               "checks": {name: {"model": found, "ngspice": simulated} for name, (found, simulated) in checks.items()},
               "worst": {group: {"error": value, "case": name, "figure": figure}
                         for group, (value, name, figure) in worst.items()},
               "model_terms": terms,
               "bench_runs": batch.runs, "model_runs": runner.runs, "missed": missed}
    (root / "results.json").write_text(json.dumps(results, indent=1))
    plot(checks, plot_path, variants, files.bound, files.kit)
    print(f"\nwrote {plot_path} and {root / 'results.json'} ({batch.runs} bench runs, {runner.runs} model runs, "
          f"3 sign-off runs)")

    if missed:
        print(f"outside the bound: {', '.join(missed)}")
        return 1
    print(f"every judged figure within {files.bound * 100:.0f} % and the runner within "
          f"{SIGNOFF_BOUND * 100:.1f} % of sign-off")
    return 0


if __name__ == "__main__":
    sys.exit(main())
