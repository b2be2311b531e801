# ==========================================================================
# refdroop.py  equal-droop bench: decap units that refpad needs
# ==========================================================================
#
# Sign-off runs this once a corner with SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR and SIGNOFF_CORNER set. None of them names the kit, so the
# configuration's command gives it with --kit, which picks the kit's pair of
# decks. Each deck is its own ngspice run and folder:
#   clkdroop  clkout on settled single edges, the droop to match
#   refdroop  refpad with its bank, the recorded pair first, else the
#             bracket and bisection
# The search runs apart from clkout, so each of its transients holds only
# refpad and the bank.

import argparse
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from saaslewpadsizer import kitfiles, ngspice, paramnet, refpair  # noqa: E402
from saaslewpadsizer.ngspice import RunError  # noqa: E402
from saaslewpadsizer.paramnet import ParamError  # noqa: E402

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")

# figures each deck must print, and those that a failed check leaves out
DECKS = (
    ("clkdroop", ("clkout_rise_mv", "clkout_fall_mv", "clkout_droop_mv"), ()),
    ("refdroop", ("bank_units", "refdroop_runs", "refdroop_transients", "refdroop_recorded"),
     ("ref_decap_units", "refpad_droop_mv", "refpad_below_mv", "ref_resonance_mhz")),
)


def deck_text(name, header, netlist, extra=""):
    """A bench deck behind the corner's header and the cells, with package.spice found."""
    return f"* refdroop bench, {name}.sp\n.include {header}\n.include {netlist}\n{extra}{paramnet.bench_text(name)}"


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


def notes(folder):
    """The search's own lines about the record and the bracket."""
    text = (Path(folder) / "run.log").read_text()
    return [line.strip() for line in text.splitlines()
            if line.startswith("refdroop: ") and " refpad droops " not in line]


def run(header, netlist, folder, kit, count=0):
    """Every figure of the kit's two decks, with the recorded count M (0 for none), and the
    search's notes.

    A RunError or ParamError when a run or a deck fails."""
    folder = Path(folder)
    figures = {}
    said = []
    for bench, needed, maybe in DECKS:
        extra = ""
        if bench == "refdroop":
            extra = f".param clkout_droop_mv={figures['clkout_droop_mv']:.6g}\n.param recorded={count}\n"
        text = deck_text(kitfiles.deck_name(kit, bench), header, netlist, extra)
        figures.update(ngspice.run(text, folder / bench, needed, kit=kit))
        figures.update(optional(folder / bench, maybe))
        said += notes(folder / bench)
    return figures, said


def bank_units(kit):
    return refpair.bank_of_deck(kitfiles.deck(kit, "refdroop"))


def start(kit, record, corner):
    """The count M that the search simulates first, and a note on where it comes from.

    Without a record, as for a kit with no extracted cells yet, M is 0 and the deck
    runs its bracket and bisection, as it does where a recorded pair does not straddle."""
    if record in (None, refpair.NONE):
        return 0, f"no record is given for kit {kit}, so the full search runs"
    return refpair.recorded(record, corner, bank_units(kit))


def main(argv=None):
    parser = argparse.ArgumentParser(description="equal-droop bench of refpad against clkout")
    parser.add_argument("--kit", required=True, choices=sorted(kitfiles.DECKS), help="kit of the cells and decks")
    parser.add_argument("--record", help="recorded pairs of the corners; without one, or with none, the full "
                                         "search runs")
    arguments = parser.parse_args(argv)

    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"refdroop.py: {', '.join(missing)} not set; sign-off sets them", file=sys.stderr)
        return 2
    try:
        count, note = start(arguments.kit, arguments.record, os.environ["SIGNOFF_CORNER"])
        print(f"refdroop: {note}")
        figures, said = run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            os.environ["SIGNOFF_DIR"], arguments.kit, count)
    except (RunError, ParamError, refpair.PairError) as error:
        print(f"refdroop.py: {error}", file=sys.stderr)
        return 1
    for line in said:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
