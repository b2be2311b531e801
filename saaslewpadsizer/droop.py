# ==========================================================================
# droop.py  supply droop estimate from captured port currents
# ==========================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kitfiles
from .kits import KitError
from .ngspice import ROOT, RunError, header, parameters, run
from .paramnet import PREFIX, deck
from .spec import Corner, SpecError
from .spec import load as load_spec

BENCH   = ROOT / "benches" / "droop.sp"
PACKAGE = ROOT / "benches" / "package.spice"

INSTANCE      = "xdut in pad vddd vssd clkout"
CURRENTS_FILE = "currents.txt"
PROBES        = ("ivdd", "ivss", "ipad")
WINDOW_START  = 1e-9       # droop window opens, s, as benches/droop.sp
STEP          = 20e-12     # largest time step, s
PWL_PAIRS     = 4          # time and current pairs a line
UNIT_HZ       = 10e6       # small-signal frequency of the unit capacitance


class DroopError(ValueError):
    pass


@dataclass(frozen=True)
class Currents:
    """Port currents of one run: into VDD, out of VSS and out of PAD, in A."""
    time: np.ndarray
    vdd: np.ndarray
    vss: np.ndarray
    pad: np.ndarray
    droop_pct: float = math.nan


def _corner(spec, corner):
    if isinstance(corner, Corner):
        return corner
    return spec.corner(corner)


# ==========================================================================
# Current capture, the droop bench with the cell behind port probes
# ==========================================================================

def capture_deck(spec, corner, netlists, cell="slewpad", bench=BENCH):
    corner = _corner(spec, corner)
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise DroopError(f"cannot read the droop bench {bench}: {error.strerror}") from None

    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.strip() == INSTANCE]
    runs = [index for index, line in enumerate(lines) if line.strip() == "run"]
    includes = [index for index, line in enumerate(lines) if line.strip() == ".include package.spice"]
    if len(found) != 1 or len(runs) != 1 or len(includes) != 1:
        raise DroopError(f"{bench}: expected one '{INSTANCE}', one 'run' and one '.include package.spice'")

    # probes at the ports
    lines[found[0]] = "\n".join(["vprobe_vdd vddd port_vdd 0", "vprobe_vss port_vss vssd 0",
                                 "vprobe_pad port_pad pad 0", f"xdut in port_pad port_vdd port_vss {cell}"])
    lines[runs[0]] = "\n".join(["run", "let ivdd = i(vprobe_vdd)", "let ivss = i(vprobe_vss)",
                                "let ipad = i(vprobe_pad)", "set wr_singlescale", "set wr_vecnames",
                                f"wrdata {CURRENTS_FILE} {' '.join(PROBES)}"])
    lines[includes[0]] = f".include {PACKAGE}"

    cells = [f".include {Path(path).resolve()}" for path in netlists]
    head = [f"* droop current capture, {cell}, {corner.name}", header(spec, corner), parameters(corner), *cells]
    return "\n".join(head + lines[1:])


def read_currents(path, droop_pct=math.nan):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DroopError(f"{path}: cannot read ({error.strerror})") from None

    rows = [line.split() for line in text.split("\n") if line.strip()]
    if not rows or [word.lower() for word in rows[0]] != ["time", *PROBES]:
        raise DroopError(f"{path}: header is not 'time {' '.join(PROBES)}'")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:] if len(row) == 4], dtype=float)
    except ValueError:
        raise DroopError(f"{path}: a line that is not numbers") from None
    if len(table) != len(rows) - 1:
        raise DroopError(f"{path}: a line without {len(PROBES) + 1} columns")
    if len(table) < 2:
        raise DroopError(f"{path}: {len(table)} data lines, too few")
    return checked(Currents(table[:, 0], table[:, 1], table[:, 2], table[:, 3], droop_pct))


def checked(currents):
    columns = (currents.time, currents.vdd, currents.vss, currents.pad)
    if len({len(column) for column in columns}) != 1 or len(currents.time) < 2:
        raise DroopError("currents need at least two samples, the same number in each column")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise DroopError("currents hold values that are not finite")
    if currents.time[0] < 0 or np.any(np.diff(currents.time) <= 0):
        raise DroopError("sample times must start at 0 or later and rise")
    if currents.time[-1] <= WINDOW_START:
        raise DroopError(f"currents end at {currents.time[-1]:g} s, before the droop window opens")
    return currents


def capture(spec, corner, netlists, folder, cell="slewpad"):
    """Port currents and the droop of the cell alone on the package network."""
    folder = Path(folder)
    found = run(capture_deck(spec, corner, netlists, cell), folder, ("droop_pct",), kit=spec.kit)
    return read_currents(folder / CURRENTS_FILE, found["droop_pct"])


# ==========================================================================
# Estimate, the package network driven by the currents
# ==========================================================================

def _pwl(name, first, second, time, current):
    pairs = [f"{moment:.12g} {value:.9g}" for moment, value in zip(time, current)]
    lines = [f"{name} {first} {second} pwl("]
    lines += ["+ " + " ".join(pairs[index:index + PWL_PAIRS]) for index in range(0, len(pairs), PWL_PAIRS)]
    return "\n".join(lines + ["+ )"])


def estimate_deck(spec, corner, currents, decap_f):
    corner = _corner(spec, corner)
    currents = checked(currents)
    if isinstance(decap_f, bool) or not isinstance(decap_f, (int, float)) or not math.isfinite(decap_f) \
            or decap_f < 0:
        raise DroopError(f"decap must be a capacitance of 0 F or more, not {decap_f!r}")

    stop = float(currents.time[-1])
    lines = [f"* droop estimate, {corner.name}, decap {decap_f:g} F", parameters(corner),
             f".include {PACKAGE}", "",
             "vboard bvdd 0 {vdd}", "xpkg bvdd vddd vssd pad board package", "cload board 0 {cload}"]
    if decap_f > 0:
        lines.append(f"cdecap vddd vssd {decap_f:g}")

    # cell currents, with the board ground as their common return
    lines += [_pwl("idraw_vdd", "vddd", "0", currents.time, currents.vdd),
              _pwl("idraw_vss", "0", "vssd", currents.time, currents.vss),
              _pwl("idraw_pad", "0", "pad", currents.time, currents.pad)]

    lines += [f".tran {STEP:g} {stop:.12g}", ".control", "set num_threads=1", "run",
              "let rail = v(vddd) - v(vssd)", f"meas tran rail_least min rail from={WINDOW_START:g}",
              "let supply = v(bvdd)[0]", "let droop_pct = 100*(supply - rail_least)/supply", "print droop_pct",
              ".endc", ".end", ""]
    return "\n".join(lines)


def estimate_batch_deck(spec, corner, currents, capacitances):
    """One deck that estimates the droop for each decap capacitance in turn, through
    alterparam, for paramnet's batch runner."""
    values = list(capacitances)
    if not values or any(isinstance(value, bool) or not isinstance(value, (int, float))
                         or not math.isfinite(value) or value <= 0 for value in values):
        raise DroopError(f"each decap of a batch must be a capacitance above 0 F, not {values!r}")
    text = estimate_deck(spec, corner, currents, 1e-12)
    lines = text.split("\n")
    placed = [index for index, line in enumerate(lines) if line.startswith("cdecap vddd vssd ")]
    control = lines.index(".control")
    if len(placed) != 1:
        raise DroopError("the estimate deck has no single decap line")
    lines[placed[0]] = f"cdecap vddd vssd {{{PREFIX}decap}}"
    body = "\n".join(lines[1:control])
    steps = [line for line in lines[control + 1:] if line not in (".endc", ".end", "", "set num_threads=1")]
    return deck(f"droop estimate, {_corner(spec, corner).name}, {len(values)} decaps", "", "", body, steps,
                [{f"{PREFIX}decap": value} for value in values])


def estimate(spec, corner, currents, decap_f, folder):
    """Predicted droop_pct of the cell's currents with decap_f between the die rails."""
    return run(estimate_deck(spec, corner, currents, decap_f), folder, ("droop_pct",))["droop_pct"]


# ==========================================================================
# Decap unit, small-signal capacitance at VDD
# ==========================================================================

def unit_deck(spec, corner, netlists, cell="decapunit"):
    corner = _corner(spec, corner)
    cells = [f".include {Path(path).resolve()}" for path in netlists]
    lines = [f"* {cell} capacitance, {corner.name}", header(spec, corner), parameters(corner), *cells,
             "vbias top 0 dc {vdd} ac 1", f"xunit top 0 {cell}", f".ac lin 1 {UNIT_HZ:g} {UNIT_HZ:g}",
             ".control", "set num_threads=1", "run",
             f"let unit_pf = 1e12*abs(imag(i(vbias)))/(2*pi*{UNIT_HZ:g})", "print unit_pf", ".endc", ".end", ""]
    return "\n".join(lines)


def unit_capacitance(spec, corner, netlists, folder, cell="decapunit"):
    found = run(unit_deck(spec, corner, netlists, cell), folder, ("unit_pf",), kit=spec.kit)["unit_pf"]
    if not found > 0:
        raise DroopError(f"{cell} measured {found} pF at {_corner(spec, corner).name}")
    return found * 1e-12


# ==========================================================================
# Command line
# ==========================================================================

def _numbers(text, what):
    try:
        return [float(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise DroopError(f"{what}: '{text}' is not a list of numbers") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saaslewpadsizer.droop",
                                     description="droop of a cell's captured currents on the package network")
    parser.add_argument("netlists", nargs="+", help="SPICE files of the cell and the decap unit")
    parser.add_argument("--cell", default="slewpad", help="cell whose currents are captured")
    parser.add_argument("--limits", help="default signoff/clkout_<kit>.limits.toml of the kit that the "
                                         "netlists' heads name")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--decap", default="0", help="decap values in F, commas between them")
    parser.add_argument("--units", type=int, default=0, help="also estimate with this many decap units")
    parser.add_argument("--unit-cell", default="decapunit")
    parser.add_argument("--out", required=True, help="new or empty folder for the runs")
    args = parser.parse_args(argv)

    try:
        root = Path(args.out)
        if root.exists() and any(root.iterdir()):
            raise DroopError(f"{root} is not empty")
        spec = load_spec(args.limits or kitfiles.limits(kitfiles.of_netlists(args.netlists)))
        corners = [spec.corner(name.strip()) for name in args.corners.split(",") if name.strip()]
        decaps = _numbers(args.decap, "--decap")

        for corner in corners:
            currents = capture(spec, corner, args.netlists, root / f"capture_{corner.name}", args.cell)
            print(f"{corner.name}: {args.cell} alone droops {currents.droop_pct:.3f} % "
                  f"(capture_{corner.name})")
            values = {f"{decap:g} F": decap for decap in decaps}
            if args.units:
                unit = unit_capacitance(spec, corner, args.netlists, root / f"unit_{corner.name}", args.unit_cell)
                print(f"{corner.name}: {args.unit_cell} {unit * 1e12:.3f} pF at {corner.vdd:g} V "
                      f"(unit_{corner.name})")
                values[f"{args.units} units"] = args.units * unit
            for number, (label, decap) in enumerate(values.items(), start=1):
                folder = root / f"estimate_{corner.name}_{number}"
                found = estimate(spec, corner, currents, decap, folder)
                print(f"{corner.name}: estimate with {label} ({decap * 1e12:.2f} pF) {found:.3f} % ({folder.name})")
    except (DroopError, RunError, SpecError, KitError) as error:
        print(f"droop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
