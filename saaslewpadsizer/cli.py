# ==========================================================================
# cli.py  command line of the sizer
# ==========================================================================

import argparse
import os
import sys

from . import netlist
from .kits import KitError

CELLS = netlist.CELLS


def _netlist(args):
    sizing = netlist.load_sizing(args.sizing)
    folder = args.out or os.path.dirname(args.sizing) or "."
    for cell in args.cells:
        path = netlist.write(sizing, cell, folder)
        print(f"wrote {path}")


def _layout(args):
    from .layout import build
    sizing = netlist.load_sizing(args.sizing)
    build(sizing, args.cell, args.out)
    print(f"wrote {args.out}")


def _size(args):
    from . import optimise
    from .spec import load
    spec = load(args.limits)
    out = args.out or os.path.join("designs", spec.kit, "sizing.json")
    command = f"saaslewpadsizer size {args.limits} --max-runs {args.max_runs}"
    sizing = optimise.size(spec, out, args.max_runs, workers=args.workers, command=command)
    search = sizing["search"]
    print(f"N {sizing['segments']}, fingers {sizing['pfet_segment']['fingers']}/{sizing['nfet_segment']['fingers']}, "
          f"ladders {sizing['p_ladder']['resistor_um']:g}/{sizing['n_ladder']['resistor_um']:g} um, "
          f"{sizing['decap_units']} units, {search['area_um2']:.0f} um2")
    print(f"{search['runs']} runs, {search['core_minutes']:.1f} core-minutes, {search['infeasible']} infeasible")
    print(f"wrote {out}")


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
    verb.add_argument("limits")
    verb.add_argument("--out", help="sizing file, default designs/<kit>/sizing.json")
    verb.add_argument("--max-runs", type=int, default=400)
    verb.add_argument("--workers", type=int, default=3)
    verb.set_defaults(run=_size)

    args = parser.parse_args(argv)
    from .optimise import OptimiseError
    from .spec import SpecError
    try:
        args.run(args)
    except (KitError, netlist.SizingError, netlist.OutputError, OptimiseError, SpecError) as error:
        print(f"saaslewpadsizer: {error}", file=sys.stderr)
        return 2
    return 0
