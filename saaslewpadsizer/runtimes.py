# ==========================================================================
# runtimes.py  summed run time of each bench of a sign-off run
# ==========================================================================
#
# A run's time is taken from its folder: from the deck that sign-off writes
# (run.sp, or header.spice for a command) to the last write of its log.
# The runs of one check share the cores, so with no more runs than cores a
# bench's summed time is close to the core-seconds that it used.

import argparse
import sys
from pathlib import Path

STARTS = ("run.sp", "header.spice")
ENDS = ("run.log", "command.log")


class TimesError(RuntimeError):
    """A run folder whose time cannot be read."""


def run_seconds(folder):
    """Seconds from the run's deck to the last write of its log."""
    folder = Path(folder)
    for start, end in zip(STARTS, ENDS):
        if (folder / start).is_file():
            if not (folder / end).is_file():
                raise TimesError(f"{folder} has {start} but no {end}")
            return (folder / end).stat().st_mtime - (folder / start).stat().st_mtime
    raise TimesError(f"{folder} holds neither run.sp nor header.spice")


def bench_times(spec_folder):
    """Runs, summed seconds and longest seconds of each bench under a run's spec folder."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise TimesError(f"{spec_folder} is not a folder")
    found = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        seconds = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not seconds:
            raise TimesError(f"{bench} holds no run")
        found[bench.name] = (len(seconds), sum(seconds), max(seconds))
    if not found:
        raise TimesError(f"{spec_folder} holds no bench")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saaslewpadsizer.runtimes",
                                     description="summed run time of each bench of a sign-off run")
    parser.add_argument("folder", help="the run's folder, for example build/signoff/clkout_sky130")
    arguments = parser.parse_args(argv)
    try:
        times = bench_times(Path(arguments.folder) / "spec")
    except TimesError as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1

    print(f"{'bench':<10} {'runs':>5} {'summed s':>9} {'longest s':>10} {'core-min':>9}")
    total = 0.0
    for bench, (runs, summed, longest) in times.items():
        total += summed
        print(f"{bench:<10} {runs:>5} {summed:>9.0f} {longest:>10.0f} {summed / 60:>9.1f}")
    print(f"{'all':<10} {sum(runs for runs, _, _ in times.values()):>5} {total:>9.0f} {'':>10} {total / 60:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
