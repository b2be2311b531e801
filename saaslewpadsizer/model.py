# ==========================================================================
# model.py  equation model of the segmented driver
# ==========================================================================
# Equation numbers are those of "EMI Minimization Circuits for a High Speed
# Embedded Processor" (eq. 2 to 4 in section II, decap and resonance rules
# in section III).

import json
import math
from pathlib import Path

from .kits import kit as find_kit
from .netlist import FEEDBACK, SizingError, refpad_chains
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
    node = sizing
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise SizingError("sizing has no " + ".".join(keys))
        node = node[key]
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
    return (f"X{name} {drain} {gate} {source} {source} {forms[kind]} "
            f"w={width_um * scale:g} l={length_um * scale:g}")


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


# ==========================================================================
# Prediction
# ==========================================================================
# Closed forms, each stated where it is used. The package inductance and supply
# droop are left out, and each gate is taken to move as in a linear RC ladder
# whose capacitance includes the gate's Miller charge.

def predict(sizing, spec, corner, runner, fit=None):
    """Edge figures of a slewpad at one corner, from its sizing, and the peak |dI/dt|
    at the VDD and VSS ports of slewpad and of its refpad over a rising and a
    falling edge, with their ratios."""
    corner = _corner(spec, corner)
    if not isinstance(sizing, dict):
        raise SizingError(f"sizing must be a table, not {type(sizing).__name__}")
    if sizing.get("kit") != spec.kit:
        raise SizingError(f"sizing is for kit {sizing.get('kit')!r}, the specification for '{spec.kit}'")
    fit = fit or load_fit()
    load_f = _param(corner, "cload") + _param(corner, "csig")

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

    # one batch of small runs a corner, cached
    jobs = [(kind, device_deck(spec, corner, kind, widths[kind] * segments, length), DEVICE_FIGURES)
            for kind in ("p", "n")]
    jobs.append(("chain", chain_deck(spec, corner, length),
                 tuple(f"{edge}{fanout}_s" for edge in ("rise", "fall") for fanout in FANOUTS)))
    jobs.append(("ladder", resistor_deck(spec, corner, resistor_um, width_um), ("rg0_ohm", "rg1_ohm")))
    runs = _measure(runner, jobs)
    device_data = {"p": runs["p"], "n": runs["n"]}
    rg = {"p": runs["ladder"]["rg0_ohm"], "n": runs["ladder"]["rg1_ohm"]}

    # half the output current is on once this many segments are
    half = (segments + 1) // 2
    figures = {}
    gate_c = {}
    for kind, path, edge, delay in (("p", RISE_PATH, "rise", "tplh"), ("n", FALL_PATH, "fall", "tphl")):
        cf = widths[kind] * device_data[kind]["cg_f_per_um"] + added_c[kind]
        gate_c[kind] = cf
        rp = device_data[kind]["rp_ohm"]
        start = predriver_delay(sizing, path, segments, device_data, runs["chain"])

        # stagger from the first gate, as if alone behind its resistor, to the last
        first = ladder_delay(1, rg[kind], cf, spec.kit, fit)
        last = ladder_delay(segments, rg[kind], cf, spec.kit, fit)
        stagger = last - first

        # the pad then moves with the on segments in parallel, N*Rp/m each (eq. 3)
        middle = ladder_delay(segments, rg[kind], cf, spec.kit, fit, node=half)
        output = math.log(2) * segment_resistance(rp, segments) / half * load_f

        # 10-90 % of the stagger and of the output RC with every segment on, in quadrature
        transition = math.hypot(stagger, 2.2 * rp * load_f)

        figures.update({
            f"{delay}_ns": (start + middle + output) * 1e9,
            f"{edge}_ns": transition * 1e9,
            f"predriver_{edge}_ns": start * 1e9,
            f"stagger_{kind}_ns": stagger * 1e9,
            f"r{kind}_ohm": rp,
            f"segment_r{kind}_ohm": segment_resistance(rp, segments),
            f"rg_{kind}_ohm": rg[kind],
            f"cf_{kind}_ff": cf * 1e15,
        })
    figures.update(predict_didt(sizing, spec, corner, segments, widths, device_data, rg, gate_c))
    return figures


def predict_didt(sizing, spec, corner, segments, widths, device_data, rg, gate_c):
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
        found[f"segment_{kind}_didt_ma_per_ns"] = first_gate_didt(tables[kind], corner.vdd, widths[kind], rg[kind],
                                                                  gate_c[kind], segments) * 1e-6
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
