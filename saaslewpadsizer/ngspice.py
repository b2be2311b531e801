# ==========================================================================
# ngspice.py  corner headers and batch runs of ngspice
# ==========================================================================

import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .spec import TYPICAL, Spec

ROOT = Path(__file__).resolve().parent.parent

# only against a hung process, never a design limit
HANG_SECONDS = 1800

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE  = re.compile(r"^\s*(?:[a-z]+\d*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR  = re.compile(r"\bError\b|\bERROR\b|error:|\bFatal\b|\bmeas\w*\s.*\bfailed\b|^\s*\w+\s*=\s*failed\s*$|"
                    r"no such vector|is not available or has zero length|doAnalyses|Timestep too small|"
                    r"simulation\(s\) aborted|Unable to open|Undefined parameter|no such command|"
                    r"instance line, ignored|unknown subckt|Unknown device type")
THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.M)
CONTROL = re.compile(r"^\s*\.control\b(.*?)^\s*\.endc\b", re.S | re.M | re.I)


class RunError(RuntimeError):
    pass


class BudgetError(RunError):
    pass


# --------------------------------------------------------------------------
# Model headers, as sign-off writes them
# --------------------------------------------------------------------------

def _pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def _section(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read the model library {path}: {error.strerror}") from None
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise RunError(f"{path}: no section {name}")

    lines = []
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += _section(Path(path).parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f".include {Path(path).parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def _sky130_models(corner):
    library = Path(_pdk_root(), "sky130A/libs.tech/combined/sky130.lib.spice")
    text = "\n".join(_section(library, corner.process))

    # The kit pairs its passive corners with typical transistors only, so they are swapped in.
    if corner.res != TYPICAL:
        if "res_nom" not in text:
            raise RunError(f"{library}: section {corner.process} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text.split("\n")


def _sg13g2_models(corner):
    folder = f"{_pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}",
                "RES": f"res_{corner.res}", "CAP": f"cap_{corner.cap}",
                "HBT": "hbt_typ", "DIO": f"dio_{diode}"}
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]
    return lines + [f".include {folder}/sg13g2_bondpad.lib"]


MODELS = {"sky130": _sky130_models, "sg13g2": _sg13g2_models}


def _kit_of(spec_or_kit):
    kit = spec_or_kit.kit if isinstance(spec_or_kit, Spec) else spec_or_kit
    if kit not in MODELS:
        raise RunError(f"no model header for kit '{kit}'")
    return kit


def header(spec_or_kit, corner):
    if isinstance(corner, str):
        corner = spec_or_kit.corner(corner)
    lines = MODELS[_kit_of(spec_or_kit)](corner)
    lines += [".option seed=1", f".temp {corner.temp}"]
    return "\n".join(lines) + "\n"


def parameters(corner):
    lines = [f".param vdd={corner.vdd}"]
    lines += [f".param {name}={value}" for name, value in corner.params.items()]
    return "\n".join(lines) + "\n"


def init(kit=None):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if kit is not None:
        kit = _kit_of(kit)
    if kit == "sky130":
        lines.append("set ngbehavior=hsa")
    if kit == "sg13g2":
        found = sorted(Path(_pdk_root(), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not found:
            raise RunError(f"no OSDI models under {_pdk_root()}/ihp-sg13g2/libs.tech/ngspice/osdi")
        lines += [f"osdi {path}" for path in found]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Reading a log
# --------------------------------------------------------------------------

def parse(text, figures):
    for line in text.split("\n"):
        if ERROR.search(line):
            raise RunError(f"ngspice: {line.strip()[:200]}")

    found = {}
    wanted = {figure.lower(): figure for figure in figures}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match and match[1].lower() in wanted:
            figure = wanted[match[1].lower()]
            if not re.fullmatch(NUMBER, match[2]) or not math.isfinite(float(match[2])):
                raise RunError(f"figure {figure}: {match[2]!r} is not a finite number")
            found[figure] = float(match[2])

    missing = [figure for figure in figures if figure not in found]
    if missing:
        raise RunError(f"figures not printed: {', '.join(missing)}")
    return found


# --------------------------------------------------------------------------
# Single run
# --------------------------------------------------------------------------

def run(deck, folder, figures, limit_seconds=None, kit=None):
    if not any(THREADS.search(block) for block in CONTROL.findall(deck)):
        raise RunError("deck has no 'set num_threads=1' in its .control block")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(init(kit))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))

    # stdout and stderr apart, so a message never splits a printed number
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=limit_seconds or HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise RunError(f"{folder}: ngspice still running after {limit_seconds or HANG_SECONDS} s") from None
    except FileNotFoundError:
        raise RunError("ngspice is not installed") from None

    text = done.stdout + "\n" + done.stderr
    (folder / "run.log").write_text(text)
    if done.returncode != 0:
        first = next((line.strip()[:200] for line in text.split("\n") if ERROR.search(line)), "no error line")
        raise RunError(f"{folder}: ngspice exit code {done.returncode} ({first})")
    try:
        return parse(text, figures)
    except RunError as error:
        raise RunError(f"{folder}: {error}") from None


# --------------------------------------------------------------------------
# Many runs
# --------------------------------------------------------------------------

class Batch:
    """One folder a run (root/run_0001, ...), so every log is kept."""

    def __init__(self, root, workers, max_runs, kit=None):
        self.root = Path(root)
        self.workers = workers or max(1, (os.cpu_count() or 2) // 2)
        self.max_runs = max_runs
        self.kit = kit
        self.runs = 0
        self.failed = 0
        self._lock = threading.Lock()

    def _one(self, number, deck, figures, limit_seconds):
        try:
            return run(deck, self.root / f"run_{number:04d}", figures, limit_seconds, self.kit)
        except RunError as error:
            with self._lock:
                self.failed += 1
            return error

    def run(self, jobs, limit_seconds=None):
        jobs = list(jobs)
        if self.runs + len(jobs) > self.max_runs:
            raise BudgetError(f"{len(jobs)} more runs would pass the budget of {self.max_runs} "
                              f"({self.runs} used)")
        first = self.runs + 1
        self.runs += len(jobs)

        with ThreadPoolExecutor(self.workers) as pool:
            futures = [pool.submit(self._one, first + index, deck, figures, limit_seconds)
                       for index, (key, deck, figures) in enumerate(jobs)]
            return [(key, future.result()) for (key, deck, figures), future in zip(jobs, futures)]
