# ==========================================================================
# paramnet.py  parameterised netlists and batched bench decks
# ==========================================================================

import copy
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import netlist, ngspice
from .kits import kit as find_kit
from .ngspice import ROOT, BudgetError, RunError

MARK    = "optimiser candidate"
END     = "optimiser batch end"
PREFIX  = "opt_"
JOINED  = "1m"
APART   = "1T"

# instance, its value, and the .param that carries it; a {} takes the instance name's groups
RULES = {
    "slewpad": (
        (r"Xmp\d+", "m", "pfingers"),
        (r"Xmn\d+", "m", "nfingers"),
        (r"Xrp\d+", "l", "pladder"),
        (r"Xrn\d+", "l", "nladder"),
        (r"X(pen|pdrv|yb|ndrv)([pn])", "w", "{}{}_w"),
        (r"Xmpu\d+", "w", "pullup_w"),
        (r"Xmpd\d+", "w", "pulldown_w"),
    ),
    "refpad": (
        (r"Xmp", "m", "ref_pm"),
        (r"Xmn", "m", "ref_nm"),
        (r"X([pn])chain(\d+)([pn])", "w", "ref_{}chain{}{}_w"),
    ),
}

# bench, cells and printed figures
BENCHES = {
    "edge":  (("slewpad", "decaptile", "clkout"), ("rise_ns", "fall_ns", "tplh_ns", "tphl_ns")),
    "dc":    (("slewpad", "decaptile", "clkout"), ("voh_drop_v", "vol_v")),
    "droop": (("slewpad", "decaptile", "clkout"), ("droop_pct",)),
    "pdn":   (("slewpad", "decaptile", "clkout"), ("resonance_mhz",)),
    "didt":  (("slewpad", "refpad"), ("slew_vdd_didt", "slew_vss_didt", "ref_vdd_didt", "ref_vss_didt",
                                      "ratio", "vss_ratio")),
}


class ParamError(ValueError):
    pass


# ==========================================================================
# Netlists with .param sizes
# ==========================================================================

def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ParamError(f"{where}: {text!r} is not a number") from None


def _format(value):
    return f"{value:.10g}"


def _sized(text, where):
    """A card's number and the factor that its unit suffix stands for."""
    if text.endswith("u"):
        return _number(text[:-1], where), "*1e-6"
    return _number(text, where), ""


def _fingered(words, key, name, finger_most_um):
    """Words of a card that states ng: the count or the width carries the parameter and the
    other follows it, so one netlist text holds every candidate."""
    where = words[0]
    found = {word.split("=", 1)[0]: index for index, word in enumerate(words) if "=" in word}
    width, scale = _sized(words[found["w"]].split("=", 1)[1], where)
    count = _number(words[found["ng"]].split("=", 1)[1], where)
    if key == "m":
        # output fingers: ng carries the count, w the count times one finger
        words[found["ng"]] = f"ng={{{name}}}"
        words[found["w"]] = f"w={{{name}*{_format(width / count)}{scale}}}"
        return count
    if key != "w":
        value, scale = _sized(words[found[key]].split("=", 1)[1], where)
        words[found[key]] = f"{key}={{{name}{scale}}}"
        return value
    words[found["w"]] = f"w={{{name}{scale}}}"
    if finger_most_um:
        words[found["ng"]] = f"ng={{max(1, ceil({name}/{_format(finger_most_um)} - 1e-6))}}"
    return width


def parameterise(lines, rules, finger_most_um=0.0):
    """Lines with each ruled instance value replaced by {opt_name}, and the values taken.
    Instances that share a parameter must share a value."""
    values = {}
    out = []
    for line in lines:
        words = line.split()
        rule = None
        if words and words[0].startswith("X"):
            for pattern, key, name in rules:
                match = re.fullmatch(pattern, words[0])
                if match:
                    rule = (key, PREFIX + name.format(*match.groups()))
                    break
        if rule is None:
            out.append(line)
            continue

        key, name = rule
        found = [index for index, word in enumerate(words) if word.startswith(key + "=")]
        if len(found) > 1:
            raise ParamError(f"{words[0]}: '{key}=' twice")
        if any(word.startswith("ng=") for word in words):
            if not any(word.startswith("w=") for word in words) or (key != "m" and not found):
                raise ParamError(f"{words[0]}: no '{key}=' or 'w=' to carry a parameter")
            value = _fingered(words, key, name, finger_most_um)
        elif found:
            value, scale = _sized(words[found[0]].split("=", 1)[1], words[0])
            words[found[0]] = f"{key}={{{name}{scale}}}"
        elif key == "m":
            value = 1.0
            words.append(f"m={{{name}}}")
        else:
            raise ParamError(f"{words[0]}: no '{key}=' to carry a parameter")
        if name in values and values[name] != value:
            raise ParamError(f"{name}: {_format(values[name])} and {_format(value)} on one parameter")
        values[name] = value
        out.append(" ".join(words))
    return out, values


def clkout_lines(units_most):
    """clkout with units_most repeated decaptile instances, tile i joined through
    1 mOhm when opt_units >= i and 1 TOhm otherwise."""
    if isinstance(units_most, bool) or not isinstance(units_most, int) or units_most < 1:
        raise ParamError(f"unit count must be a whole number of at least 1, not {units_most!r}")
    lines = [f"* clkout for the optimiser, up to {units_most} decaptile cells joined by {PREFIX}units",
             "", ".subckt clkout IN PAD VDD VSS", "Xslewpad IN PAD VDD VSS slewpad"]
    for index in range(1, units_most + 1):
        lines += [f"Rjoin{index} VDD unit{index} {{({PREFIX}units >= {index}) ? {JOINED} : {APART}}}",
                  f"Xdecap{index} unit{index} VSS decaptile"]
    return lines + [".ends", ""]


def searched_cf(sizing):
    """slewpad's lines for a sizing whose ladder Cf is a search variable, and the Cf values.

    Every candidate of such a search shares one netlist shape: each Cf MIM is written at
    the side opt_pcf or opt_ncf (the kit's least side where it is zero) and joined to its
    gate node through 1 mOhm when the side is above zero and 1 TOhm otherwise, as the
    optimiser's clkout joins its tiles."""
    widest = copy.deepcopy(sizing)
    values = {}
    kit = sizing.get("kit", "")
    drawn = netlist.cf_drawn(kit)
    least = netlist.MIM[kit]["least_um"] if kit in netlist.MIM else 0
    scale = "*1e-6" if find_kit(kit).units else ""
    for side in "pn":
        ladder = widest.get(f"{side}_ladder", {})
        if isinstance(ladder, dict) and ladder.pop("cf_searched", False):
            values[side] = float(netlist.cf_side(sizing, side) or 0.0)
            ladder["cf_fF"] = max(drawn)
    lines = []
    for line in netlist.cell_lines(widest, "slewpad", straight=True):
        words = line.split()
        kind = words[0][3] if words and re.fullmatch(r"Xcf[pn]\d+", words[0]) else None
        if kind not in values:
            lines.append(line)
            continue
        name = f"{PREFIX}{kind}cf"
        joined = f"{words[0][1:]}_join"
        size = f"{{max({name}, {least:g}){scale}}}"
        lines.append(f"R{words[0][1:]} {words[1]} {joined} {{({name} > 0) ? {JOINED} : {APART}}}")
        rest = [word for word in words[4:] if not word.startswith(("w=", "l="))]
        lines.append(" ".join([words[0], joined, *words[2:4], f"w={size}", f"l={size}", *rest]))
    return lines, {f"{PREFIX}{side}cf": value for side, value in values.items()}


def cells(sizing, names, units_most):
    """Netlist text of the cells with .param sizes, and the values of this sizing."""
    text, values = [], {}
    finger_most = find_kit(sizing.get("kit", "")).finger_most_um
    for name in names:
        if name == "slewpad" and any(isinstance(sizing.get(f"{side}_ladder"), dict)
                                     and sizing[f"{side}_ladder"].get("cf_searched") for side in "pn"):
            lines, found = searched_cf(sizing)
            lines, more = parameterise(lines, RULES[name], finger_most)
            text += [line for line in lines if not line.startswith("*")]
            values.update(found)
            values.update(more)
        elif name == "clkout":
            units = netlist.decap_tiles(sizing)
            if units > units_most:
                raise ParamError(f"{units} decap units, above the {units_most} of the parameterised clkout")
            text += clkout_lines(units_most)
            values[PREFIX + "units"] = float(units)
        elif name in RULES:
            lines, found = parameterise(netlist.cell_lines(sizing, name, straight=True), RULES[name], finger_most)

            # the generated head names the sizes, which now differ from candidate to candidate
            text += [line for line in lines if not line.startswith("*")]
            values.update(found)
        else:
            text += netlist.cell_lines(sizing, name)
    return "\n".join(text) + "\n", values


# ==========================================================================
# Batched decks
# ==========================================================================

CONTROL = re.compile(r"^\s*\.control\b.*?^\s*\.endc\b[^\n]*\n?", re.S | re.M | re.I)


def bench_text(bench):
    """The bench deck after its title line, with package.spice at its full path."""
    path = ROOT / "benches" / f"{bench}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamError(f"cannot read {path}: {error.strerror}") from None
    body = "\n".join(text.split("\n")[1:])
    if body.count(".include package.spice") != 1:
        raise ParamError(f"{path} does not include package.spice once")
    return body.replace(".include package.spice", f".include {ROOT / 'benches' / 'package.spice'}")


def bench_body(bench):
    """The bench without its .control block and .end, and the block's lines."""
    path = ROOT / "benches" / f"{bench}.sp"
    body = bench_text(bench)
    blocks = CONTROL.findall(body)
    if len(blocks) != 1:
        raise ParamError(f"{path} has {len(blocks)} .control blocks, not one")
    control = [line for line in blocks[0].split("\n")
               if line.strip() and not line.strip().lower().startswith((".control", ".endc"))
               and not ngspice.THREADS.fullmatch(line)]
    rest = [line for line in CONTROL.sub("", body).split("\n") if line.strip().lower() != ".end"]
    return "\n".join(rest), control


def _corner(spec, corner):
    return spec.corner(corner) if isinstance(corner, str) else corner


def plain_deck(spec, corner, bench, sizing):
    """The bench on the sizing's own netlists, as sign-off runs it on the schematic."""
    names, _ = BENCHES[bench]
    corner = _corner(spec, corner)
    lines = [f"* optimiser {bench}, {corner.name}, one sizing",
             ngspice.header(spec, corner) + ngspice.parameters(corner)]
    for cell in names:
        lines += netlist.cell_lines(sizing, cell)
    return "\n".join(lines) + "\n" + bench_text(bench)


def deck(title, header, netlist_text, body, control, candidates):
    """One deck that runs the bench's control lines once a candidate; candidates are
    dicts of .param values over the same names, the first set as the deck's own."""
    if not candidates:
        raise ParamError("a batch needs at least one candidate")
    names = sorted(candidates[0])
    for values in candidates:
        if sorted(values) != names:
            raise ParamError("the candidates of one batch must set the same parameters")

    lines = [f"* {title}", header, *(f".param {name}={_format(candidates[0][name])}" for name in names),
             netlist_text, body.rstrip(), "", ".control", "set num_threads=1"]

    # Plots are destroyed after each candidate, so a failed analysis leaves no figure behind.
    for index, values in enumerate(candidates, start=1):
        lines.append(f"echo {MARK} {index}")
        if index > 1:
            lines += [f"alterparam {name} = {_format(values[name])}" for name in names]
            lines.append("reset")
        lines += control
        lines.append("destroy all")
    lines += [f"echo {END}", ".endc", ".end", ""]
    return "\n".join(lines)


def split(text, count, figures):
    """Figures of each candidate from a batch log, or a RunError for each one whose
    section holds an error line or misses a figure."""
    lines = text.split("\n")
    marks = [index for index, line in enumerate(lines) if line.strip().startswith(MARK)]
    numbers = [lines[index].strip()[len(MARK):].strip() for index in marks]
    if numbers != [str(number) for number in range(1, count + 1)]:
        raise RunError(f"the log holds candidate marks {', '.join(numbers) or 'none'} for {count} candidates")
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(ends) != 1 or ends[0] < marks[-1]:
        raise RunError("the log has no end of the batch after the last candidate")

    # before the first candidate, the deck itself
    for line in lines[:marks[0]]:
        if ngspice.ERROR.search(line):
            raise RunError(f"ngspice: {line.strip()[:200]}")
    for line in lines[ends[0] + 1:]:
        if ngspice.ERROR.search(line):
            raise RunError(f"ngspice after the last candidate: {line.strip()[:200]}")

    found = []
    bounds = marks + [ends[0]]
    for number in range(count):
        section = "\n".join(lines[bounds[number] + 1:bounds[number + 1]])
        try:
            found.append(ngspice.parse(section, figures))
        except RunError as error:
            found.append(RunError(f"candidate {number + 1}: {error}"))
    return found


def run_batch(text, folder, count, figures, kit):
    """Runs one batched deck; a list of count results, each figures or a RunError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(ngspice.init(kit))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))

    # One stream, so each message lands in its candidate's section.
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=ngspice.HANG_SECONDS)
    except subprocess.TimeoutExpired:
        return [RunError(f"{folder}: ngspice still running after {ngspice.HANG_SECONDS} s")] * count
    except FileNotFoundError:
        raise RunError("ngspice is not installed") from None
    (folder / "run.log").write_text(done.stdout)

    if done.returncode != 0:
        first = next((line.strip()[:200] for line in done.stdout.split("\n") if ngspice.ERROR.search(line)),
                     "no error line")
        return [RunError(f"{folder}: ngspice exit code {done.returncode} ({first})")] * count
    try:
        found = split(done.stdout, count, figures)
    except RunError as error:
        return [RunError(f"{folder}: {error}")] * count
    return [RunError(f"{folder}: {result}") if isinstance(result, Exception) else result for result in found]


# ==========================================================================
# Runner
# ==========================================================================

@dataclass
class Job:
    """A single deck (count None, figures of the deck) or a batch of count candidates."""
    key: object
    text: str
    figures: tuple
    count: int | None = None


class Runner:
    """Every ngspice process of a search, one folder a run (root/run_0001, ...), bounded by a count."""

    def __init__(self, root, workers, max_runs, kit, log=None):
        self.root = Path(root)
        self.workers = max(1, int(workers))
        self.max_runs = max_runs
        self.kit = kit
        self.log = log
        self.runs = 0
        self.failed = 0
        self.failed_candidates = 0
        self._lock = threading.Lock()

    def _one(self, number, job):
        folder = self.root / f"run_{number:04d}"
        if job.count is None:
            try:
                return ngspice.run(job.text, folder, job.figures, kit=self.kit)
            except RunError as error:
                with self._lock:
                    self.failed += 1
                return error
        found = run_batch(job.text, folder, job.count, job.figures, self.kit)
        bad = sum(isinstance(result, Exception) for result in found)
        with self._lock:
            if bad == job.count:
                self.failed += 1
            self.failed_candidates += bad
        return found

    def run(self, jobs, notes=None):
        """Results of each job in order; raises BudgetError before any run past the bound."""
        jobs = list(jobs)
        if self.runs + len(jobs) > self.max_runs:
            raise BudgetError(f"{len(jobs)} more runs would pass the bound of {self.max_runs} ({self.runs} used)")
        first = self.runs + 1
        self.runs += len(jobs)
        if self.log and notes:
            for offset, note in enumerate(notes):
                self.log(f"{note}, run {first + offset} of {self.max_runs}")
        with ThreadPoolExecutor(self.workers) as pool:
            futures = [pool.submit(self._one, first + index, job) for index, job in enumerate(jobs)]
            return [(job.key, future.result()) for job, future in zip(jobs, futures)]

    # model runs pass through here, so they count against the same bound
    def run_decks(self, jobs):
        return self.run([Job(key, deck, tuple(figures)) for key, deck, figures in jobs])


# ==========================================================================
# Bench decks of many sizings
# ==========================================================================

def bench_jobs(spec, corner, bench, sizings, units_most, title=""):
    """Jobs for the sizings at one corner, one batch for each netlist shape; each job's
    key lists the indices of its sizings."""
    names, figures = BENCHES[bench]
    corner = _corner(spec, corner)
    header = ngspice.header(spec, corner) + ngspice.parameters(corner)
    body, control = bench_body(bench)
    groups = {}
    for index, sizing in enumerate(sizings):
        text, values = cells(sizing, names, units_most)
        groups.setdefault(text, []).append((index, values))
    jobs = []
    for text, members in groups.items():
        heading = f"optimiser {bench}, {corner.name}, {len(members)} candidates{', ' + title if title else ''}"
        jobs.append(Job([index for index, _ in members],
                        deck(heading, header, text, body, control, [values for _, values in members]),
                        figures, len(members)))
    return jobs

