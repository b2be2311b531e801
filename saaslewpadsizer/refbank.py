# ==========================================================================
# refbank.py  bank size of the equal-droop search, by charge rule
# ==========================================================================
#
# Architecture section 3: refpad's largest VDD charge over one edge, over
# clkout's least settled-edge droop, is the decap that the search can need
# at most (the rule ignores the package). In units of the least decapunit,
# rounded up so that the whole bank, bank_units - 1 units, holds it.

import argparse
import json
import math
import sys
from pathlib import Path

from . import kitfiles, model, netlist, ngspice, paramnet, spec as specs
from .droop import unit_deck
from .kits import KitError
from .ngspice import ROOT, RunError
from .ranges import check_ranges

BENCHES = ROOT / "benches"


class BankError(ValueError):
    pass


# ==========================================================================
# Decks
# ==========================================================================

def _cells(sizing, names):
    lines = []
    for name in names:
        lines += netlist.cell_lines(sizing, name)
    return "\n".join(lines) + "\n"


def _head(spec, corner, title):
    return f"* {title}, {corner.name}\n" + ngspice.header(spec, corner) + ngspice.parameters(corner)


def charge_deck(spec, corner, cells):
    """refpad's VDD charge over a rising and a falling edge from settled rails, in pC."""
    corner = spec.corner(corner) if isinstance(corner, str) else corner
    body = f"""{cells}.include {BENCHES / 'package.spice'}
.param rising=1
.param tedge={{tin/0.8}} tdelay=5n tstop=55n
vboard bvdd 0 {{vdd}}
xpkg bvdd vddd vssd pad board package
cload board 0 {{cload}}
vin in vssd pulse({{vdd*(1-rising)}} {{vdd*rising}} {{tdelay}} {{tedge}} {{tedge}} 1 2)
vprobe vddd vddc 0
xref in pad vddc vssd refpad
.option abstol=1e-10 reltol=1e-4
.save i(vprobe)
.tran 20p {{tstop}} 0 100p
.control
set num_threads=1
let rise_pc = 0
let fall_pc = 0
alterparam rising = 1
reset
run
meas tran rise_c integ i(vprobe) from=0 to=55n
let rise_pc = 1e12*rise_c
destroy all
alterparam rising = 0
reset
run
meas tran fall_c integ i(vprobe) from=0 to=55n
let fall_pc = 1e12*fall_c
let refpad_rise_pc = rise_pc
let refpad_fall_pc = fall_pc
print refpad_rise_pc refpad_fall_pc
.endc
.end
"""
    return _head(spec, corner, "refpad edge charge") + body


def clkdroop_deck(spec, corner, cells):
    """The kit's clkdroop deck behind the corner's header and the given cells."""
    corner = spec.corner(corner) if isinstance(corner, str) else corner
    name = kitfiles.deck_name(spec.kit, "clkdroop")
    try:
        bench = paramnet.bench_text(name)
    except paramnet.ParamError as error:
        raise BankError(f"{error}; benches/make_refdroop.py --kit {spec.kit} --only clkdroop writes it") from None
    return _head(spec, corner, "clkout settled-edge droop") + cells + bench


# ==========================================================================
# Rule
# ==========================================================================

def bank_units(charge_c, droop_v, unit_f):
    """Least power of two whose bank of bank_units - 1 units holds charge_c / droop_v."""
    for value, what in ((charge_c, "charge"), (droop_v, "droop"), (unit_f, "unit capacitance")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BankError(f"{what} {value!r} is not a positive number")
    # rounded first, so that float error never adds a unit
    needed = math.ceil(round(charge_c / droop_v / unit_f, 6))
    units = 2
    while units - 1 < needed:
        units *= 2
    return needed, units


def record(figures):
    """The refdroop_bank record from each corner's charge, clkout droop and unit capacitance."""
    if not figures:
        raise BankError("no corner was simulated")
    charges = {name: max(found["refpad_rise_pc"], found["refpad_fall_pc"]) for name, found in figures.items()}
    droops = {name: found["clkout_droop_mv"] for name, found in figures.items()}
    units_pf = {name: found["unit_pf"] for name, found in figures.items()}
    charge_corner = model.worst_corner(charges, greatest=True)
    droop_corner = model.worst_corner(droops, greatest=False)
    unit_corner = model.worst_corner(units_pf, greatest=False)
    charge, droop, unit = charges[charge_corner], droops[droop_corner], units_pf[unit_corner]
    needed, units = bank_units(charge * 1e-12, droop * 1e-3, unit * 1e-12)
    source = (f"charge rule: refpad's largest VDD charge over one edge ({charge:.1f} pC at {charge_corner}) over "
              f"clkout's least settled-edge droop ({droop:.1f} mV at {droop_corner}) is {needed} decapunits of "
              f"{unit:.2f} pF ({unit_corner}), rounded up to {units}")
    return {"units": units, "source": source, "needed_units": needed,
            "charge_pc": round(charge, 3), "charge_corner": charge_corner,
            "droop_mv": round(droop, 3), "droop_corner": droop_corner,
            "unit_pf": round(unit, 4), "unit_corner": unit_corner,
            "corners": {name: {key: round(value, 4) for key, value in found.items()} for name, found in figures.items()}}


def simulate(spec, sizing, folder, workers=3, corners=None, runner=None):
    """Three runs a corner on the schematic cells; every corner's figures or a BankError.
    A runner with run(jobs), such as the optimiser's, counts the runs against its bound."""
    if kitfiles.of_sizing(sizing) != spec.kit:
        raise BankError(f"the sizing is of kit {sizing['kit']} and the specification of {spec.kit}")
    corners = corners or [corner.name for corner in spec.corners]
    jobs = []
    for name in corners:
        corner = spec.corner(name)
        jobs.append(((name, "charge"), charge_deck(spec, corner, _cells(sizing, ["refpad"])),
                     ("refpad_rise_pc", "refpad_fall_pc")))
        jobs.append(((name, "droop"), clkdroop_deck(spec, corner, _cells(sizing, ["slewpad", "decaptile", "clkout"])),
                     ("clkout_droop_mv",)))
        cells = Path(folder) / "bank_cells"
        cells.mkdir(parents=True, exist_ok=True)
        (cells / "decapunit.spice").write_text("\n".join(netlist.cell_lines(sizing, "decapunit")) + "\n")
        jobs.append(((name, "unit"), unit_deck(spec, corner, [cells / "decapunit.spice"]), ("unit_pf",)))

    runner = runner or ngspice.Batch(Path(folder) / "runs", workers, len(jobs), kit=spec.kit)
    figures = {name: {} for name in corners}
    for (name, _), found in runner.run(jobs):
        if isinstance(found, Exception):
            raise BankError(f"{name}: {found}")
        figures[name].update(found)
    return figures


# ==========================================================================
# Command line
# ==========================================================================

def files(sizing, limits=None, config=None):
    """Limits file and configuration, each the given one or else that of the sizing's kit."""
    kit = kitfiles.of_sizing(sizing)
    return limits or kitfiles.limits(kit), config or kitfiles.config(kit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saaslewpadsizer.refbank",
                                     description="size the equal-droop bank by the charge rule and record it")
    parser.add_argument("sizing", help="sizing.json, whose refdroop_bank record is rewritten")
    parser.add_argument("--limits", help="default signoff/clkout_<kit>.limits.toml of the sizing's kit")
    parser.add_argument("--config", help="project configuration with the crossings, default "
                                         "signoff/clkout_<kit>.toml of the sizing's kit")
    parser.add_argument("--runs", default="build/refbank", help="folder of the runs")
    parser.add_argument("--workers", type=int, default=3)
    arguments = parser.parse_args(argv)

    try:
        path = Path(arguments.sizing)
        sizing = check_ranges(netlist.load_sizing(path))
        limits, config = files(sizing, arguments.limits, arguments.config)
        spec = specs.with_project_corners(specs.load(limits), config)
        found = record(simulate(spec, sizing, arguments.runs, arguments.workers))
    except (specs.SpecError, netlist.SizingError, KitError, BankError, RunError, paramnet.ParamError, OSError) as error:
        print(f"refbank: {error}", file=sys.stderr)
        return 2
    sizing["refdroop_bank"] = found
    path.write_text(json.dumps(sizing, indent=2) + "\n")
    print(f"refdroop_bank: {found['units']} units ({found['source']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
