# ==========================================================================
# split.py  sg13g2 crossings with res and cap corners apart
# ==========================================================================

import dataclasses
import importlib.util
import json
import sys
from pathlib import Path

from saaslewpadsizer import ngspice
from saaslewpadsizer import spec as limits

found = importlib.util.spec_from_file_location("crossings", Path(__file__).with_name("run.py"))
study = importlib.util.module_from_spec(found)
found.loader.exec_module(study)


def split(built):
    """Each crossing with the other corner of res, then of cap."""
    corners = {}
    for name in study.CROSSINGS_SG13G2:
        corner = built[name]
        other = "bcs" if corner.res == "wcs" else "wcs"
        corners[f"{name}_res_{other}"] = dataclasses.replace(corner, name=f"{name}_res_{other}", res=other)
        corners[f"{name}_cap_{other}"] = dataclasses.replace(corner, name=f"{name}_cap_{other}", cap=other)
    return corners


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: split.py run-folder")
    out = Path(argv[0])
    out.mkdir(parents=True, exist_ok=True)

    limits_path, designs, _, _ = study.kit_files("sg13g2")
    spec = limits.load(str(limits_path))
    corners = split(study.corners(spec))

    batch = ngspice.Batch(out / "runs", study.WORKERS, len(corners) * len(study.BENCH_CELLS), kit=spec.kit)
    jobs = [((name, bench), study.deck(spec, corner, bench, designs), figures)
            for name, corner in corners.items() for bench, (_, figures) in study.BENCH_CELLS.items()]
    figures = {}
    for (name, bench), result in batch.run(jobs):
        if isinstance(result, Exception):
            print(f"failed: {name} {bench}: {result}")
            continue
        for figure, value in result.items():
            figures.setdefault(f"{bench}.{figure}", {})[name] = value

    (out / "results.json").write_text(json.dumps({"figures": figures, "runs": batch.runs}, indent=1))
    for row, _, _ in study.rows(spec):
        values = figures.get(row.figure, {})
        print(f"{row.name:15} " + " ".join(f"{name}={value:.4g}" for name, value in values.items()))
    print(f"{batch.runs} runs, {batch.failed} failed, folder {out}")
    return 1 if batch.failed else 0


if __name__ == "__main__":
    sys.exit(main())
