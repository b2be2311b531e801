# ==========================================================================
# cli.py  command line of the sizer
# ==========================================================================

import argparse
import os
import sys

from . import netlist
from .kits import KitError
from .ranges import check_ranges

CELLS = netlist.CELLS


def _netlist(args):
    sizing = check_ranges(netlist.load_sizing(args.sizing))
    folder = args.out or os.path.dirname(args.sizing) or "."
    for cell in args.cells:
        path = netlist.write(sizing, cell, folder)
        print(f"wrote {path}")


def _layout(args):
    from .layout import build
    sizing = check_ranges(netlist.load_sizing(args.sizing))
    build(sizing, args.cell, args.out)
    print(f"wrote {args.out}")


def _size(args):
    from . import optimise
    from .spec import load
    spec = load(args.limits)
    out = args.out or os.path.join("designs", spec.kit, "sizing.json")
    command = f"saaslewpadsizer size {args.limits} --max-runs {args.max_runs} --workers {args.workers}"

    def log(text):
        print(text, flush=True)

    sizing = optimise.size(spec, out, args.max_runs, workers=args.workers, command=command, log=log,
                           config=args.config)
    search = sizing["search"]
    print(f"chosen: N {sizing['segments']}, fingers {sizing['pfet_segment']['fingers']}/"
          f"{sizing['nfet_segment']['fingers']}, ladders {sizing['p_ladder']['resistor_um']:g}/"
          f"{sizing['n_ladder']['resistor_um']:g} um, {sizing['decap_tiles']} units, {search['area_um2']:.0f} um2, "
          f"peak dI/dt {search['peak_didt_a_per_ns_ff']} A/ns at ff")
    for best in search["best_of_each_n"]:
        if "dropped" in best:
            print(f"  N {best['segments']}: {best['dropped']}")
        else:
            print(f"  N {best['segments']}: fingers {best['pfet_fingers']}/{best['nfet_fingers']}, ladders "
                  f"{best['p_ladder_um']:g}/{best['n_ladder_um']:g} um, {best['decap_tiles']} units, "
                  f"{best['area_um2']} um2, peak dI/dt {best['peak_didt_a_per_ns_ff']} A/ns at ff")
    print(f"{search['runs']} of {search['max_runs']} runs ({search['fault_runs']} for the fault predictions), "
          f"{search['core_minutes']:.1f} ngspice core-minutes, "
          f"{search['wall_minutes']:.1f} min wall, {search['infeasible']} infeasible, "
          f"{search['failed_runs']} failed runs, {search['failed_candidates']} failed candidates")
    print(f"wrote {out} and the netlists beside it")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="saaslewpadsizer")
    verbs = parser.add_subparsers(dest="verb", required=True)

    verb = verbs.add_parser("netlist", help="write SPICE netlists from a sizing")
    verb.add_argument("sizing")
    verb.add_argument("--cells", nargs="+", choices=CELLS, default=["slewpad"])
    verb.add_argument("--out", help="folder, default the sizing's own")
    verb.set_defaults(run=_netlist)

    verb = verbs.add_parser("layout", help="write the GDS of one cell")
    verb.add_argument("sizing")
    verb.add_argument("--cell", choices=CELLS, default="slewpad")
    verb.add_argument("--out", required=True)
    verb.set_defaults(run=_layout)

    verb = verbs.add_parser("size", help="least-area sizing of clkout from a limits file")
    verb.add_argument("limits", nargs="?", default="signoff/clkout_sky130.limits.toml")
    verb.add_argument("--out", help="sizing file, netlists beside it, default designs/<kit>/sizing.json")
    verb.add_argument("--config", help="project configuration with more corners, default signoff/clkout_<kit>.toml")
    verb.add_argument("--max-runs", type=int, default=400)
    verb.add_argument("--workers", type=int, default=3)
    verb.set_defaults(run=_size)

    args = parser.parse_args(argv)
    from .droop import DroopError
    from .faultpredict import FaultError
    from .model import ModelError
    from .ngspice import RunError
    from .optimise import OptimiseError, OptimiseInputError
    from .paramnet import ParamError
    from .refbank import BankError
    from .spec import SpecError

    # bad input ends with status 2, a failed run with 1, each on one line
    bad_input = (SpecError, KitError, netlist.SizingError, netlist.OutputError, ParamError, OptimiseInputError)
    failed_run = (RunError, OptimiseError, ModelError, DroopError, FaultError, BankError)
    try:
        args.run(args)
    except bad_input as error:
        print(f"saaslewpadsizer: {_line(error)}", file=sys.stderr)
        return 2
    except failed_run as error:
        print(f"saaslewpadsizer: {_line(error)}", file=sys.stderr)
        return 1
    return 0


def _line(error):
    """An error's message on one line."""
    return " ".join(str(error).split()) or type(error).__name__
