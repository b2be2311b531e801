# ==========================================================================
# run.py  RC gate ladder delay against eq. 4 and Elmore
# ==========================================================================

import argparse
import json
import math
import sys
import tempfile
from pathlib import Path

from saaslewpadsizer import ngspice, spec
from saaslewpadsizer.ngspice import RunError

ROOT    = Path(__file__).resolve().parent.parent.parent
FOLDER  = Path(__file__).resolve().parent
COMMAND = "python -m studies.ladder_delay.run"

SEGMENTS = range(2, 17)
CORNERS  = ("tt", "ss", "ff")
WORKERS  = 3
STEP_S   = 10e-12      # input edge
DELAY_S  = 1e-9        # input step start
PROBE_HZ = 10e6        # element capacitance

# ladder elements, the kits' own gate resistor and a capacitor
KITS = {
    "sky130": {
        "limits": "signoff/clkout_sky130.limits.toml",
        "resistor": "sky130_fd_pr__res_high_po_0p35 l=2",
        "capacitor": "sky130_fd_pr__cap_mim_m3_1 w=6 l=6",
        "element": "res_high_po_0p35 (w 0.35 um, l 2 um), cap_mim_m3_1 (6 um x 6 um)",
    },
    "sg13g2": {
        "limits": "signoff/clkout_sg13g2.limits.toml",
        "resistor": "rppd w=0.5e-6 l=2e-6",
        "capacitor": "cap_cmim w=7e-6 l=7e-6",
        "element": "rppd (w 0.5 um, l 2 um), cap_cmim (7 um x 7 um)",
    },
}


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def _resistor(kit, name, first, second):
    # both kits' resistors have a body pin, tied to ground as in the ladders
    return f"X{name} {first} {second} 0 {KITS[kit]['resistor']}"


def _capacitor(kit, name, node):
    return f"X{name} {node} 0 {KITS[kit]['capacitor']}"


def element_deck(limits, kit, corner):
    middle = corner.vdd / 2
    lines = [
        f"* element extraction, {kit} {corner.name}",
        ngspice.header(limits, corner),
        ngspice.parameters(corner),
        "* 100 mV across one resistor at mid-supply",
        f"vhigh high 0 {middle + 0.05}",
        f"vlow low 0 {middle - 0.05}",
        _resistor(kit, "rdc", "high", "low"),
        "* one element, every terminal on the probed node",
        f"vprobe node 0 dc {middle} ac 1",
        _resistor(kit, "rac", "node", "node"),
        _capacitor(kit, "cac", "node"),
        ".control",
        "set num_threads=1",
        "op",
        "let rg_ohm = 0.1/abs(i(vhigh))",
        "print rg_ohm",
        f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
        f"let cf_f = abs(imag(i(vprobe)))/(2*pi*{PROBE_HZ:g})",
        "print cf_f",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ladder_deck(limits, kit, corner, segments, unit_s):
    # the run spans three Elmore delays, which the 50 % point never passes
    elmore = unit_s * segments * (segments + 1) / 2
    stop = DELAY_S + 3 * elmore
    lines = [
        f"* RC ladder, {kit} {corner.name}, N = {segments}",
        ngspice.header(limits, corner),
        ngspice.parameters(corner),
        f"vin n0 0 pulse(0 {{vdd}} {DELAY_S:g} {STEP_S:g} {STEP_S:g} 1 2)",
    ]
    for index in range(1, segments + 1):
        lines.append(_resistor(kit, f"r{index}", f"n{index - 1}", f"n{index}"))
        lines.append(_capacitor(kit, f"c{index}", f"n{index}"))
    lines += [
        f".tran {stop / 2000:.4g} {stop:.4g} 0 {elmore / 400:.4g}",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran td_s trig v(n0) val={corner.vdd / 2:g} rise=1 "
        f"targ v(n{segments}) val={corner.vdd / 2:g} rise=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Forms and fits
# --------------------------------------------------------------------------

def elmore_units(segments):
    # node N sits behind N resistors, so the Elmore sum is N(N+1)/2
    return segments * (segments + 1) / 2


def eq4_units(segments):
    return (segments - 1) ** 2


def elmore_form(segments, unit_s, k):
    return k * unit_s * elmore_units(segments)


def eq4_form(segments, unit_s, k):
    # Td1 = Rg*Cf, the first node behind its own resistor
    return unit_s + k * unit_s * eq4_units(segments)


def relative_fit(points, form):
    """Least squares of the relative residual, so every N weighs alike."""
    numerator = denominator = 0.0
    for segments, unit_s, delay in points:
        if form == "elmore":
            basis, offset = unit_s * elmore_units(segments), 0.0
        else:
            basis, offset = unit_s * eq4_units(segments), unit_s
        numerator += basis * (delay - offset) / delay ** 2
        denominator += basis ** 2 / delay ** 2
    return numerator / denominator


def residuals(points, form, k):
    shape = elmore_form if form == "elmore" else eq4_form
    return [shape(segments, unit_s, k) / delay - 1 for segments, unit_s, delay in points]


def worst(values):
    return max(values, key=abs)


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def _collect(results, what):
    found = {}
    for key, result in results:
        if isinstance(result, RunError):
            raise RunError(f"{what} {key}: {result}")
        found[key] = result
    return found


def simulate(root):
    specs = {kit: spec.load(ROOT / KITS[kit]["limits"]) for kit in KITS}
    cases = [(kit, name) for kit in KITS for name in CORNERS]
    total = len(cases) * (1 + len(SEGMENTS))
    counts = {}

    # element values
    elements = {}
    for kit in KITS:
        batch = ngspice.Batch(Path(root) / kit / "elements", WORKERS, len(CORNERS), kit=kit)
        jobs = [((kit, name), element_deck(specs[kit], kit, specs[kit].corner(name)), ("rg_ohm", "cf_f"))
                for name in CORNERS]
        elements.update(_collect(batch.run(jobs), "element"))
        counts[kit] = batch.runs

    # ladders
    delays = {}
    for kit in KITS:
        batch = ngspice.Batch(Path(root) / kit / "ladders", WORKERS, len(CORNERS) * len(SEGMENTS), kit=kit)
        jobs = []
        for name in CORNERS:
            corner = specs[kit].corner(name)
            unit_s = elements[kit, name]["rg_ohm"] * elements[kit, name]["cf_f"]
            jobs += [((kit, name, segments), ladder_deck(specs[kit], kit, corner, segments, unit_s), ("td_s",))
                     for segments in SEGMENTS]
        for key, figures in _collect(batch.run(jobs), "ladder").items():
            delays[key] = figures["td_s"]
        counts[kit] += batch.runs

    if sum(counts.values()) != total:
        raise RunError(f"{sum(counts.values())} runs made, {total} planned")
    return elements, delays, counts


def analyse(elements, delays):
    kits = {}
    for kit in KITS:
        corners = {}
        pooled = []
        for name in CORNERS:
            rg = elements[kit, name]["rg_ohm"]
            cf = elements[kit, name]["cf_f"]
            points = [(segments, rg * cf, delays[kit, name, segments]) for segments in SEGMENTS]
            pooled += points
            entry = {"rg_ohm": rg, "cf_f": cf, "delay_s": {str(n): d for n, _, d in points}}
            for form in ("elmore", "eq4"):
                k = relative_fit(points, form)
                found = dict(zip(SEGMENTS, residuals(points, form, k)))
                at = max(found, key=lambda segments: abs(found[segments]))
                entry[form] = {"k": k, "worst_residual": found[at], "worst_n": at}
                plain = {n: r for (n, _, _), r in zip(points, residuals(points, form, 1.0))}
                entry[form]["plain_error_n5"] = plain[5]
                entry[form]["plain_error_n16"] = plain[16]
            corners[name] = entry

        model = {}
        for form in ("elmore", "eq4"):
            k = relative_fit(pooled, form)
            model[form] = {"k": k, "worst_residual": worst(residuals(pooled, form, k))}
        kits[kit] = {"element": KITS[kit]["element"], "corners": corners, "pooled": model}
    return kits


# --------------------------------------------------------------------------
# Outputs
# --------------------------------------------------------------------------

def write_fit(kits, counts, path):
    # the model uses the form whose pooled fit leaves the smaller worst residual
    spread = {form: max(abs(kits[kit]["pooled"][form]["worst_residual"]) for kit in kits)
              for form in ("elmore", "eq4")}
    chosen = min(spread, key=spread.get)
    data = {
        "generated": f"by {COMMAND}, do not edit",
        "fit": "least squares of the relative residual (model/simulated - 1) over N = 2 to 16",
        "forms": {
            "elmore": "TdN = k * Rg * Cf * N * (N + 1) / 2",
            "eq4": "TdN = Td1 + k * (N - 1)^2 * Rg * Cf, Td1 = Rg * Cf",
        },
        "delay": "50 % of the input step to 50 % of the last node",
        "form": chosen,
        "k": {kit: kits[kit]["pooled"][chosen]["k"] for kit in kits},
        "runs": counts,
        "kits": kits,
    }
    Path(path).write_text(json.dumps(data, indent=2) + "\n")
    return chosen


def plot(kits, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    span = [n / 4 for n in range(8, 65)]
    for axis, kit in zip(axes, kits):
        pooled = kits[kit]["pooled"]
        for name, marker in zip(CORNERS, ("o", "v", "^")):
            entry = kits[kit]["corners"][name]
            unit_s = entry["rg_ohm"] * entry["cf_f"]
            values = [entry["delay_s"][str(n)] / unit_s for n in SEGMENTS]
            axis.plot(list(SEGMENTS), values, marker, markersize=4, fillstyle="none", label=f"ngspice {name}")
        axis.plot(span, [elmore_form(n, 1, pooled["elmore"]["k"]) for n in span], "-",
                  label=f"Elmore, k = {pooled['elmore']['k']:.3f}")
        axis.plot(span, [eq4_form(n, 1, pooled["eq4"]["k"]) for n in span], "--",
                  label=f"eq. 4, k = {pooled['eq4']['k']:.3f}")
        axis.plot(span, [elmore_form(n, 1, 1) for n in span], ":", color="grey", label="Elmore, k = 1")
        axis.plot(span, [eq4_form(n, 1, 1) for n in span], "-.", color="grey", label="eq. 4, k = 1")
        axis.set_title(kit, fontsize=9)
        axis.set_xlabel("segments N", fontsize=8)
        axis.set_yscale("log")
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6)
    axes[0].set_ylabel("TdN / (Rg Cf)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def table(kits):
    lines = ["kit     corner  Rg (ohm)  Cf (fF)  Elmore k  worst        eq.4 k  worst        "
             "Elmore k=1 N5  N16     eq.4 k=1 N5  N16"]
    for kit in kits:
        for name in CORNERS:
            entry = kits[kit]["corners"][name]
            elmore, eq4 = entry["elmore"], entry["eq4"]
            lines.append(
                f"{kit:7} {name:6}  {entry['rg_ohm']:8.1f}  {entry['cf_f'] * 1e15:7.2f}  "
                f"{elmore['k']:8.4f}  {elmore['worst_residual']:+6.1%} N{elmore['worst_n']:<2}  {eq4['k']:6.4f}  "
                f"{eq4['worst_residual']:+6.1%} N{eq4['worst_n']:<2}  {elmore['plain_error_n5']:+8.1%}  "
                f"{elmore['plain_error_n16']:+6.1%}  {eq4['plain_error_n5']:+10.1%}  "
                f"{eq4['plain_error_n16']:+6.1%}")
        for form in ("elmore", "eq4"):
            pooled = kits[kit]["pooled"][form]
            lines.append(f"{kit:7} pooled  {form:6} k = {pooled['k']:.4f}, worst {pooled['worst_residual']:+.1%}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="RC ladder delay study")
    parser.add_argument("--runs", help="folder for the ngspice runs, default a fresh one under /tmp")
    parser.add_argument("--out", default=str(FOLDER), help="folder for fit.json and ladder_delay.png")
    args = parser.parse_args(argv)

    root = args.runs or tempfile.mkdtemp(prefix="ladder_delay_")
    try:
        elements, delays, counts = simulate(root)
    except RunError as error:
        print(f"ladder_delay: {error}", file=sys.stderr)
        return 1

    kits = analyse(elements, delays)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    chosen = write_fit(kits, counts, Path(args.out) / "fit.json")
    plot(kits, Path(args.out) / "ladder_delay.png")

    print(table(kits))
    print(f"model form: {chosen}; runs: {sum(counts.values())} ({root})")
    print(f"wrote {Path(args.out) / 'fit.json'} and {Path(args.out) / 'ladder_delay.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
