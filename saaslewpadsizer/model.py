# ==========================================================================
# model.py  equation model of the segmented driver
# ==========================================================================
# Equation numbers are those of "EMI Minimization Circuits for a High Speed
# Embedded Processor" (eq. 2 to 4 in section II, decap and resonance rules
# in section III).

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from .kits import kit as find_kit
from .netlist import FEEDBACK, SizingError, fingers_of, lookup, refpad_chains
from .ngspice import ROOT, RunError, header, parameters
from .spec import Corner

FIT_PATH = ROOT / "studies" / "ladder_delay" / "fit.json"
FORMS    = ("elmore", "eq4")

DROOP_FRACTION = 0.10      # dV of the decap rule, of VDD
SMALL_VDS      = 0.1       # V, on-resistance
UNIT_P_UM      = 2.0       # unit inverter of the delay fit
UNIT_N_UM      = 1.0
FANOUTS        = (1, 4)    # chains of the delay fit
TRANSFER_STEPS = 24        # gate steps of the transfer table, over vdd

# device lines, widths and lengths in um
DEVICES = {
    "sky130": {
        "n": "sky130_fd_pr__nfet_g5v0d10v5",
        "p": "sky130_fd_pr__pfet_g5v0d10v5",
        "resistor": "sky130_fd_pr__res_high_po_0p35 l={length:g}",
        "scale": 1.0,
    },
    "sg13g2": {
        "n": "sg13_hv_nmos",
        "p": "sg13_hv_pmos",
        "resistor": "rppd w={width:g}e-6 l={length:g}e-6",
        "scale": 1e-6,
    },
}

_CACHE = {}


class ModelError(ValueError):
    pass


# --------------------------------------------------------------------------
# Checked inputs
# --------------------------------------------------------------------------

def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ModelError(f"{what} must be a whole number of at least 1, not {value!r}")
    return value


def _param(corner, name):
    if name not in corner.params:
        raise ModelError(f"corner {corner.name} has no parameter '{name}'")
    return _positive(corner.params[name], f"corner {corner.name} parameter {name}")


def _sizing(sizing, *keys, least=None):
    node = lookup(sizing, *keys)
    name = ".".join(keys)
    if isinstance(node, bool) or not isinstance(node, (int, float)) or not math.isfinite(node):
        raise SizingError(f"sizing {name} must be a number, not {node!r}")
    if least is not None and node < least:
        raise SizingError(f"sizing {name} must be at least {least}, not {node!r}")
    return float(node)


def _corner(spec, corner):
    if isinstance(corner, Corner):
        return corner
    return spec.corner(corner)


def _devices(kit):
    if kit not in DEVICES:
        raise ModelError(f"no device forms for kit '{kit}' (known: {', '.join(DEVICES)})")
    return DEVICES[kit]


def _mos(kit, name, kind, drain, gate, source, width_um, length_um):
    forms = _devices(kit)
    scale = forms["scale"]
    fingers = f" ng={fingers_of(find_kit(kit), width_um)}" if find_kit(kit).finger_most_um else ""
    return (f"X{name} {drain} {gate} {source} {source} {forms[kind]} "
            f"w={width_um * scale:g} l={length_um * scale:g}{fingers}")


# --------------------------------------------------------------------------
# Runs, cached by deck
# --------------------------------------------------------------------------

def clear_cache():
    _CACHE.clear()


def _measure(runner, jobs):
    """Runs the decks not yet seen; any failed run is an error, never a value."""
    fresh = {deck: (deck, deck, figures) for key, deck, figures in jobs if deck not in _CACHE}
    if fresh:
        for deck, result in runner.run(list(fresh.values())):
            if isinstance(result, Exception):
                raise RunError(f"model run failed: {result}")
            _CACHE[deck] = dict(result)

    found = {}
    for key, deck, figures in jobs:
        values = _CACHE[deck]
        missing = [figure for figure in figures if figure not in values]
        if missing:
            raise RunError(f"model run printed no {', '.join(missing)}")
        found[key] = values
    return found


def _deck(title, spec, corner, body, control):
    lines = [f"* {title}", header(spec, corner), parameters(corner), *body,
             ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ==========================================================================
# Eq. 3, segment on-resistance
# ==========================================================================

def device_deck(spec, corner, kind, width_um, length_um):
    if kind not in ("p", "n"):
        raise ModelError(f"device kind must be 'p' or 'n', not {kind!r}")
    width_um = _positive(width_um, "device width")
    length_um = _positive(length_um, "device length")
    vdd = corner.vdd
    supply = f"{vdd:g}" if kind == "p" else "0"
    on = "0" if kind == "p" else f"{vdd:g}"
    off = f"{vdd:g}" if kind == "p" else "0"

    # The gate charge is taken with the drain swept against the gate, as in an
    # output edge, so the Miller charge of the gate-drain overlap counts twice.
    body = [
        f"vsupply rail 0 {supply}",
        f"vgate gate 0 {on}",
        f"vdrain drain 0 {vdd - SMALL_VDS:g}" if kind == "p" else f"vdrain drain 0 {SMALL_VDS:g}",
        _mos(spec.kit, "dc", kind, "drain", "gate", "rail", width_um, length_um),
        f"vsweep sweep 0 pulse({off} {on} 1n 1n 1n 10n 20n)",
        f"vmiller miller 0 pulse({on} {off} 1n 1n 1n 10n 20n)",
        _mos(spec.kit, "tr", kind, "miller", "sweep", "rail", width_um, length_um),
    ]
    saturated = "0" if kind == "p" else f"{vdd:g}"
    control = [
        "op",
        f"let rp_ohm = {SMALL_VDS:g}/abs(i(vdrain))",
        "print rp_ohm",
        f"alter vdrain dc={saturated}",
        "op",
        "let isat_a = abs(i(vdrain))",
        "print isat_a",
        f"alter vdrain dc={vdd / 2:g}",
        "op",
        "let ihalf_a = abs(i(vdrain))",
        "print ihalf_a",
        f"alter vdrain dc={saturated}",
    ]

    # transfer table, swept one step past each rail so every point is inside the sweep
    step_v = vdd / TRANSFER_STEPS
    control.append(f"dc vgate {-step_v:g} {vdd + step_v:g} {step_v:g}")
    for step in range(TRANSFER_STEPS + 1):
        volts = vdd * step / TRANSFER_STEPS
        control += [f"meas dc id{step:02d} find i(vdrain) at={volts if kind == 'n' else vdd - volts:g}",
                    f"let id{step:02d}_a = abs(id{step:02d})", f"print id{step:02d}_a"]
    control += [
        "tran 5p 4n",
        "meas tran gate_c integ i(vsweep) from=0.5n to=3.5n",
        f"let cg_f_per_um = abs(gate_c)/({vdd:g}*{width_um:g})",
        "print cg_f_per_um",
    ]
    title = f"{kind} device {width_um:g}/{length_um:g} um at {corner.name}"
    return _deck(title, spec, corner, body, control)


DEVICE_FIGURES = ("rp_ohm", "isat_a", "ihalf_a", "cg_f_per_um",
                  *(f"id{step:02d}_a" for step in range(TRANSFER_STEPS + 1)))


def device(spec, corner, kind, width_um, length_um, runner):
    """Rp (VGS = vdd, VDS = 0.1 V), drain current at VGS = vdd with VDS = vdd and vdd/2, the
    transfer table at VDS = vdd (idNN_a at VGS = NN/24 of vdd), all of the whole device, and
    gate charge per um."""
    corner = _corner(spec, corner)
    deck = device_deck(spec, corner, kind, width_um, length_um)
    return _measure(runner, [(kind, deck, DEVICE_FIGURES)])[kind]


def on_resistance(spec, corner, kind, width_um, length_um, runner):
    return device(spec, corner, kind, width_um, length_um, runner)["rp_ohm"]


def segment_resistance(rp_ohm, segments):
    """Eq. 3: each of N segments of the whole device has N*Rp."""
    return _count(segments, "segments") * _positive(rp_ohm, "Rp")


def scaled_resistance(rp_ohm, width_um, new_width_um):
    """Eq. 2: 1/Rp grows with W at a fixed L."""
    return _positive(rp_ohm, "Rp") * _positive(width_um, "width") / _positive(new_width_um, "new width")


# ==========================================================================
# Eq. 4, ladder delay
# ==========================================================================

def ladder_delay_eq4(segments, rg_ohm, cf_f, td1_s=None):
    """Eq. 4 as printed: TdN = Td1 + (N-1)^2*Rg*Cf, with Td1 = Rg*Cf unless given."""
    unit = _positive(rg_ohm, "Rg") * _positive(cf_f, "Cf")
    first = unit if td1_s is None else _positive(td1_s, "Td1")
    return first + (_count(segments, "segments") - 1) ** 2 * unit


def load_fit(path=None):
    path = path or FIT_PATH
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no ladder fit (make it with python -m studies.ladder_delay.run)") from None
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: unreadable ladder fit ({error})") from None

    if not isinstance(data, dict) or data.get("form") not in FORMS:
        raise ModelError(f"{path}: 'form' must be one of {', '.join(FORMS)}")
    if not isinstance(data.get("k"), dict) or not data["k"]:
        raise ModelError(f"{path}: 'k' must map each kit to its coefficient")
    for kit, k in data["k"].items():
        _positive(k, f"{path}: k of {kit}")
    return {"form": data["form"], "k": dict(data["k"]), "path": str(path)}


def fitted_coefficient(kit, fit=None):
    fit = fit or load_fit()
    if kit not in fit["k"]:
        raise ModelError(f"{fit.get('path', 'ladder fit')}: no coefficient for kit '{kit}'")
    return fit["form"], fit["k"][kit]


def ladder_delay(segments, rg_ohm, cf_f, kit, fit=None, node=None):
    """Fitted 50 % delay to gate `node` (the last by default) of an N-gate ladder.
    In the Elmore form a gate before the last keeps the fitted coefficient on its
    own Elmore sum, the later gates loading it. In the eq. 4 form it is taken as
    the last gate of a ladder of its own length."""
    form, k = fitted_coefficient(kit, fit)
    segments = _count(segments, "segments")
    node = segments if node is None else _count(node, "node")
    if node > segments:
        raise ModelError(f"node {node} is past the last of {segments} gates")
    unit = _positive(rg_ohm, "Rg") * _positive(cf_f, "Cf")
    if form == "elmore":
        return k * unit * (node * segments - node * (node - 1) / 2)
    return unit + k * unit * (node - 1) ** 2


def ladder_unit(segments, delay_s, kit, fit=None):
    """Rg*Cf that gives a target delay to the last gate through the fitted form."""
    return _positive(delay_s, "delay") / ladder_delay(segments, 1.0, 1.0, kit, fit)


# ==========================================================================
# Section III, decap start and resonance bound
# ==========================================================================

def edge_charge(times_s, currents_a, start_s, stop_s):
    """Charge drawn from VDD between two times of a simulated supply current (trapezoids)."""
    if len(times_s) != len(currents_a) or len(times_s) < 2:
        raise ModelError("supply current needs at least two samples of time and current")
    if not start_s < stop_s:
        raise ModelError(f"edge window {start_s} to {stop_s} is empty")
    if start_s < times_s[0] or stop_s > times_s[-1]:
        raise ModelError(f"edge window {start_s} to {stop_s} is outside the samples")

    charge = 0.0
    for index in range(1, len(times_s)):
        left, right = times_s[index - 1], times_s[index]
        if not (math.isfinite(currents_a[index - 1]) and math.isfinite(currents_a[index])):
            raise ModelError(f"supply current is not finite near {left} s")
        if right <= left:
            raise ModelError(f"sample times do not rise at {right} s")
        low, high = max(left, start_s), min(right, stop_s)
        if high <= low:
            continue
        slope = (currents_a[index] - currents_a[index - 1]) / (right - left)
        at_low = currents_a[index - 1] + slope * (low - left)
        at_high = currents_a[index - 1] + slope * (high - left)
        charge += (at_low + at_high) / 2 * (high - low)
    return charge


def decap_starting_value(charge_c, vdd):
    """C > I*dt/dV with dV = 10 % of VDD. The package supplies part of the
    charge during a slow edge, so this is where the search starts, not a bound."""
    return _positive(charge_c, "edge charge") / (DROOP_FRACTION * _positive(vdd, "VDD"))


def resonance_hz(inductance_h, capacitance_f):
    return 1 / (2 * math.pi * math.sqrt(_positive(inductance_h, "L") * _positive(capacitance_f, "C")))


def decap_ceiling(corner):
    """Largest own decap that keeps 1/(2*pi*sqrt(L*C)) at or above fband,
    with L = lvdd + lvss and C = cdie + decap."""
    fband = _param(corner, "fband")
    inductance = _param(corner, "lvdd") + _param(corner, "lvss")
    return 1 / ((2 * math.pi * fband) ** 2 * inductance) - _param(corner, "cdie")


# --------------------------------------------------------------------------
# Worst corner
# --------------------------------------------------------------------------

def worst_corner(values, greatest=True):
    """Name of the corner with the greatest (or least) value; a tie keeps the first."""
    if not values:
        raise ModelError("no corners to choose from")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"corner {name}: {value!r} is not a finite number")
    chosen = None
    for name, value in values.items():
        if chosen is None or (value > values[chosen] if greatest else value < values[chosen]):
            chosen = name
    return chosen


def decap_start_worst(charges, spec):
    """Greatest starting value over the corners, from each corner's edge charge."""
    starts = {name: decap_starting_value(charge, spec.corner(name).vdd) for name, charge in charges.items()}
    name = worst_corner(starts, greatest=True)
    return name, starts[name]


def decap_ceiling_worst(spec):
    ceilings = {corner.name: decap_ceiling(corner) for corner in spec.corners}
    name = worst_corner(ceilings, greatest=False)
    return name, ceilings[name]


# ==========================================================================
# Predriver, linear delay model
# ==========================================================================
# Stage delay = intercept + slope * fan-out, the linear inverter-chain model of
# "VLSI Design for Automatic Magnetizing and Inspection System" (section 3),
# with intercept and slope from ngspice chains of a unit inverter at fan-outs
# 1 and 4. Each entry: stage, pulling device, devices in series, gates driven.
# The first ladder resistor shields the segment gates from the ladder driver,
# so its load is left out and the fitted ladder delay starts at its output.

RISE_PATH = (
    ("in1", "n", 1, ("in2",)),
    ("in2", "p", 1, ("nand", "nor")),
    ("nor", "n", 1, ("yb",)),
    ("yb", "p", 1, ("ndrv", "nand", "pulldown")),
    ("nand", "n", 2, ("pen",)),
    ("pen", "p", 1, ("pdrv", "nor", "pullup")),
    ("pdrv", "n", 1, ()),
)

FALL_PATH = (
    ("in1", "p", 1, ("in2",)),
    ("in2", "n", 1, ("nand", "nor")),
    ("nand", "p", 1, ("pen",)),
    ("pen", "n", 1, ("pdrv", "nor", "pullup")),
    ("nor", "p", 2, ("yb",)),
    ("yb", "n", 1, ("ndrv", "nand", "pulldown")),
    ("ndrv", "p", 1, ()),
)


def chain_deck(spec, corner, length_um):
    tedge = _param(corner, "tin") / 0.8
    vdd = corner.vdd
    body = [f"vsupply rail 0 {vdd:g}",
            f"vin in 0 pulse(0 {vdd:g} 1n {tedge:g} {tedge:g} 6n 40n)"]
    for fanout in FANOUTS:
        node = "in"
        for stage in range(1, 6):
            out = f"f{fanout}s{stage}"
            body.append(_mos(spec.kit, f"p{out}", "p", out, node, "rail", UNIT_P_UM, length_um))
            body.append(_mos(spec.kit, f"n{out}", "n", out, node, "0", UNIT_N_UM, length_um))
            for dummy in range(1, fanout):
                load = f"{out}d{dummy}"
                body.append(_mos(spec.kit, f"p{load}", "p", load, out, "rail", UNIT_P_UM, length_um))
                body.append(_mos(spec.kit, f"n{load}", "n", load, out, "0", UNIT_N_UM, length_um))
            node = out

    # stage 4 of each chain, its output rising on the first input edge
    control = ["tran 2p 12n"]
    for fanout in FANOUTS:
        before, after = f"f{fanout}s3", f"f{fanout}s4"
        control += [
            f"meas tran rise{fanout}_s trig v({before}) val={vdd / 2:g} fall=1 targ v({after}) val={vdd / 2:g} rise=1",
            f"meas tran fall{fanout}_s trig v({before}) val={vdd / 2:g} rise=1 targ v({after}) val={vdd / 2:g} fall=1",
        ]
    return _deck(f"unit inverter chains at {corner.name}", spec, corner, body, control)


def resistor_deck(spec, corner, lengths_um, width_um):
    middle = corner.vdd / 2
    forms = _devices(spec.kit)
    body, control = [], ["op"]
    for index, length in enumerate(lengths_um):
        text = forms["resistor"].format(length=_positive(length, "ladder resistor length"), width=width_um)
        body += [f"vr{index} r{index} 0 {middle + 0.05:g}",
                 f"Xr{index} r{index} s{index} 0 {text}",
                 f"vs{index} s{index} 0 {middle - 0.05:g}"]
        control += [f"let rg{index}_ohm = 0.1/abs(i(vr{index}))", f"print rg{index}_ohm"]
    return _deck(f"ladder resistors at {corner.name}", spec, corner, body, control)


def _gate(sizing, name, kind, device_data):
    return _sizing(sizing, "predriver", name, f"{kind}_um", least=0) * device_data[kind]["cg_f_per_um"]


def _stage_load(sizing, targets, segments, device_data):
    load = 0.0
    for target in targets:
        if target == "pullup":
            load += segments * _sizing(sizing, "pull_up_um", least=0) * device_data["p"]["cg_f_per_um"]
        elif target == "pulldown":
            load += segments * _sizing(sizing, "pull_down_um", least=0) * device_data["n"]["cg_f_per_um"]
        else:
            load += _gate(sizing, target, "p", device_data) + _gate(sizing, target, "n", device_data)
    return load


def predriver_delay(sizing, path, segments, device_data, chain):
    unit_c = UNIT_P_UM * device_data["p"]["cg_f_per_um"] + UNIT_N_UM * device_data["n"]["cg_f_per_um"]
    unit_um = {"p": UNIT_P_UM, "n": UNIT_N_UM}
    total = 0.0
    for name, kind, stack, targets in path:
        direction = "rise" if kind == "p" else "fall"
        slope = (chain[f"{direction}4_s"] - chain[f"{direction}1_s"]) / (FANOUTS[1] - FANOUTS[0])
        intercept = chain[f"{direction}1_s"] - slope * FANOUTS[0]
        size = _sizing(sizing, "predriver", name, f"{kind}_um", least=1e-3) / stack / unit_um[kind]
        fanout = _stage_load(sizing, targets, segments, device_data) / (size * unit_c)
        total += intercept + slope * fanout
    return total


# ==========================================================================
# Output edges
# ==========================================================================
# The pad edge is integrated in time on the edge bench's circuit: both gate
# ladders with their segments, the last predriver stage and the pull devices
# of each, and the package network, with cload at the board node. Each side's
# last stage and pull devices follow their own input (pen or yb), a ramp at
# its predriver delay, so the segments that turn off late carry a crowbar
# current into the edge. Each gate node holds its segment's gate capacitance,
# whose Miller charge the device run already counts twice, and Cf, all to its
# own rail. Backward Euler with Newton rounds at each step keeps the fast nodes
# (the ladder drivers' nodes have no capacitance) stable on a fixed step.

EDGE_STEP_S   = 20e-12
EDGE_STEPS    = 2000       # most steps of one edge, 40 ns
NEWTON_ROUNDS = 12
STEP_SPLITS   = 4          # halvings of a step where Newton does not settle
NEWTON_VOLTS  = 1e-3
KNEE_STEPS    = 60         # bisection of the output curve's knee

# network nodes, then each side's driver node and gates, then the three inductor currents
NODES   = ("pkg_vdd", "vdd_die", "pkg_vss", "vss_die", "die_mid", "pad", "board")
NETWORK = ("rvdd", "lvdd", "rvss", "lvss", "cpkg", "cdie", "rdie", "csig", "lsig", "rsig", "cload")

# the last stage and pull devices of each side, and the stage that drives them
DRIVERS = {"p": ("pdrv", "pen", "pull_up_um"), "n": ("ndrv", "yb", "pull_down_um")}


@dataclass(frozen=True)
class Curve:
    """Drain current per um of a device against VGS and VDS."""
    table: numpy.ndarray
    step_v: float
    vdd: float
    saturated: float
    knee_v: float
    modulation: float


@dataclass(frozen=True)
class Side:
    """One side of the output stage. Its last predriver stage and pull devices
    share one input, which crosses vdd/2 at start_s after the input edge and
    moves across vdd in ramp_s. segment_um and gate_f may give one value a
    segment, and bypassed names the ladder resistors (1 to N) that are wires."""
    segments: int
    segment_um: float
    gate_f: float
    rg_ohm: float
    driver_p_um: float
    driver_n_um: float
    pull_um: float
    start_s: float
    ramp_s: float
    bypassed: tuple = ()


def each_segment(value, segments, what):
    """One positive value a segment, from one value for all or a list of N."""
    if isinstance(value, (list, tuple)):
        if len(value) != segments:
            raise ModelError(f"{what} must hold {segments} values, not {len(value)}")
        return [_positive(item, f"{what} of segment {index}") for index, item in enumerate(value, start=1)]
    return [_positive(value, what)] * segments


def bypassed_resistors(bypassed, segments, what):
    if not isinstance(bypassed, (list, tuple)):
        raise ModelError(f"{what} bypassed must be a list of resistor numbers, not {bypassed!r}")
    for index in bypassed:
        if isinstance(index, bool) or not isinstance(index, int) or not 1 <= index <= segments:
            raise ModelError(f"{what} bypassed resistor {index!r} is not one of 1 to {segments}")
    if len(set(bypassed)) != len(bypassed):
        raise ModelError(f"{what} bypassed resistors {list(bypassed)} repeat")
    return tuple(bypassed)


def segment_sizing(sizing, kind, segments, width_um):
    """Per-segment widths and bypassed ladder resistors of one side, for a faulted copy
    of a sizing. pfet_segment.widths_um (nfet_segment) gives one width a segment of
    slewpad alone, and p_ladder.bypassed (n_ladder) the resistors replaced by a wire.
    Without them the side is the sizing's own, one width for all and no bypass."""
    side = "pfet_segment" if kind == "p" else "nfet_segment"
    widths = lookup(sizing, side).get("widths_um")
    bypassed = lookup(sizing, f"{kind}_ladder").get("bypassed", ())
    try:
        if widths is None:
            widths = width_um
        elif isinstance(widths, (list, tuple)):
            widths = tuple(each_segment(widths, segments, f"{side}.widths_um"))
        else:
            raise ModelError(f"{side}.widths_um must be a list of {segments} widths, not {widths!r}")
        bypassed = bypassed_resistors(bypassed, segments, f"{kind}_ladder")
    except ModelError as error:
        raise SizingError(f"sizing {error}") from None
    return widths, bypassed


def ladder_nodes(widths_um, gate_f, bypassed):
    """Gate nodes of a ladder in order, each [width, capacitance, behind a resistor].
    Segments joined by a bypassed resistor share one node, and a bypassed first
    resistor puts the first node on the predriver's output."""
    found = []
    for index, (width, capacitance) in enumerate(zip(widths_um, gate_f), start=1):
        if index in bypassed and found:
            found[-1][0] += width
            found[-1][1] += capacitance
        else:
            found.append([width, capacitance, index not in bypassed])
    return found


def output_curve(data, width_um, vdd):
    """The transfer table at VDS = vdd, and at full gate drive the output curve
    (1 + lambda*VDS)*tanh(VDS/knee) through the run's currents at VDS = 0.1 V
    (from Rp), vdd/2 and vdd. Below full drive the knee follows the square root
    of the saturated current, as in the square law."""
    vdd = _positive(vdd, "VDD")
    table = transfer(data, width_um)
    saturated = _positive(data.get("isat_a"), "device isat_a") / width_um
    half = _positive(data.get("ihalf_a"), "device ihalf_a") / width_um
    small = SMALL_VDS / (_positive(data.get("rp_ohm"), "device rp_ohm") * width_um)
    if not small < half <= saturated:
        raise ModelError(f"device currents must rise with VDS ({small * width_um:.4g} A at {SMALL_VDS:g} V, "
                         f"{half * width_um:.4g} A at vdd/2, {saturated * width_um:.4g} A at vdd)")
    ratio = half / saturated

    def modulation(knee):
        whole, middle = math.tanh(vdd / knee), math.tanh(vdd / 2 / knee)
        below = ratio * vdd * whole - vdd * middle / 2
        return max(0.0, (middle - ratio * whole) / below) if below > 0 else 0.0

    def at_small(knee):
        found = modulation(knee)
        return (saturated * (1 + found * SMALL_VDS) * math.tanh(SMALL_VDS / knee)
                / ((1 + found * vdd) * math.tanh(vdd / knee)))

    # the current at 0.1 V falls as the knee moves out
    low, high = vdd / 1000, 10 * vdd
    if not at_small(high) < small < at_small(low):
        raise ModelError("device output curve has no knee that gives Rp")
    for _ in range(KNEE_STEPS):
        knee = (low + high) / 2
        low, high = (knee, high) if at_small(knee) > small else (low, knee)
    knee = (low + high) / 2
    return Curve(numpy.array(table), vdd / (len(table) - 1), vdd, saturated, knee, modulation(knee))


def drain_current(curve, vgs, vds):
    """Current per um and its slopes in VGS and VDS, for numbers or arrays. The
    table is linear between its steps and held below VGS = 0. A negative VDS
    gives the mirrored current."""
    table, step = curve.table, curve.step_v
    vgs, vds = numpy.asarray(vgs, dtype=float), numpy.asarray(vds, dtype=float)
    index = numpy.minimum(numpy.maximum(vgs / step, 0).astype(int), len(table) - 2)
    slope = (table[index + 1] - table[index]) / step
    saturated = table[index] + slope * (vgs - index * step)
    off = vgs <= 0
    saturated = numpy.maximum(numpy.where(off, table[0], saturated), 1e-30)
    slope = numpy.where(off, 0.0, slope)

    knee = curve.knee_v * numpy.sqrt(saturated / curve.saturated)
    knee_slope = knee / (2 * saturated) * slope
    inside, whole = numpy.tanh(vds / knee), numpy.tanh(curve.vdd / knee)
    scale = 1 + curve.modulation * curve.vdd
    modulation = (1 + curve.modulation * numpy.abs(vds)) / scale
    shape = inside / whole
    current = saturated * modulation * shape

    by_vds = saturated * (numpy.copysign(curve.modulation, vds) / scale * shape
                          + modulation * (1 - inside * inside) / (knee * whole))
    by_knee = (-(1 - inside * inside) * vds * whole + inside * (1 - whole * whole) * curve.vdd) / (knee * whole) ** 2
    by_vgs = slope * modulation * shape + saturated * modulation * by_knee * knee_slope
    return current, by_vgs, by_vds


def stage_timing(sizing, path, name, segments, device_data, chain, total_um, vdd):
    """When a predriver stage's output crosses vdd/2 after the input edge, and the
    time for it to swing its load across vdd at its pulling device's saturated
    current, the input ramp of the stages that it drives."""
    for index, (stage, kind, stack, targets) in enumerate(path):
        if stage == name:
            width = _sizing(sizing, "predriver", stage, f"{kind}_um", least=1e-3) / stack
            current = device_data[kind]["isat_a"] / total_um[kind] * width
            ramp = vdd * _stage_load(sizing, targets, segments, device_data) / current
            return predriver_delay(sizing, path[:index + 1], segments, device_data, chain), ramp
    raise ModelError(f"no predriver stage '{name}' on the path")


def pad_edge(kind, corner, curves, sides):
    """Board node crossings of 10 %, 50 % and 90 % of the swing, in s after the
    input edge. kind 'p' is the rising pad, 'n' the falling one. sides holds
    the p and n Side."""
    if kind not in ("p", "n"):
        raise ModelError(f"edge kind must be 'p' or 'n', not {kind!r}")
    vdd = _positive(corner.vdd, "VDD")
    network = {name: _param(corner, name) for name in NETWORK}
    if set(sides) != {"p", "n"} or set(curves) != {"p", "n"}:
        raise ModelError("edge needs a p and an n side and curve")
    widths, caps = {}, {}
    for side, found in sides.items():
        _count(found.segments, f"{side} segments")
        for name in ("rg_ohm", "driver_p_um", "driver_n_um", "pull_um", "start_s", "ramp_s"):
            _positive(getattr(found, name), f"{side} side {name}")
        widths[side] = each_segment(found.segment_um, found.segments, f"{side} side segment_um")
        caps[side] = each_segment(found.gate_f, found.segments, f"{side} side gate_f")
        bypassed_resistors(found.bypassed, found.segments, f"{side} side")

    # unknowns: network nodes, each side's driver node and gates, then the currents of lvdd, lvss and lsig.
    # A bypassed resistor's gate shares the node before it.
    nodes = {name: index for index, name in enumerate(NODES)}
    drivers, gates, count = {}, {}, len(NODES)
    for side in ("p", "n"):
        drivers[side] = node = count
        count += 1
        gates[side] = []
        for index in range(1, sides[side].segments + 1):
            if index not in sides[side].bypassed:
                node = count
                count += 1
            gates[side].append(node)
    size = count + 3
    linear = numpy.zeros((size, size))
    storage = numpy.zeros((size, size))
    source = numpy.zeros(size)

    def stamp(matrix, first, second, value):
        for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            if row is not None and column is not None:
                matrix[row, column] += sign * value

    # package and load
    linear[nodes["pkg_vdd"], nodes["pkg_vdd"]] += 1 / network["rvdd"]
    source[nodes["pkg_vdd"]] = vdd / network["rvdd"]
    stamp(linear, nodes["pkg_vss"], None, 1 / network["rvss"])
    stamp(storage, nodes["pkg_vdd"], nodes["pkg_vss"], network["cpkg"])
    stamp(storage, nodes["vdd_die"], nodes["die_mid"], network["cdie"])
    stamp(linear, nodes["die_mid"], nodes["vss_die"], 1 / network["rdie"])
    stamp(storage, nodes["pad"], nodes["vss_die"], network["csig"])
    stamp(storage, nodes["board"], None, network["cload"])
    inductors = (("pkg_vdd", "vdd_die", "lvdd", None), ("pkg_vss", "vss_die", "lvss", None),
                 ("pad", "board", "lsig", "rsig"))
    for offset, (first, second, inductance, resistance) in enumerate(inductors):
        row = count + offset
        linear[nodes[first], row] += 1
        linear[nodes[second], row] -= 1
        linear[row, nodes[first]] -= 1
        linear[row, nodes[second]] += 1
        linear[row, row] += network[resistance] if resistance else 0.0
        storage[row, row] = network[inductance]

    # ladders, each gate to its own rail
    rails = {"p": nodes["vdd_die"], "n": nodes["vss_die"]}
    for side in ("p", "n"):
        previous = drivers[side]
        for gate, capacitance in zip(gates[side], caps[side]):
            if gate != previous:
                stamp(linear, previous, gate, 1 / sides[side].rg_ohm)
            stamp(storage, gate, rails[side], capacitance)
            previous = gate

    # devices of each kind: high node, low node, gate and width. The inputs of the
    # last stages and pull devices sit past the unknowns, at size (pen) and size + 1 (yb).
    inputs = {"p": size, "n": size + 1}
    rows = {"p": [], "n": []}
    for side in ("p", "n"):
        found = sides[side]
        for gate, width in zip(gates[side], widths[side]):
            if side == "p":
                rows["p"] += [(rails["p"], nodes["pad"], gate, width),
                              (rails["p"], gate, inputs["p"], found.pull_um)]
            else:
                rows["n"] += [(nodes["pad"], rails["n"], gate, width),
                              (gate, rails["n"], inputs["n"], found.pull_um)]
        rows["p"].append((rails["p"], drivers[side], inputs[side], found.driver_p_um))
        rows["n"].append((drivers[side], rails["n"], inputs[side], found.driver_n_um))
    devices = {}
    extended = size + 2
    for polarity, found in rows.items():
        high, low, gate, width = (numpy.array(column) for column in zip(*found))
        columns = numpy.concatenate((gate, high, low))
        places = numpy.concatenate((numpy.tile(high, 3) * extended + columns, numpy.tile(low, 3) * extended + columns))
        devices[polarity] = (high, low, gate, width, places)

    def currents(values):
        """Device currents leaving each node and their slopes, values holding the unknowns and both inputs."""
        flows, flow_places, terms, places = [], [], [], []
        for polarity, (high, low, gate, width, where) in devices.items():
            vds = values[high] - values[low]
            if polarity == "n":
                current, by_vgs, by_vds = drain_current(curves["n"], values[gate] - values[low], vds)
                by_gate, by_high, by_low = by_vgs, by_vds, -by_vgs - by_vds
            else:
                current, by_vgs, by_vds = drain_current(curves["p"], values[high] - values[gate], vds)
                by_gate, by_high, by_low = -by_vgs, by_vgs + by_vds, -by_vds
            flows += [current * width, -current * width]
            flow_places += [high, low]
            found = numpy.concatenate((by_gate * width, by_high * width, by_low * width))
            terms += [found, -found]
            places.append(where)
        flow = numpy.bincount(numpy.concatenate(flow_places), numpy.concatenate(flows), extended)
        slopes = numpy.bincount(numpy.concatenate(places), numpy.concatenate(terms), extended * extended)
        return flow[:size], slopes.reshape(extended, extended)[:size, :size]

    # before the edge both inputs (pen and yb) sit at one rail and move to the other
    rising = kind == "p"
    idle = vdd if rising else 0.0

    def input_volts(time):
        shares = [min(1.0, max(0.0, (time - sides[side].start_s) / sides[side].ramp_s + 0.5)) for side in ("p", "n")]
        return [vdd * share if rising else vdd * (1 - share) for share in shares]

    def advance(state, time, step, depth, guess):
        """State one step on from a first guess, in halves wherever Newton does not settle."""
        held = storage / step
        inputs_now = input_volts(time + step)
        for _ in range(NEWTON_ROUNDS):
            flow, slopes = currents(numpy.concatenate((guess, inputs_now)))
            residual = held @ (guess - state) + linear @ guess + flow - source
            try:
                change = numpy.linalg.solve(held + linear + slopes, -residual)
            except numpy.linalg.LinAlgError:
                raise ModelError(f"edge circuit is singular at {(time + step) * 1e9:.3f} ns") from None
            guess += change
            if not numpy.all(numpy.isfinite(guess)):
                break
            if numpy.max(numpy.abs(change[:count])) < NEWTON_VOLTS:
                return guess
        if depth == STEP_SPLITS:
            raise ModelError(f"edge integration does not converge at {(time + step) * 1e9:.3f} ns")
        middle = advance(state, time, step / 2, depth + 1, state.copy())
        return advance(middle, time + step / 2, step / 2, depth + 1, middle.copy())

    # at rest before the edge: the pad at the far rail, every gate and driver node at the idle level
    state = numpy.zeros(size)
    state[nodes["pkg_vdd"]] = state[nodes["vdd_die"]] = vdd
    state[nodes["pad"]] = state[nodes["board"]] = vdd - idle
    for side in ("p", "n"):
        state[drivers[side]] = idle
        state[gates[side]] = idle

    levels = (0.1, 0.5, 0.9)
    crossings = {}
    time = min(found.start_s - found.ramp_s / 2 for found in sides.values())
    board = state[nodes["board"]]
    previous = state
    for _ in range(EDGE_STEPS):
        # the first guess carries on the last step's change
        state, previous = advance(state, time, EDGE_STEP_S, 0, 2 * state - previous), state
        time += EDGE_STEP_S

        # first crossings at the board node, in the order of the edge
        now = state[nodes["board"]]
        for level in levels:
            volts = vdd * (level if rising else 1 - level)
            if level not in crossings and (board - volts) * (now - volts) <= 0 and now != board:
                crossings[level] = time - EDGE_STEP_S * (now - volts) / (now - board)
        board = now
        if len(crossings) == len(levels):
            return {f"t{round(level * 100)}_s": float(crossings[level]) for level in levels}
    raise ModelError(f"the board node does not reach {levels[-1] * 100:.0f} % of its swing within "
                     f"{EDGE_STEPS * EDGE_STEP_S * 1e9:.0f} ns")


# ==========================================================================
# Supply dI/dt
# ==========================================================================
# A device whose gate node is moved by a current I into a capacitance C draws a
# current that rises at gm*I/C while it stays in saturation. Both are taken where
# the node crosses vdd/2, gm from the transfer table at VDS = vdd and I as the
# driving device's current at full gate drive with vdd/2 across it.

# Edges of the input that turn the opposite output off: the node that switches
# the last predriver stage and the pull devices, its pulling device, that stage
# and the device that turns on in it. The pull devices' current is mostly the
# output gates' charge, which returns through the output devices' own sources
# and so is left out.
TURN_OFF = (
    ("rise", "yb",  "p", "ndrv", "n", RISE_PATH),
    ("fall", "pen", "n", "pdrv", "p", FALL_PATH),
)


def transfer(data, width_um):
    """Drain current per um at VGS = k/24 of vdd, k = 0 to 24, from a device run."""
    width_um = _positive(width_um, "device width")
    currents = []
    for step in range(TRANSFER_STEPS + 1):
        value = data.get(f"id{step:02d}_a")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ModelError(f"transfer table id{step:02d}_a must be a current of at least 0, not {value!r}")
        currents.append(value / width_um)
    if currents[-1] <= currents[0]:
        raise ModelError("transfer table does not rise from VGS = 0 to vdd")
    return currents


def transconductance(currents, vdd, index):
    """Central difference of the transfer table at one of its inner steps."""
    if not 0 < index < len(currents) - 1:
        raise ModelError(f"transconductance needs an inner step of the table, not {index}")
    step_v = _positive(vdd, "VDD") / (len(currents) - 1)
    return (currents[index + 1] - currents[index - 1]) / (2 * step_v)


def driven_didt(transconductance_a_per_v, drive_a, capacitance_f):
    """gm*I/C, in A/s."""
    return (_positive(transconductance_a_per_v, "transconductance") * _positive(drive_a, "drive current")
            / _positive(capacitance_f, "gate node capacitance"))


def first_gate_didt(currents, vdd, width_um, rg_ohm, cf_f, segments):
    """Largest slope of the first segment's current, in A/s. Its gate sees the
    predriver through Rg and, behind it, a ladder still at the rail through the
    next Rg, so the overdrive heads for vdd/2 with Rg*C/2 (vdd with Rg*C for one
    segment). At overdrive V the current rises at gm(V)*(target - V)/tau, which
    is largest a little above threshold."""
    vdd = _positive(vdd, "VDD")
    unit = _positive(rg_ohm, "Rg") * _positive(cf_f, "gate capacitance")
    target, tau = (vdd / 2, unit / 2) if _count(segments, "segments") > 1 else (vdd, unit)
    step_v = vdd / (len(currents) - 1)

    slopes = [transconductance(currents, vdd, index) * (target - index * step_v) / tau
              for index in range(1, len(currents) - 1) if index * step_v < target]
    if not slopes or max(slopes) <= 0:
        raise ModelError("transfer table has no rising current below the first gate's target")
    return max(slopes) * _positive(width_um, "segment width")


def ladder_didt(sizing, kind, currents, vdd, transconductance_a_per_v, drive, rg_ohm, nodes):
    """Largest turn-on slope of a ladder's segments, in A/s, over its nodes up to the
    first behind a resistor, which takes first_gate_didt with the nodes after it as
    its ladder. A node on the predriver's output (its resistor bypassed) is driven
    as refpad's gate is, by the last stage's pulling device. transconductance and
    drive are per um, drive of each device kind."""
    stage = DRIVERS[kind][0]
    pulling = "n" if kind == "p" else "p"
    terms = []
    for place, (width, capacitance, behind) in enumerate(nodes):
        if behind:
            terms.append(first_gate_didt(currents, vdd, width, rg_ohm, capacitance, len(nodes) - place))
            break
        driver_um = _sizing(sizing, "predriver", stage, f"{pulling}_um", least=1e-3)
        terms.append(driven_didt(transconductance_a_per_v * width, drive[pulling] * driver_um, capacitance))
    if not terms:
        raise ModelError(f"{kind} ladder has no gate node")
    return max(terms)


# ==========================================================================
# Prediction
# ==========================================================================

def predict(sizing, spec, corner, runner, fit=None):
    """Edge figures of a slewpad at one corner, from its sizing, its DC levels under
    iload, and the peak |dI/dt| at the VDD and VSS ports of slewpad and of its
    refpad over a rising and a falling edge, with their ratios."""
    corner = _corner(spec, corner)
    if not isinstance(sizing, dict):
        raise SizingError(f"sizing must be a table, not {type(sizing).__name__}")
    if sizing.get("kit") != spec.kit:
        raise SizingError(f"sizing is for kit {sizing.get('kit')!r}, the specification for '{spec.kit}'")
    fit = fit or load_fit()

    segments_value = _sizing(sizing, "segments", least=1)
    if segments_value != int(segments_value):
        raise SizingError(f"sizing segments must be whole, not {segments_value!r}")
    segments = int(segments_value)
    length = _sizing(sizing, "length_um", least=1e-3)
    widths = {kind: _sizing(sizing, f"{side}_segment", "finger_um", least=1e-3)
              * _sizing(sizing, f"{side}_segment", "fingers", least=1)
              for kind, side in (("p", "pfet"), ("n", "nfet"))}
    resistor_um = [_sizing(sizing, f"{kind}_ladder", "resistor_um", least=1e-3) for kind in ("p", "n")]
    width_um = _sizing(sizing, "p_ladder", "width_um", least=1e-3)
    added_c = {kind: _sizing(sizing, f"{kind}_ladder", "cf_fF", least=0) * 1e-15 for kind in ("p", "n")}
    shapes = {kind: segment_sizing(sizing, kind, segments, widths[kind]) for kind in ("p", "n")}

    # one batch of small runs a corner, cached
    jobs = [(kind, device_deck(spec, corner, kind, widths[kind] * segments, length), DEVICE_FIGURES)
            for kind in ("p", "n")]
    jobs.append(("chain", chain_deck(spec, corner, length),
                 tuple(f"{edge}{fanout}_s" for edge in ("rise", "fall") for fanout in FANOUTS)))
    jobs.append(("ladder", resistor_deck(spec, corner, resistor_um, width_um), ("rg0_ohm", "rg1_ohm")))
    runs = _measure(runner, jobs)
    device_data = {"p": runs["p"], "n": runs["n"]}
    rg = {"p": runs["ladder"]["rg0_ohm"], "n": runs["ladder"]["rg1_ohm"]}
    total_um = {kind: widths[kind] * segments for kind in ("p", "n")}
    curves = {kind: output_curve(device_data[kind], total_um[kind], corner.vdd) for kind in ("p", "n")}

    # both sides of the output stage, each switched by its own predriver input
    gate_c = {kind: widths[kind] * device_data[kind]["cg_f_per_um"] + added_c[kind] for kind in ("p", "n")}
    segment_c = {kind: tuple(width * device_data[kind]["cg_f_per_um"] + added_c[kind] for width in shapes[kind][0])
                 if isinstance(shapes[kind][0], tuple) else gate_c[kind] for kind in ("p", "n")}
    figures = {}
    for kind, path, edge, delay in (("p", RISE_PATH, "rise", "tplh"), ("n", FALL_PATH, "fall", "tphl")):
        sides = {}
        for side, (last, before, pull) in DRIVERS.items():
            start, ramp = stage_timing(sizing, path, before, segments, device_data, runs["chain"], total_um, corner.vdd)
            sides[side] = Side(segments, shapes[side][0], segment_c[side], rg[side],
                               _sizing(sizing, "predriver", last, "p_um", least=1e-3),
                               _sizing(sizing, "predriver", last, "n_um", least=1e-3),
                               _sizing(sizing, pull, least=1e-3), start, ramp, shapes[side][1])
        times = pad_edge(kind, corner, curves, sides)

        # stagger of the fitted ladder, from the first gate as if alone to the last
        stagger = (ladder_delay(segments, rg[kind], gate_c[kind], spec.kit, fit)
                   - ladder_delay(1, rg[kind], gate_c[kind], spec.kit, fit))

        rp = device_data[kind]["rp_ohm"]
        figures.update({
            f"{delay}_ns": times["t50_s"] * 1e9,
            f"{edge}_ns": (times["t90_s"] - times["t10_s"]) * 1e9,
            f"predriver_{edge}_ns": sides[kind].start_s * 1e9,
            f"ramp_{edge}_ns": sides[kind].ramp_s * 1e9,
            f"stagger_{kind}_ns": stagger * 1e9,
            f"r{kind}_ohm": rp,
            f"segment_r{kind}_ohm": segment_resistance(rp, segments),
            f"rg_{kind}_ohm": rg[kind],
            f"cf_{kind}_ff": gate_c[kind] * 1e15,
        })

    # DC levels under iload, eq. 2 with the pins in series, the gates at full drive
    for kind, name, pin in (("p", "voh_drop_v", "rvdd"), ("n", "vol_v", "rvss")):
        built_um = sum(each_segment(shapes[kind][0], segments, f"{kind} segment widths"))
        resistance = scaled_resistance(device_data[kind]["rp_ohm"], total_um[kind], built_um)
        figures[name] = _param(corner, "iload") * (_param(corner, pin) + resistance + _param(corner, "rsig"))

    ladders = {kind: ladder_nodes(each_segment(shapes[kind][0], segments, f"{kind} segment widths"),
                                  each_segment(segment_c[kind], segments, f"{kind} gate capacitances"),
                                  shapes[kind][1]) for kind in ("p", "n")}
    figures.update(predict_didt(sizing, spec, corner, segments, widths, device_data, rg, gate_c, ladders))
    return figures


def predict_didt(sizing, spec, corner, segments, widths, device_data, rg, gate_c, ladders=None):
    """Peak |dI/dt| in mA/ns. At slewpad's ports it is the largest of the turn-off
    events of both input edges, whose current flows from VDD to VSS through the
    last predriver stage, and the first segment's turn-on at its own rail. At
    refpad's it is the output device's turn-on, its gate driven by the last
    stage of its chain. The die rails sag under refpad's edge, which is left
    out, so its own figure reads high."""
    total_um = {kind: widths[kind] * segments for kind in ("p", "n")}
    tables = {kind: transfer(device_data[kind], total_um[kind]) for kind in ("p", "n")}
    middle = TRANSFER_STEPS // 2
    gm = {kind: transconductance(tables[kind], corner.vdd, middle) for kind in ("p", "n")}
    drive = {kind: _positive(device_data[kind]["ihalf_a"], f"{kind} device ihalf_a") / total_um[kind]
             for kind in ("p", "n")}
    cg = {kind: device_data[kind]["cg_f_per_um"] for kind in ("p", "n")}

    found = {}
    for edge, node, pulling, stage, turning, path in TURN_OFF:
        stack, targets = next((stack, targets) for name, kind, stack, targets in path if name == node)
        driver_um = _sizing(sizing, "predriver", node, f"{pulling}_um", least=1e-3) / stack
        turning_um = _sizing(sizing, "predriver", stage, f"{turning}_um", least=1e-3)
        load = _stage_load(sizing, targets, segments, device_data)
        found[f"turnoff_{edge}_didt_ma_per_ns"] = driven_didt(gm[turning] * turning_um, drive[pulling] * driver_um,
                                                              load) * 1e-6
    for kind in ("p", "n"):
        nodes = (ladders or {}).get(kind) or ladder_nodes([widths[kind]] * segments, [gate_c[kind]] * segments, ())
        found[f"segment_{kind}_didt_ma_per_ns"] = ladder_didt(sizing, kind, tables[kind], corner.vdd, gm[kind], drive,
                                                              rg[kind], nodes) * 1e-6
    turnoff = max(found["turnoff_rise_didt_ma_per_ns"], found["turnoff_fall_didt_ma_per_ns"])
    found["vdd_didt_ma_per_ns"] = max(turnoff, found["segment_p_didt_ma_per_ns"])
    found["vss_didt_ma_per_ns"] = max(turnoff, found["segment_n_didt_ma_per_ns"])

    # refpad, each output gate with the feedback inverter that senses it
    chains = refpad_chains(sizing, find_kit(spec.kit).least_width_um)
    feedback_c = FEEDBACK["p_um"] * cg["p"] + FEEDBACK["n_um"] * cg["n"]
    for supply, kind, driver in (("vdd", "p", "n"), ("vss", "n", "p")):
        width = chains[f"{kind}_um"]
        found[f"ref_{supply}_didt_ma_per_ns"] = driven_didt(
            gm[kind] * width, drive[driver] * chains[kind][-1][f"{driver}_um"], width * cg[kind] + feedback_c) * 1e-6
    found["ratio"] = found["vdd_didt_ma_per_ns"] / found["ref_vdd_didt_ma_per_ns"]
    found["vss_ratio"] = found["vss_didt_ma_per_ns"] / found["ref_vss_didt_ma_per_ns"]
    return found
