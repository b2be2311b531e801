# ==========================================================================
# run.py  delay against driver width at the shortest ladder
# ==========================================================================
#
# python studies/wide_driver/run.py --out FOLDER writes figures.json: the
# model's edge figures at ss for N = 2 over the pfet finger counts, at 30 pF
# and 60 pF with the shortest ladder resistors, and one point of each load
# simulated on the edge bench beside the model's figures there.

import argparse
import json
import sys
from pathlib import Path

from saaslewpadsizer import model, optimise, spec

ROOT    = Path(__file__).resolve().parents[2]
CASES   = ROOT / "tests" / "cases" / "heavy_load"
SCRIPT  = "studies/wide_driver/run.py"
LOADS   = ("cload30p", "cload60p")
FINGERS = (20, 30, 45, 60, 80, 100, 130, 160)
N_FINGERS = 30
SEGMENTS  = 2
CHECKED   = 60          # p fingers of the simulated point
FIGURES   = ("rise_ns", "tplh_ns", "predriver_rise_ns", "stagger_p_ns")
MAX_RUNS  = 12          # model runs of both loads and the two edge runs


class StudyError(ValueError):
    pass


def loaded(name):
    limits = spec.load(CASES / f"clkout_sky130_{name}.limits.toml")
    return optimise.with_config_corners(limits, CASES / f"clkout_sky130_{name}.toml")


def template():
    with open(ROOT / "designs" / "sky130" / "sizing.json") as handle:
        return json.load(handle)


def sweep(name, folder, tools=None):
    """Model figures at ss over FINGERS, and the edge bench at CHECKED fingers."""
    case = loaded(name)
    tools = tools or optimise.Tools(case, Path(folder) / name, MAX_RUNS, workers=2, log=lambda text: None)
    try:
        search = optimise.Search(case, template(), tools, MAX_RUNS, log=lambda text: None)
        tools.prepare_screen(template(), search.grid)
        rows = []
        for count in FINGERS:
            probe = optimise.Candidate(SEGMENTS, count, N_FINGERS, search.grid[0], search.grid[0], 1)
            figures = search.predict(probe)
            if figures is None:
                raise StudyError(f"{name}: no model figures at {count} fingers")
            rows.append({"p_fingers": count, **{key: round(figures[key], 4) for key in FIGURES}})

        # one point on the edge bench, the model's second opinion
        probe = optimise.Candidate(SEGMENTS, CHECKED, N_FINGERS, search.grid[0], search.grid[0], 1)
        ((simulated,),) = tools.batch([("edge", "ss", [probe.sizing(template())], True, "wide driver")],
                                      optimise.UNITS_MOST)
        if isinstance(simulated, Exception):
            raise StudyError(f"{name}: edge run at {CHECKED} fingers failed: {simulated}")
    finally:
        model.clear_cache()
    point = next(row for row in rows if row["p_fingers"] == CHECKED)
    return {"rows": rows, "ladder_um": search.grid[0],
            "checked": {"p_fingers": CHECKED, "model": {key: point[key] for key in ("rise_ns", "tplh_ns")},
                        "edge_bench": {key: round(simulated[key], 4) for key in ("rise_ns", "tplh_ns")}},
            "runs": tools.runs}


def least_delay(rows):
    """The row of least tplh_ns; a tie goes to the fewer fingers."""
    if not rows:
        raise StudyError("no rows")
    return min(rows, key=lambda row: (row["tplh_ns"], row["p_fingers"]))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    found = {"generator": f"{SCRIPT}, generated file", "segments": SEGMENTS, "n_fingers": N_FINGERS,
             "corner": "ss"}
    for name in LOADS:
        found[name] = sweep(name, folder)
        found[name]["least_tplh"] = least_delay(found[name]["rows"])
    (folder / "figures.json").write_text(json.dumps(found, indent=2) + "\n")
    print(f"wrote {folder / 'figures.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
