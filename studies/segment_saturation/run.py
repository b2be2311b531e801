# ==========================================================================
# run.py  supply dI/dt of slewpad against segment count
# ==========================================================================

import argparse
import copy
import json
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from saaslewpadsizer import netlist, ngspice
from saaslewpadsizer import spec as limits
from saaslewpadsizer.kits import kit as find_kit

ROOT    = Path(__file__).resolve().parents[2]
HERE    = Path(__file__).resolve().parent
LIMITS  = ROOT / "signoff" / "clkout_sky130.limits.toml"
SIZING  = ROOT / "doc" / "sizing-sky130-hand.json"    # the report's figures are of the hand sizing
PACKAGE = ROOT / "benches" / "package.spice"
PLOT    = HERE / "segment_saturation.png"

SEGMENTS    = (1, 2, 3, 4, 5, 6, 8, 10, 12)
STEP        = 5e-12          # derivative step, s
FIRST_EDGE  = 5e-9           # input rise, s
LEAD        = 0.5e-9         # window start before each input edge, s
PROBES      = ("ivdd", "ivss")
OUTPUTS     = ("ovdd", "ovss")
RESTS       = ("rvdd", "rvss")
DATA_FILE   = "probes.txt"
GRID_UM     = 0.001          # finger and resistor length grid
RESISTOR_UM = (1.0, 11.0)    # lengths of the resistor run

MAX_RUNS = 16
WORKERS  = 3


class MeasureError(ValueError):
    pass


# ==========================================================================
# Measuring
# ==========================================================================

def read_probes(path, names=PROBES):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.split("\n"), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    head = [word.lower() for word in lines[0][1]]
    missing = [name for name in ("time", *names) if name not in head]
    if head[0] != "time" or missing:
        raise MeasureError(f"{path}: header '{' '.join(lines[0][1])}' lacks {', '.join(missing) or 'time first'}")

    values = []
    for number, words in lines[1:]:
        if len(words) != len(head):
            raise MeasureError(f"{path}: line {number} has {len(words)} columns, not {len(head)}")
        try:
            values.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numbers") from None
    if len(values) < 3:
        raise MeasureError(f"{path}: {len(values)} data lines, too few for a derivative")

    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        line = lines[1 + int(np.argmax(np.diff(time) <= 0)) + 1][0]
        raise MeasureError(f"{path}: time does not increase at line {line}")
    return time, {name: table[:, head.index(name)] for name in names}


def fixed_step(time, current, step):
    count = int(math.floor((time[-1] - time[0]) / step + 1e-9)) + 1
    grid = time[0] + step * np.arange(count)
    return grid, np.interp(grid, time, current)


def window_peaks(time, current, windows, step=STEP):
    """Largest |dI/dt| in each window and the start of its step, on a fixed step from the data's first point."""
    grid, sampled = fixed_step(time, current, step)
    slope = np.diff(sampled) / step
    tolerance = 1e-6 * step

    peaks = []
    for start, end in windows:
        if not start < end:
            raise MeasureError(f"window {start:g} to {end:g} s is empty")

        # The last step of a run can jump, so a window must end at least one step before the data.
        if start < time[0] or end > time[-1] - step:
            raise MeasureError(f"window {start:g} to {end:g} s reaches the ends of the data "
                               f"({time[0]:g} to {time[-1]:g} s, step {step:g} s)")

        inside = (grid[:-1] >= start - tolerance) & (grid[1:] <= end + tolerance)
        if not inside.any():
            raise MeasureError(f"window {start:g} to {end:g} s is shorter than one step")
        index = int(np.argmax(np.where(inside, np.abs(slope), -1.0)))
        peaks.append((float(abs(slope[index])), float(grid[index])))
    return peaks


def measure(path, windows, step=STEP, names=PROBES):
    time, currents = read_probes(path, names)
    found = {}
    for name, current in currents.items():
        peaks = window_peaks(time, current, windows, step)
        didt = [peak for peak, at in peaks]
        currents_in = [float(np.max(np.abs(current[(time >= start) & (time <= end)]))) for start, end in windows]
        found[name] = {"didt": didt, "didt_time": [at for peak, at in peaks], "peak_didt": max(didt),
                       "current": currents_in, "peak_current": max(currents_in)}
    return found


# ==========================================================================
# Sweep sizings
# ==========================================================================

def resistor_model(short_ohm, long_ohm, lengths=RESISTOR_UM):
    slope = (long_ohm - short_ohm) / (lengths[1] - lengths[0])
    return {"head_ohm": short_ohm - slope * lengths[0], "ohm_per_um": slope}


def resistance(model, length_um):
    return model["head_ohm"] + model["ohm_per_um"] * length_um


def spread(total_fingers, finger_um, segments):
    """Fingers a segment, rounded up, and the finger width that keeps the total width."""
    fingers = math.ceil(total_fingers / segments)
    width = round(total_fingers * finger_um / (segments * fingers) / GRID_UM) * GRID_UM
    return fingers, round(width, 6)


def ladder_length(model, base_length_um, base_segments, segments):
    """Resistor length that keeps Rg*C*N(N+1)/2 of the base ladder, with C scaling as 1/N."""
    target = resistance(model, base_length_um) * (base_segments + 1) / (segments + 1)
    length = round(round((target - model["head_ohm"]) / model["ohm_per_um"] / GRID_UM) * GRID_UM, 6)
    if length <= 0:
        raise MeasureError(f"N = {segments}: {target:.0f} ohm is not above the resistor's head resistance")
    return length


def sweep_sizing(base, segments, model):
    sizing = copy.deepcopy(base)
    base_segments = int(base["segments"])
    sizing["segments"] = segments

    for side in ("pfet_segment", "nfet_segment"):
        total = base[side]["fingers"] * base_segments
        fingers, width = spread(total, base[side]["finger_um"], segments)
        sizing[side] = {"finger_um": width, "fingers": fingers}

    for side in ("p_ladder", "n_ladder"):
        sizing[side]["resistor_um"] = ladder_length(model, base[side]["resistor_um"], base_segments, segments)
    return sizing


# ==========================================================================
# Decks
# ==========================================================================

def resistor_deck(spec, corner, sizing):
    resistor = find_kit(sizing["kit"]).resistor
    lines = [f"* gate ladder resistor at two lengths, {corner}", ngspice.header(spec, corner)]
    for name, length in zip(("short", "long"), RESISTOR_UM):
        lines += [f"v{name} {name} 0 1", f"x{name} {name} 0 0 {resistor} l={length:g}"]
    lines += [".op", ".control", "set num_threads=1", "run",
              "let r_short = -1/i(vshort)", "let r_long = -1/i(vlong)", "print r_short r_long", ".endc", ".end", ""]
    return "\n".join(lines)


def split_outputs(lines):
    """Output devices on rail nodes of their own, each behind a 0 V source inside the cell."""
    split = []
    moved = 0
    for line in lines:
        words = line.split()
        if words and re.fullmatch(r"Xm[pn]\d*", words[0]):
            rail = "VDD" if words[0][2] == "p" else "VSS"
            if words[3:5] != [rail, rail]:
                raise MeasureError(f"output device '{words[0]}' is not on {rail}")
            words[3:5] = [rail.lower() + "out"] * 2
            line = " ".join(words)
            moved += 1
        if line.strip() == ".ends":
            split += ["vout_vdd VDD vddout 0", "vout_vss vssout VSS 0"]
        split.append(line)
    if not moved:
        raise MeasureError("no output devices (Xmp, Xmn) in the cell")
    return split


def windows(corner):
    half = 0.5 / corner.params["fclk"]
    rise = (FIRST_EDGE - LEAD, FIRST_EDGE + half - LEAD)
    fall = (FIRST_EDGE + half - LEAD, FIRST_EDGE + 2 * half - LEAD)
    return [rise, fall], FIRST_EDGE + 2 * half


def didt_deck(spec, corner, cell_lines, cell, title):
    stop = windows(spec.corner(corner))[1]
    bench = f"""
.include {PACKAGE}

* supply, package and load
vboard bvdd 0 {{vdd}}
xpkg bvdd vddd vssd pad board package
cload board 0 {{cload}}

* input from the die VSS, one rising and one falling edge
.param tedge={{tin/0.8}} thalf={{0.5/fclk}}
vin in vssd pulse(0 {{vdd}} {FIRST_EDGE:g} {{tedge}} {{tedge}} {{thalf-tedge}} {{1/fclk}})
.csparam tfall={{{FIRST_EDGE:g}+thalf}}
einput indie 0 in vssd 1

* probes at the cell's ports, no decap
vprobe_vdd vddd vddcell 0
vprobe_vss vsscell vssd 0
xdut in pad vddcell vsscell {cell}

.tran 5p {stop:g} 0 5p

.control
set num_threads=1
run
let ivdd = i(vprobe_vdd)
let ivss = i(vprobe_vss)
let ovdd = v.xdut.vout_vdd#branch
let ovss = v.xdut.vout_vss#branch
let rvdd = ivdd - ovdd
let rvss = ivss - ovss
set wr_singlescale
set wr_vecnames
wrdata {DATA_FILE} ivdd ivss ovdd ovss rvdd rvss

let mid = 0.5*v(bvdd)[0]
meas tran tplh_s trig v(indie) val=$&mid rise=1 targ v(board) val=$&mid rise=1
meas tran tphl_s trig v(indie) val=$&mid fall=1 td=$&tfall targ v(board) val=$&mid fall=1 td=$&tfall
let tplh_ns = tplh_s*1e9
let tphl_ns = tphl_s*1e9
print tplh_ns tphl_ns
.endc

.end
"""
    head = f"* {title}\n" + ngspice.header(spec, corner) + ngspice.parameters(spec.corner(corner))
    return head + "\n".join(split_outputs(cell_lines)) + bench


# ==========================================================================
# Study
# ==========================================================================

def fail(message):
    print(f"segment_saturation: {message}", file=sys.stderr)
    sys.exit(1)


def checked(results):
    for key, found in results:
        if isinstance(found, Exception):
            fail(f"{key}: {found}")
    return dict(results)


def folders(batch, first, count):
    return [batch.root / f"run_{number:04d}" for number in range(first, first + count)]


def simulate(batch, spec, jobs):
    first = batch.runs + 1
    found = checked(batch.run((key, deck, ("tplh_ns", "tphl_ns")) for key, deck in jobs))
    rows = {}
    for (key, deck), folder in zip(jobs, folders(batch, first, len(jobs))):
        rise, fall = windows(spec.corner(key[0]))[0]
        try:
            figures = measure(folder / DATA_FILE, [rise, fall], names=PROBES + RESTS)

            # The output devices' own current is taken over their turn-on edge only, because at
            # turn-off their gate charge returns through the pull devices and cancels at the port.
            figures.update(measure(folder / DATA_FILE, [rise], names=OUTPUTS[:1]))
            figures.update(measure(folder / DATA_FILE, [fall], names=OUTPUTS[1:]))
        except MeasureError as error:
            fail(f"{key}: {error}")
        for probe, edges in zip(PROBES + RESTS + OUTPUTS, (("rise", "fall"),) * 4 + (("rise",), ("fall",))):
            figures[probe]["edges"] = edges
        rows[key] = {"run": folder.name, **found[key], **figures}
    return rows


def markdown(head, body):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return "\n".join(lines + ["| " + " | ".join(cells) + " |" for cells in body])


def sizing_table(sizings, model):
    body = []
    for count, sizing in sizings.items():
        ohms = [resistance(model, sizing[side]["resistor_um"]) for side in ("p_ladder", "n_ladder")]
        body.append([str(count),
                     f"{sizing['pfet_segment']['fingers']} x {sizing['pfet_segment']['finger_um']:g}",
                     f"{sizing['nfet_segment']['fingers']} x {sizing['nfet_segment']['finger_um']:g}",
                     f"{sizing['p_ladder']['resistor_um']:g} / {sizing['n_ladder']['resistor_um']:g}",
                     f"{ohms[0]:.0f} / {ohms[1]:.0f}",
                     f"{ohms[0] * (count + 1) / 2:.0f} / {ohms[1] * (count + 1) / 2:.0f}"])
    head = ["N", "p fingers x um", "n fingers x um", "p / n resistor um", "p / n Rg ohm", "p / n Rg*(N+1)/2 ohm"]
    return markdown(head, body)


def where(row, probe, corner):
    """Edge of the peak and its delay after that input edge."""
    figures = row[probe]
    index = int(np.argmax(figures["didt"]))
    edge = figures["edges"][index]
    start = dict(zip(("rise", "fall"), (window[0] + LEAD for window in windows(corner)[0])))[edge]
    return f"{edge} +{(figures['didt_time'][index] - start) * 1e9:.2f}"


def figure_table(rows, spec, corner):
    body = []
    for key, row in rows.items():
        if key[0] != corner:
            continue
        body.append([str(key[1]), row["run"],
                     f"{row['ivdd']['peak_didt'] * 1e-9:.4f}", where(row, "ivdd", spec.corner(corner)),
                     f"{row['ivss']['peak_didt'] * 1e-9:.4f}", where(row, "ivss", spec.corner(corner)),
                     f"{row['ivdd']['peak_current'] * 1e3:.2f}", f"{row['ivss']['peak_current'] * 1e3:.2f}",
                     f"{row['ovdd']['peak_didt'] * 1e-9:.4f}", where(row, "ovdd", spec.corner(corner)),
                     f"{row['ovss']['peak_didt'] * 1e-9:.4f}", where(row, "ovss", spec.corner(corner)),
                     f"{row['tplh_ns']:.2f}", f"{row['tphl_ns']:.2f}"])
    head = ["N", "Run", "VDD dI/dt A/ns", "VDD peak at, ns", "VSS dI/dt A/ns", "VSS peak at, ns",
            "VDD peak mA", "VSS peak mA", "p turn-on dI/dt A/ns", "p peak at, ns", "n turn-on dI/dt A/ns",
            "n peak at, ns", "tplh ns", "tphl ns"]
    return markdown(head, body)


def rest_table(rows, spec, corner):
    body = []
    for key, row in rows.items():
        if key[0] == corner:
            body.append([str(key[1]), row["run"],
                         f"{row['rvdd']['peak_didt'] * 1e-9:.4f}", where(row, "rvdd", spec.corner(corner)),
                         f"{row['rvss']['peak_didt'] * 1e-9:.4f}", where(row, "rvss", spec.corner(corner)),
                         f"{row['rvdd']['peak_current'] * 1e3:.2f}", f"{row['rvss']['peak_current'] * 1e3:.2f}"])
    head = ["N", "Run", "VDD dI/dt A/ns", "at, ns", "VSS dI/dt A/ns", "at, ns", "VDD peak mA", "VSS peak mA"]
    return markdown(head, body)


RATIOS = (("ivdd", "peak_didt"), ("ivss", "peak_didt"), ("ivdd", "peak_current"), ("ivss", "peak_current"),
          ("ovdd", "peak_didt"), ("ovss", "peak_didt"))


def ratio_table(rows, corner, against):
    reference = rows.get((corner, against))
    if reference is None:
        return None
    body = []
    for key, row in rows.items():
        if key[0] == corner and key[1] != "refpad":
            body.append([str(key[1])] + [f"{row[probe][name] / reference[probe][name]:.3f}"
                                         for probe, name in RATIOS])
    head = ["N", "VDD dI/dt", "VSS dI/dt", "VDD peak", "VSS peak", "p turn-on dI/dt", "n turn-on dI/dt"]
    return markdown(head, body)


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    reference = rows[("tt", "refpad")]
    counts = [key[1] for key in rows if key[0] == "tt" and key[1] != "refpad"]
    figure, axes = pyplot.subplots(figsize=(6, 3.8), dpi=100)
    for probe, name, label, style, colour in (
            ("ivdd", "peak_didt", "VDD port dI/dt", "o-", "C0"),
            ("ivss", "peak_didt", "VSS port dI/dt", "s-", "C3"),
            ("ivdd", "peak_current", "VDD port peak current", "o--", "C0"),
            ("ivss", "peak_current", "VSS port peak current", "s--", "C3"),
            ("ovdd", "peak_didt", "pfet turn-on dI/dt", "^:", "C0"),
            ("ovss", "peak_didt", "nfet turn-on dI/dt", "v:", "C3")):
        values = [rows[("tt", count)][probe][name] / reference[probe][name] for count in counts]
        axes.plot(counts, values, style, color=colour, label=label, markersize=4)
    axes.axhline(1 / 3, color="grey", linestyle=":", linewidth=0.8)
    axes.axvline(5, color="grey", linestyle="-.", linewidth=0.8)
    axes.set_xlabel("segments N (grey lines at N = 5 and one third)")
    axes.set_ylabel("slewpad / refpad at tt")
    axes.set_ylim(bottom=0)
    axes.set_xticks(counts)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="slewpad supply dI/dt against segment count at fixed width")
    parser.add_argument("--out", help="run folder, default a fresh one under /tmp")
    parser.add_argument("--ff", action="store_true", help="add N = 5 and refpad at ff")
    parser.add_argument("--plot", default=str(PLOT))
    args = parser.parse_args(argv)

    spec = limits.load(LIMITS)
    base = netlist.load_sizing(SIZING)
    root = Path(args.out) if args.out else Path(tempfile.mkdtemp(prefix="segment_saturation_"))
    if root.exists() and any(root.iterdir()):
        fail(f"{root} is not empty")
    batch = ngspice.Batch(root, WORKERS, MAX_RUNS, kit="sky130")
    print(f"runs in {root}")

    # resistor line at tt
    found = checked(batch.run([("resistor", resistor_deck(spec, "tt", base), ("r_short", "r_long"))]))["resistor"]
    model = resistor_model(found["r_short"], found["r_long"])
    print(f"resistor: {model['head_ohm']:.1f} ohm + {model['ohm_per_um']:.2f} ohm/um x l (run_0001)")

    # sweep at tt, refpad once
    sizings = {count: sweep_sizing(base, count, model) for count in SEGMENTS}
    jobs = [(("tt", count), didt_deck(spec, "tt", netlist.cell_lines(sizings[count], "slewpad"), "slewpad",
                                      f"segment_saturation slewpad N = {count}, tt")) for count in SEGMENTS]
    jobs.append((("tt", "refpad"), didt_deck(spec, "tt", netlist.cell_lines(base, "refpad"), "refpad",
                                             "segment_saturation refpad, tt")))
    if args.ff:
        jobs.append((("ff", 5), didt_deck(spec, "ff", netlist.cell_lines(sizings[5], "slewpad"), "slewpad",
                                          "segment_saturation slewpad N = 5, ff")))
        jobs.append((("ff", "refpad"), didt_deck(spec, "ff", netlist.cell_lines(base, "refpad"), "refpad",
                                                 "segment_saturation refpad, ff")))
    rows = simulate(batch, spec, jobs)

    (root / "results.json").write_text(json.dumps({f"{key[0]} {key[1]}": row for key, row in rows.items()},
                                                  indent=1))
    print()
    print(sizing_table(sizings, model))
    for corner in ("tt", "ff") if args.ff else ("tt",):
        print(f"\n{corner}\n")
        print(figure_table(rows, spec, corner))
        print(f"\n{corner}, rest of the cell (port less output devices)\n")
        print(rest_table(rows, spec, corner))
        for against in ("refpad", 1):
            found = ratio_table(rows, corner, against)
            if found:
                print(f"\n{corner}, against {'N = 1' if against == 1 else against}\n")
                print(found)
    plot(rows, args.plot)
    print(f"\nwrote {args.plot} and {root / 'results.json'} ({batch.runs} runs)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
