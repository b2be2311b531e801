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

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (KitError, netlist.SizingError, netlist.OutputError) as error:
        print(f"saaslewpadsizer: {error}", file=sys.stderr)
        return 2
    return 0
