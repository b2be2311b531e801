# ==========================================================================
# droop.py  droop bench: clocked droop and the equal-droop search
# ==========================================================================
#
# Sign-off runs this once a corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set. Three decks, each its own ngspice run and folder:
#   droop.sp     clkout clocked at fclk, droop_pct
#   clkdroop.sp  clkout on settled single edges, the droop to match
#   refdroop.sp  refpad with its bank, ref_decap_units by bisection
# The search runs apart from clkout, so each of its transients holds only
# refpad and the bank.

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from saaslewpadsizer import ngspice, paramnet  # noqa: E402
from saaslewpadsizer.ngspice import RunError  # noqa: E402
from saaslewpadsizer.paramnet import ParamError  # noqa: E402

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

# figures each deck must print, and those that a failed check leaves out
DECKS = (
    ("droop", ("droop_pct",), ()),
    ("clkdroop", ("clkout_rise_mv", "clkout_fall_mv", "clkout_droop_mv"), ()),
    ("refdroop", ("bank_units", "refdroop_runs", "refdroop_transients"),
     ("ref_decap_units", "refpad_droop_mv", "ref_resonance_mhz")),
)


def deck_text(name, header, netlist, extra=""):
    """A bench deck behind the corner's header and the cells, with package.spice found."""
    return f"* droop bench, {name}.sp\n.include {header}\n.include {netlist}\n{extra}{paramnet.bench_text(name)}"


def optional(folder, names):
    """Figures that a deck prints only when its checks hold."""
    found = {}
    text = (Path(folder) / "run.log").read_text()
    for name in names:
        try:
            found.update(ngspice.parse(text, [name]))
        except RunError:
            continue
    return found


def run(header, netlist, folder, kit="sky130"):
    """Every figure of the three decks; a RunError or ParamError when a run or a deck fails."""
    folder = Path(folder)
    figures = {}
    for name, needed, maybe in DECKS:
        extra = ""
        if name == "refdroop":
            extra = f".param clkout_droop_mv={figures['clkout_droop_mv']:.6g}\n"
        text = deck_text(name, header, netlist, extra)
        figures.update(ngspice.run(text, folder / name, needed, kit=kit))
        figures.update(optional(folder / name, maybe))
    return figures


def main():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"droop.py: {', '.join(missing)} not set; sign-off sets them", file=sys.stderr)
        return 2
    try:
        figures = run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    except (RunError, ParamError) as error:
        print(f"droop.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
