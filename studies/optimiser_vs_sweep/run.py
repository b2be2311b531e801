# ==========================================================================
# run.py  least-area optimiser against a coarse grid sweep
# ==========================================================================

import argparse
import datetime
import json
import math
import resource
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from saaslewpadsizer import kits, model, netlist, optimise, paramnet
from saaslewpadsizer import spec as limits_file
from saaslewpadsizer.ngspice import BudgetError, RunError

ROOT    = Path(__file__).resolve().parents[2]
HERE    = Path(__file__).resolve().parent
LIMITS  = ROOT / "signoff" / "clkout_sky130.limits.toml"
FIGURES = HERE / "figures.json"
SCRIPT  = "studies/optimiser_vs_sweep/run.py"

# coarse grid over the optimiser's variables
SEGMENTS      = optimise.SEGMENTS
FINGER_STEP   = 2
FINGER_POINTS = 2                       # lattice counts from the DC least up
WIDTH_MOST_UM = 600                     # of one side, the top of the DC table
LADDERS_UM    = (0.55, 6.25, 12.0)      # ends and middle of the optimiser's range
UNITS         = (1, 2, 4)

BATCH_MOST  = optimise.POPSIZE * 5      # candidates a run, one population of the optimiser
FINAL_TRIES = 3                         # least points re-run at every corner
SWEEP_RUNS  = 1500
WORKERS     = optimise.WORKERS

METHODS = ("optimiser", "sweep")
NUMBERS = ("runs", "evaluations", "core_minutes", "wall_minutes")


class StudyError(RuntimeError):
    pass


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise StudyError(f"{what} must be a whole number of at least 1, not {value!r}")
    return value


# ==========================================================================
# Grid
# ==========================================================================

def lattice(segments, step=FINGER_STEP, width_most_um=WIDTH_MOST_UM):
    """Finger counts of one side in the sweep's DC table, every step-th count up to
    the widest side."""
    _count(segments, "segment count")
    _count(step, "finger step")
    most = min(optimise.widest_fingers("sky130", "p", optimise.FINGER_UM, segments),
               math.floor(width_most_um / (optimise.FINGER_UM * segments)))
    counts = list(range(step, most + 1, step))
    if not counts:
        raise StudyError(f"N {segments}: no finger count of step {step} up to {width_most_um} um a side")
    return counts


def finger_counts(table_counts, least, points=FINGER_POINTS):
    """The DC least and the table's next counts above it, points in all."""
    _count(least, "least finger count")
    counts = sorted(count for count in table_counts if count >= least)
    if least not in counts:
        raise StudyError(f"least finger count {least} is not in the DC table")
    if len(counts) < points:
        raise StudyError(f"the DC table holds {len(counts)} counts from {least} up, the grid needs {points}")
    return counts[:points]


def grid(segments, p_counts, n_counts, ladders=LADDERS_UM, units=UNITS):
    """Keys (N, p fingers, n fingers, p ladder, n ladder, units) of every grid point of one N."""
    _count(segments, "segment count")
    if segments not in SEGMENTS:
        raise StudyError(f"N {segments} is outside the optimiser's {SEGMENTS.start} to {SEGMENTS.stop - 1}")
    for what, values in (("p finger counts", p_counts), ("n finger counts", n_counts), ("unit counts", units)):
        if not values:
            raise StudyError(f"no {what}")
        for value in values:
            _count(value, what)
    low, high = kits.bounds("sky130", "p_ladder.resistor_um")
    if not ladders:
        raise StudyError("no ladder lengths")
    for length in ladders:
        if not _finite(length) or not low <= length <= high:
            raise StudyError(f"ladder length {length!r} um is outside the optimiser's {low} to {high} um")
    if max(units) > optimise.UNITS_MOST:
        raise StudyError(f"{max(units)} units, above the {optimise.UNITS_MOST} of the parameterised clkout")
    return [(segments, p, n, p_ladder, n_ladder, count)
            for p in p_counts for n in n_counts for p_ladder in ladders for n_ladder in ladders for count in units]


def chunks(candidates, most=BATCH_MOST):
    _count(most, "batch size")
    return [candidates[start:start + most] for start in range(0, len(candidates), most)]


# ==========================================================================
# Judging
# ==========================================================================

def least_feasible(candidates, rows, binding):
    """Candidates that meet every row at its binding corner, least area first and in
    key order on equal areas; a failed or missing figure is a shortfall, never a pass."""
    found = []
    for candidate in candidates:
        if not _finite(candidate.area_um2):
            continue
        excess = sum(optimise.shortfall(row, candidate.value(binding[row.name], row)) for row in rows)
        if excess == 0:
            found.append(candidate)
    return sorted(found, key=lambda candidate: (candidate.area_um2, candidate.key()))


def ratio(sweep, optimiser):
    """Sweep over optimiser, of two positive figures."""
    for name, value in (("sweep", sweep), ("optimiser", optimiser)):
        if not _finite(value) or value <= 0:
            raise StudyError(f"the {name}'s figure {value!r} is not a positive number")
    return sweep / optimiser


def point(candidate):
    if candidate is None:
        return None
    return candidate.record()


# ==========================================================================
# Runs and time
# ==========================================================================

class CountedTools(optimise.Tools):
    """The optimiser's tools, also counting candidate evaluations (one sizing at one
    bench and corner, in a batch or on its plain netlists)."""

    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        self.evaluations = 0

    def batch(self, requests, units_most):
        self.evaluations += sum(len(request[2]) for request in requests)
        return super().batch(requests, units_most)


def _seconds(who):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


class Meter:
    """ngspice core time, the study's own CPU time and wall time from its start."""

    def __init__(self):
        self.wall = time.monotonic()
        self.children = _seconds(resource.RUSAGE_CHILDREN)
        self.own = _seconds(resource.RUSAGE_SELF)

    def read(self):
        return {"core_minutes": round((_seconds(resource.RUSAGE_CHILDREN) - self.children) / 60, 2),
                "sizer_cpu_minutes": round((_seconds(resource.RUSAGE_SELF) - self.own) / 60, 2),
                "wall_minutes": round((time.monotonic() - self.wall) / 60, 2)}


def dump(candidates, path):
    """Every candidate's point and figures, for reading the run afterwards."""
    found = [{**point(candidate), "screened": candidate.screened,
              "runs": {f"{corner} {bench}": result for (corner, bench), result in sorted(candidate.runs.items())}}
             for candidate in sorted(candidates, key=lambda candidate: candidate.key())]
    Path(path).write_text(json.dumps(found, indent=0, default=str) + "\n")


def _logger(path):
    handle = open(path, "w")

    def log(text):
        handle.write(text + "\n")
        handle.flush()
    return log


# ==========================================================================
# Optimiser
# ==========================================================================

def run_optimiser(spec, template, folder, workers, log):
    """The search of optimise.size (without the fault predictions and the bank that
    follow it), its chosen point re-run at every corner."""
    tools = CountedTools(spec, folder, optimise.MAX_RUNS, workers, log)
    search = optimise.Search(spec, template, tools, optimise.MAX_RUNS, log)
    meter = Meter()
    try:
        chosen = search.run()
    except (BudgetError, optimise.OutOfRuns) as error:
        raise StudyError(f"optimiser: run bound reached before a point was chosen: {error}") from None
    except paramnet.ParamError as error:
        raise StudyError(f"optimiser: parameterised decks: {error}") from None
    except optimise.OptimiseError as error:
        raise StudyError(f"optimiser: {error}") from None
    finally:
        # the screen's scaled device figures must not reach the sweep
        model.clear_cache()
    usage = meter.read()
    archive = list(search.archive.values())
    dump(archive, Path(folder) / "candidates.json")

    binding = least_feasible(archive, search.rows, search.binding)
    every = [candidate for candidate in search.finalists if candidate.excess(search.rows, search.corners) == 0]
    least_every = min(every + [chosen], key=lambda candidate: (candidate.area_um2, candidate.key()))
    return search, chosen, {
        "runs": tools.runs,
        "evaluations": tools.evaluations,
        "candidates": len(archive),
        "simulated": search.simulated,
        "screened_out": search.screened_out,
        "failed_runs": tools.failed,
        "failed_candidates": tools.failed_candidates,
        **usage,
        "chosen": point(chosen),
        "least_every_corner": point(least_every),
        "least_binding": point(binding[0]) if binding else None,
        "best_of_each_n": best_of_each_n(archive, search),
        "stopped": {str(segments): reason for segments, reason in search.stopped.items()},
        "dropped": {str(segments): reason for segments, reason in search.dropped.items()},
    }


def best_of_each_n(candidates, search):
    found = []
    for segments in SEGMENTS:
        ordered = least_feasible([candidate for candidate in candidates if candidate.segments == segments],
                                 search.rows, search.binding)
        if ordered:
            found.append(point(ordered[0]))
    return found


# ==========================================================================
# Sweep
# ==========================================================================

def dc_tables(search, template, segments_list):
    """One DC table at ss a segment count on the finger lattice, p and n counts equal
    in each probe; the least count of each side by the optimiser's rule."""
    probes = {}
    for segments in segments_list:
        probes[segments] = [optimise.Candidate(segments, count, count, template["p_ladder"]["resistor_um"],
                                               template["n_ladder"]["resistor_um"], 1)
                            for count in lattice(segments)]
    requests = [("dc", optimise.DC_CORNER, group, f"N {segments}, sweep DC table")
                for segments in segments_list for group in chunks(probes[segments])]
    search.simulate(requests)

    least = {}
    for segments in segments_list:
        table = {side: {probe.p_fingers: probe.runs[(optimise.DC_CORNER, "dc")] for probe in probes[segments]}
                 for side in "pn"}
        search.dc_table[segments] = table
        found = {side: search.dc_least(table[side], side) for side in "pn"}
        if None in found.values():
            search.dropped[segments] = "no finger count of the lattice meets the DC rows"
            continue
        least[segments] = found
    return least


def run_sweep(spec, template, folder, workers, log, units_most, segments_list=SEGMENTS):
    """Every grid point at each row's binding corner, then the least feasible points on
    their plain netlists at every corner until one meets every row."""
    tools = CountedTools(spec, folder, SWEEP_RUNS, workers, log)
    search = optimise.Search(spec, template, tools, SWEEP_RUNS, log)
    search.units_most = units_most
    meter = Meter()
    try:
        least = dc_tables(search, template, segments_list)

        # grid points with their DC figures from the tables
        points = {}
        for segments, found in least.items():
            counts = {side: finger_counts(search.dc_table[segments][side], found[side]) for side in "pn"}
            for key in grid(segments, counts["p"], counts["n"]):
                candidate = search.archive.setdefault(key, optimise.Candidate(*key))
                candidate.runs[(optimise.DC_CORNER, "dc")] = search.dc_figures(candidate)
                points.setdefault(segments, []).append(candidate)
        if not points:
            raise StudyError("sweep: no segment count has a finger count that meets the DC rows")
        requests = [(bench, corner, group, f"N {segments}, sweep")
                    for bench, corner in search.pairs for segments, members in points.items()
                    for group in chunks(members)]
        points = [candidate for members in points.values() for candidate in members]
        log(f"sweep: {len(points)} grid points")

        # areas are drawn while ngspice runs
        with ThreadPoolExecutor(1) as side:
            pending = side.submit(search.simulate, requests)
            for candidate in points:
                candidate.area_um2 = tools.area(candidate.sizing(template))
            pending.result()

        ordered = least_feasible(points, search.rows, search.binding)
        if not ordered:
            raise StudyError("sweep: no grid point meets the rows at their binding corners")

        # least points on their plain netlists at every corner
        chosen, tried = None, []
        for candidate in ordered[:FINAL_TRIES]:
            again = optimise.Candidate(*candidate.key())
            again.area_um2 = candidate.area_um2
            search.simulate([(bench, corner, [again], "sweep point")
                             for corner in search.corners for bench in optimise.BENCHES], plain=True)
            failing = search.failing(again, search.corners)
            tried.append({**point(again), "failing": failing})
            if again.excess(search.rows, search.corners) == 0:
                chosen = again
                break
        if chosen is None:
            raise StudyError(f"sweep: none of the {len(tried)} least grid points meets every row at every corner: "
                             + "; ".join(", ".join(entry["failing"]) for entry in tried))
    except (BudgetError, optimise.OutOfRuns) as error:
        raise StudyError(f"sweep: run bound reached: {error}") from None
    except paramnet.ParamError as error:
        raise StudyError(f"sweep: parameterised decks: {error}") from None
    except (optimise.OptimiseError, RunError) as error:
        raise StudyError(f"sweep: {error}") from None
    usage = meter.read()
    dump(points, Path(folder) / "candidates.json")

    return search, chosen, {
        "runs": tools.runs,
        "evaluations": tools.evaluations,
        "candidates": len(points),
        "simulated": len(points),
        "feasible_binding": len(ordered),
        "failed_runs": tools.failed,
        "failed_candidates": tools.failed_candidates,
        **usage,
        "chosen": point(chosen),
        "least_every_corner": point(chosen),
        "least_binding": point(ordered[0]),
        "tried_every_corner": tried,
        "best_of_each_n": best_of_each_n(points, search),
        "dc_least": {str(segments): found for segments, found in least.items()},
        "dropped": {str(segments): reason for segments, reason in search.dropped.items()},
    }


# ==========================================================================
# Figures file
# ==========================================================================

def _refuse_constant(name):
    raise ValueError(f"{name} is not a number")


def read_figures(path):
    """The study's figures file, every number of the comparison checked."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    try:
        figures = json.loads(text, parse_constant=_refuse_constant)
    except ValueError as error:
        raise StudyError(f"{path}: not JSON ({error})") from None
    if not isinstance(figures, dict) or not str(figures.get("generator", "")).startswith(SCRIPT):
        raise StudyError(f"{path}: not a figures file of {SCRIPT}")

    for method in METHODS:
        found = figures.get(method)
        if not isinstance(found, dict):
            raise StudyError(f"{path}: no '{method}' record")
        for name in NUMBERS:
            if not _finite(found.get(name)) or found[name] < 0:
                raise StudyError(f"{path}: {method}.{name} is {found.get(name)!r}")
        for name in ("chosen", "least_every_corner"):
            record = found.get(name)
            if not isinstance(record, dict) or not _finite(record.get("area_um2")) or record["area_um2"] <= 0:
                raise StudyError(f"{path}: {method}.{name} has no area")
    return figures


def describe(record):
    return (f"N {record['segments']}, fingers {record['pfet_fingers']}/{record['nfet_fingers']}, "
            f"ladders {record['p_ladder_um']:g}/{record['n_ladder_um']:g} um, {record['decap_tiles']} units")


def summary(figures):
    """Printed lines of the comparison."""
    lines = [f"{'method':10} {'area um2':>9}  {'point':46} {'runs':>5} {'evaluations':>11} "
             f"{'core-min':>8} {'wall-min':>8}"]
    for method in METHODS:
        found = figures[method]
        record = found["least_every_corner"]
        lines.append(f"{method:10} {record['area_um2']:9.1f}  {describe(record):46} {found['runs']:5d} "
                     f"{found['evaluations']:11d} {found['core_minutes']:8.1f} {found['wall_minutes']:8.1f}")
    chosen = figures["optimiser"]["chosen"]
    lines.append(f"optimiser's chosen point (least peak dI/dt at ff within 2 %): {chosen['area_um2']:.1f} um2, "
                 f"{describe(chosen)}")
    for method in METHODS:
        least = figures[method].get("least_binding")
        if least:
            lines.append(f"{method}'s least area at the binding corners: {least['area_um2']:.1f} um2, "
                         f"{describe(least)}")
    ratios = {name: ratio(figures["sweep"][name], figures["optimiser"][name])
              for name in ("runs", "evaluations", "core_minutes")}
    lines.append(f"sweep over optimiser: runs {ratios['runs']:.2f}, evaluations {ratios['evaluations']:.2f}, "
                 f"core-minutes {ratios['core_minutes']:.2f}, least area "
                 f"{ratio(figures['sweep']['least_every_corner']['area_um2'], figures['optimiser']['least_every_corner']['area_um2']):.3f}")
    return lines


# ==========================================================================
# Main
# ==========================================================================

def _sizing(candidate, template, command, record):
    sizing = candidate.sizing(template)
    sizing["source"] = command
    sizing["search"] = record
    return sizing


def main(argv=None):
    parser = argparse.ArgumentParser(description="least-area optimiser against a coarse grid sweep")
    parser.add_argument("--out", type=Path, default=None, help="run folder, a fresh one under /tmp if left out")
    parser.add_argument("--figures", type=Path, default=FIGURES, help="figures file to write")
    parser.add_argument("--summary", type=Path, default=None, help="print a figures file and run nothing")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)

    try:
        if arguments.summary:
            print("\n".join(summary(read_figures(arguments.summary))))
            return 0
        _count(arguments.workers, "--workers")
        return study(arguments)
    except StudyError as error:
        print(f"optimiser_vs_sweep: {error}", file=sys.stderr)
        return 1


def study(arguments):
    command = f".venv/bin/python {SCRIPT}" + (f" --out {arguments.out}" if arguments.out else "")
    try:
        spec = limits_file.load(str(LIMITS))
        spec = optimise.with_config_corners(spec, optimise.config_for(spec.kit))
        template = optimise.template_for(spec.kit)
        optimise._check_template(template, spec)
    except (limits_file.SpecError, optimise.OptimiseError, netlist.SizingError) as error:
        raise StudyError(str(error)) from None

    out = arguments.out or Path(tempfile.mkdtemp(prefix="optimiser_vs_sweep_"))
    if out.exists() and any(out.iterdir()):
        raise StudyError(f"run folder {out} is not empty")
    for name in METHODS:
        (out / name).mkdir(parents=True)
    made = datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")
    started = time.monotonic()

    print(f"optimiser: search of optimise.size on {arguments.workers} workers, log {out / 'optimiser.log'}",
          flush=True)
    search, chosen, optimiser = run_optimiser(spec, template, out / "optimiser", arguments.workers,
                                              _logger(out / "optimiser.log"))
    optimise.write_sizing(out / "optimiser" / "sizing.json", _sizing(chosen, template, command, optimiser))

    print(f"sweep: coarse grid on {arguments.workers} workers, log {out / 'sweep.log'}", flush=True)
    swept, point_found, sweep = run_sweep(spec, template, out / "sweep", arguments.workers,
                                          _logger(out / "sweep.log"), search.units_most)
    optimise.write_sizing(out / "sweep" / "sizing.json", _sizing(point_found, template, command, sweep))

    figures = {
        "generator": f"{SCRIPT}, generated file; every figure comes from one run of the command below",
        "command": command,
        "made_utc": made,
        "study_wall_minutes": round((time.monotonic() - started) / 60, 2),
        "workers": arguments.workers,
        "run_folder": str(out),
        "kit": spec.kit,
        "corners": list(search.corners),
        "binding_corners": dict(search.binding),
        "guard_band": dict(optimise.BANDS),
        "grid": {"segments": list(SEGMENTS), "finger_step": FINGER_STEP, "finger_points": FINGER_POINTS,
                 "dc_table_width_most_um": WIDTH_MOST_UM, "ladders_um": list(LADDERS_UM), "units": list(UNITS),
                 "batch_most": BATCH_MOST, "units_most": search.units_most},
        "optimiser": optimiser,
        "sweep": sweep,
    }
    figures["ratios"] = {name: round(ratio(sweep[name], optimiser[name]), 4)
                         for name in ("runs", "evaluations", "core_minutes")}
    figures["ratios"]["least_area"] = round(ratio(sweep["least_every_corner"]["area_um2"],
                                                  optimiser["least_every_corner"]["area_um2"]), 4)
    arguments.figures.write_text(json.dumps(figures, indent=1) + "\n")

    print("\n".join(summary(figures)))
    print(f"figures in {arguments.figures}, sizings and runs in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
