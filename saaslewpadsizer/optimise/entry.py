# ==========================================================================
# entry.py  search, re-run and write the sizing
# ==========================================================================

import json
import os
import resource
import tempfile
import time
from pathlib import Path

from .. import faultpredict, kitfiles, model, netlist, paramnet, refbank
from ..kits import kit as find_kit
from ..ngspice import ROOT, BudgetError, RunError
from ..ranges import check_ranges
from .bound import stated_bound
from .candidate import _rounded
from .rows import (BAND_BASIS, BANDS, OptimiseError, OptimiseInputError, OutOfRuns, config_for,
                   with_config_corners)
from .search import Search
from .settings import (BASE_VARIABLES, BENCHES, FINGER_HOLE_UM, FINGER_ROOM, FINGER_UM, MAX_RUNS, ROOM_SHARE,
                       SCREEN_MARGIN, SEGMENTS, WORKERS)
from .taper import FANOUT_BEFORE, FANOUT_LAST, FANOUT_PULL, PREDRIVER_FORM, stage_most_um
from .tools import Tools


def template_for(kit):
    return netlist.load_sizing(kitfiles.sizing(kit))


def _check_template(template, spec):
    if template.get("kit") != spec.kit:
        raise OptimiseInputError(f"the sizing form is for kit {template.get('kit')!r}, the specification for '{spec.kit}'")
    for key in ("length_um", "p_ladder", "n_ladder", "predriver", "decapunit"):
        if key not in template:
            raise OptimiseInputError(f"the sizing form has no '{key}'")
    low, high = FINGER_HOLE_UM
    if low <= FINGER_UM <= high:
        raise OptimiseError(f"finger width {FINGER_UM} um is inside {low} to {high} um")


def write_sizing(path, sizing):
    path = Path(path)
    if not path.parent.is_dir():
        raise netlist.OutputError(f"output folder {path.parent} does not exist")
    text = json.dumps(sizing, indent=2) + "\n"
    handle, scratch = tempfile.mkstemp(dir=path.parent, suffix=".json")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(scratch, path)
    return path


def fault_predictions(spec, sizing, tools, corners):
    """DR-8 predictions of saaslewpadsizer/faultpredict.py, every run counted by the tools."""
    try:
        return faultpredict.predict(spec, sizing, tools, list(corners))
    except Exception as error:
        raise OptimiseError(f"fault predictions: {error}") from None


def size(spec, out, max_runs=MAX_RUNS, template=None, tools=None, workers=WORKERS, command="", log=print,
         config=None):
    """Searches, re-runs the chosen point at every corner and writes the sizing and
    its netlists beside it; no file on failure."""
    find_kit(spec.kit)
    if isinstance(max_runs, bool) or not isinstance(max_runs, int) or not 1 <= max_runs <= MAX_RUNS:
        raise OptimiseInputError(f"--max-runs must be a count from 1 to {MAX_RUNS}, not {max_runs!r}")
    spec = with_config_corners(spec, config or config_for(spec.kit))
    template = template if template is not None else template_for(spec.kit)
    _check_template(template, spec)
    check_ranges(template)
    out = Path(out)
    if not out.parent.is_dir():
        raise netlist.OutputError(f"output folder {out.parent} does not exist")

    started = time.monotonic()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    scratch = None
    if tools is None:
        (ROOT / "build").mkdir(exist_ok=True)
        scratch = Path(tempfile.mkdtemp(prefix="size_", dir=ROOT / "build"))
        tools = Tools(spec, scratch, max_runs, workers, log)
    search = Search(spec, template, tools, max_runs, log)
    try:
        chosen = search.run()
        stagger = search.stagger(chosen)
        best = search.records()
    except (BudgetError, OutOfRuns) as error:
        raise OptimiseError(f"run bound reached before a point was chosen: {error}") from None
    except paramnet.ParamError as error:
        raise OptimiseError(f"parameterised decks: {error}") from None
    finally:
        # the screen's scaled device figures must not reach later model calls
        model.clear_cache()
    sizing = chosen.sizing(template)
    for side in "pn":
        entered, reason = search.cf.get(chosen.segments, {}).get(side, (False, "no Cf decision was made"))
        if entered:
            value = sizing[f"{side}_ladder"]["cf_fF"]
            reason += f", which chose {value:g} fF" if value else ", which chose none"
        sizing[f"{side}_ladder"]["cf_reason"] = reason

    # DR-8 fault predictions, under sizing["faults"]
    searched = tools.runs
    faults = fault_predictions(spec, sizing, tools, search.corners)
    predicted = tools.runs

    # the equal-droop bank of the chosen point, by the charge rule
    try:
        bank = refbank.record(refbank.simulate(spec, sizing, scratch or out.parent, corners=search.corners,
                                               runner=tools))
    except (refbank.BankError, RunError) as error:
        raise OptimiseError(f"refdroop bank: {error}") from None
    sizing["refdroop_bank"] = bank

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    mine = resource.getrusage(resource.RUSAGE_SELF)
    ngspice_seconds = (after.ru_utime + after.ru_stime) - (children.ru_utime + children.ru_stime)
    own_seconds = (mine.ru_utime + mine.ru_stime) - (own.ru_utime + own.ru_stime)

    sizing["source"] = command or "saaslewpadsizer size"
    sizing["search"] = {
        "method": f"scipy differential evolution a segment count (N = {SEGMENTS.start} to {SEGMENTS.stop - 1}) "
                  "on parameterised netlists, model screen at ss, candidates at each row's binding corner, "
                  "finalists and the chosen point at every corner",
        "runs": tools.runs,
        "search_runs": searched,
        "fault_runs": predicted - searched,
        "bank_runs": tools.runs - predicted,
        "max_runs": max_runs,
        "core_minutes": round(ngspice_seconds / 60, 2),
        "sizer_cpu_minutes": round(own_seconds / 60, 2),
        "wall_minutes": round((time.monotonic() - started) / 60, 2),
        "workers": workers,
        "failed_runs": tools.failed,
        "failed_candidates": tools.failed_candidates,
        "model_failures": search.model_failures,
        "candidates": len(search.archive),
        "simulated": search.simulated,
        "screened_out": search.screened_out,
        "infeasible": search.infeasible,
        "guard_band": dict(BANDS),
        "guard_band_basis": dict(BAND_BASIS),
        "screen_margin": SCREEN_MARGIN,
        "binding_corners": dict(search.binding),
        "corners": list(search.corners),
        "decap": search.decap,
        "decap_tile": search.tile,
        "area_um2": _rounded(chosen.area_um2, 2),
        "peak_didt_a_per_ns_ff": _rounded(chosen.peak_didt()),
        "stagger_ns_ss": stagger,
        "figures": {corner: {bench: chosen.runs[(corner, bench)] for bench in BENCHES} for corner in search.corners},
        "best_of_each_n": best,
        "run_bound": stated_bound({segments: search.variables.get(segments, BASE_VARIABLES)
                                   for segments in SEGMENTS}, len(search.corners)),
        "stopped": {str(segments): reason for segments, reason in search.stopped.items()},
        "widths": {str(segments): found for segments, found in search.widths.items()},
        "room": {"fingers_above_a_dc_least": FINGER_ROOM, "share_of_an_edge_least": ROOM_SHARE},
        "predriver_taper": {"form": PREDRIVER_FORM[spec.kit], "fanout_last": FANOUT_LAST,
                            "fanout_before": FANOUT_BEFORE, "fanout_pull": FANOUT_PULL,
                            "stage_most_um": stage_most_um(spec.kit)},
        "runs_folder": str(scratch) if scratch else None,
    }

    sizing["faults"] = faults

    check_ranges(sizing)
    for cell in netlist.CELLS:
        netlist.cell_lines(sizing, cell)
    write_sizing(out, sizing)
    for cell in netlist.CELLS:
        netlist.write(sizing, cell, str(out.parent))
    return sizing
