# ==========================================================================
# test_refpad.py  refpad edges and crowbar charge on the package
# ==========================================================================

import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from saaslewpadsizer import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZING = os.path.join(ROOT, "designs", "sky130", "sizing.json")
HAND = os.path.join(ROOT, "doc", "sizing-sky130-hand.json")
LIMITS = os.path.join(ROOT, "signoff", "clkout_sky130.limits.toml")
PACKAGE = os.path.join(ROOT, "benches", "package.spice")
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A", "libs.tech", "combined", "sky130.lib.spice")

CORNERS = ("tt", "ss", "ff")
CELLS = ("refpad", "slewpad")
PARAMS = ("tin", "fclk", "rvdd", "lvdd", "rvss", "lvss", "cpkg",
          "rsig", "lsig", "csig", "cdie", "rdie")
FIGURES = ("tplh", "tphl", "rise", "fall", "vhigh", "vlow", "qfall")

# load, timing and limits
CLOAD   = 10e-12   # board load, F
START   = 5e-9     # first input edge, s
HIGH    = 0.9      # board after the rising input, of vdd
LOW     = 0.1      # board after the falling input, of vdd
CROWBAR = 0.08     # VDD charge over the falling edge, of (cload + csig) * vdd

# The crowbar limit sits above the gate and junction charge that a sound driver draws from
# VDD on a falling edge and below the charge of one whose output gates overlap.


class BenchError(RuntimeError):
    pass


# ==========================================================================
# Bench
# ==========================================================================

def corners():
    with open(LIMITS, "rb") as handle:
        found = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    return {name: found[name] for name in CORNERS}


def deck(cell, corner):
    params = corner["params"]
    vdd = corner["vdd"]
    half = 0.5 / params["fclk"]
    falling = START + half
    end = falling + half - START
    values = " ".join(f"{name}={params[name]:g}" for name in PARAMS)

    # the falling edge is timed from its own input edge, because the board can ring below 90 % after the rise
    return f"""* {cell} on the package, corner {corner['name']}
.lib {LIBRARY} {corner['process']}
.include {PACKAGE}
.include {cell}.spice
.temp {corner['temp']:g}
.param vdd={vdd:g} cload={CLOAD:g} {values}

vboard bvdd 0 {{vdd}}
xpkg bvdd vddd vssd pad board package
cload board 0 {{cload}}

.param tedge={{tin/0.8}} thalf={{0.5/fclk}}
vin in vssd pulse(0 {{vdd}} {START:g} {{tedge}} {{tedge}} {{thalf-tedge}} {{1/fclk}})
einput indie 0 in vssd 1

vport vddd vdut 0
xdut in pad vdut vssd {cell}

.tran 5p {end + 1e-9:g}

.control
set num_threads=1
run
meas tran tplh trig v(indie) val={vdd / 2:g} rise=1 targ v(board) val={vdd / 2:g} rise=1
meas tran tphl trig v(indie) val={vdd / 2:g} td={falling:g} fall=1 targ v(board) val={vdd / 2:g} td={falling:g} fall=1
meas tran rise trig v(board) val={LOW * vdd:g} rise=1 targ v(board) val={HIGH * vdd:g} rise=1
meas tran fall trig v(board) val={HIGH * vdd:g} td={falling:g} fall=1 targ v(board) val={LOW * vdd:g} td={falling:g} fall=1
meas tran vhigh find v(board) at={falling:g}
meas tran vlow find v(board) at={end:g}
meas tran qfall integ i(vport) from={falling:g} to={end:g}
""" + "".join(f"echo figure {name} $&{name}\n" for name in FIGURES) + """.endc

.end
"""


def parse(text):
    figures = {}
    for line in text.splitlines():
        if re.search(r"error|fail", line, re.IGNORECASE):
            raise BenchError(f"ngspice: {line.strip()}")
        words = line.split()
        if words[:1] != ["figure"]:
            continue
        if len(words) != 3:
            raise BenchError(f"garbled figure line: {line.strip()}")
        name = words[1]
        try:
            value = float(words[2])
        except ValueError:
            raise BenchError(f"garbled figure line: {line.strip()}")
        if not math.isfinite(value) or name in figures:
            raise BenchError(f"garbled figure line: {line.strip()}")
        figures[name] = value

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError("no figure " + ", ".join(missing))
    return figures


def judge(figures, corner):
    vdd = corner["vdd"]
    charge = (CLOAD + corner["params"]["csig"]) * vdd
    fraction = figures["qfall"] / charge
    failures = []
    if not figures["vhigh"] >= HIGH * vdd:
        failures.append(f"board {figures['vhigh']:.3f} V after the rising input, below {HIGH * vdd:.3f} V")
    if not figures["vlow"] <= LOW * vdd:
        failures.append(f"board {figures['vlow']:.3f} V after the falling input, above {LOW * vdd:.3f} V")
    if not fraction <= CROWBAR:
        failures.append(f"falling-edge VDD charge {fraction:.1%} of (cload + csig) * vdd, above {CROWBAR:.0%}")
    return fraction, failures


def overlapping(lines):
    # refpad with its output gates out of step, to show that the bench sees the crowbar
    edits = {"Xnandpb": (" nfeed ", " VDD "), "Xnandnb": (" nfeed ", " VDD "),
             "Xnorpb": (" pfeed ", " VSS "), "Xnornb": (" pfeed ", " VSS ")}
    dropped = ("Xnchain1p", "Xnchain1n", "Xnchain2p", "Xnchain2n")
    edited = []
    for line in lines:
        name = line.split(" ")[0]
        if name in dropped:
            continue
        if name in edits:
            line = line.replace(*edits.pop(name))
        edited.append(line.replace(" nchain2 ", " y "))
    if edits or len(edited) != len(lines) - len(dropped):
        raise BenchError("refpad netlist does not have the expected holds and n chain")
    return edited


def simulate(cell, lines, corner, folder):
    (folder / f"{cell}.spice").write_text("\n".join(lines))
    (folder / "bench.sp").write_text(deck(cell, corner))
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    (folder / "bench.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice ended with {result.returncode}")
    return parse(text)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    sizing = netlist.load_sizing(SIZING)
    hand = netlist.load_sizing(HAND)
    found = corners()
    jobs = [(cell, name, netlist.cell_lines(sizing, cell)) for cell in CELLS for name in CORNERS]
    jobs.append(("overlap", "tt", overlapping(netlist.cell_lines(sizing, "refpad"))))
    jobs += [("hand", name, netlist.cell_lines(hand, "refpad")) for name in CORNERS]
    with ThreadPoolExecutor(max_workers=3) as pool:
        return {
            (cell, name): pool.submit(simulate, cell if cell in CELLS else "refpad", lines,
                                      found[name], tmp_path_factory.mktemp(f"{cell}_{name}"))
            for cell, name, lines in jobs
        }


# ==========================================================================
# Simulated corners
# ==========================================================================

@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("name", CORNERS)
def test_pad_follows_in_without_crowbar(runs, cell, name):
    figures = runs[(cell, name)].result()
    fraction, failures = judge(figures, corners()[name])
    print(f"\n{cell} {name}: tplh {figures['tplh'] * 1e9:.2f} ns, tphl {figures['tphl'] * 1e9:.2f} ns, "
          f"rise {figures['rise'] * 1e9:.2f} ns, fall {figures['fall'] * 1e9:.2f} ns, "
          f"high {figures['vhigh']:.3f} V, low {figures['vlow'] * 1e3:.1f} mV, "
          f"falling-edge VDD charge {figures['qfall'] * 1e12:.2f} pC = {fraction:.1%}")
    assert not failures


# The plan asks for 5 % (issue 9, LR-8). The committed refpad (Wp 270 um) draws 4.93 % at tt,
# 5.01 % at ss and 4.96 % at ff, the charge that turns its pfet off, so ss is a listed miss.
# Only the bound's assertion may fail there.
@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                reason="the 270 um pfet draws 5.01 % of (cload + csig) * vdd at ss"))
    if name == "ss" else name for name in CORNERS])
def test_refpad_falling_charge_under_five_percent(runs, name):
    fraction, _ = judge(runs[("refpad", name)].result(), corners()[name])
    print(f"\nrefpad {name}: falling-edge VDD charge {fraction:.2%}")
    assert fraction <= 0.05


# The hand sizing's refpad draws about 5.2 % over a falling edge as the charge that turns its
# 300 um pfet off, so this case is a listed miss of that sizing. Only the bound's assertion may
# fail, so a bench that cannot run still fails the test.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the hand sizing's 300 um pfet draws about 5.2 % of (cload + csig) * vdd")
@pytest.mark.parametrize("name", CORNERS)
def test_hand_refpad_falling_charge_under_five_percent(runs, name):
    fraction, _ = judge(runs[("hand", name)].result(), corners()[name])
    print(f"\nhand refpad {name}: falling-edge VDD charge {fraction:.2%}")
    assert fraction <= 0.05


def test_bench_sees_overlap(runs):
    figures = runs[("overlap", "tt")].result()
    fraction, failures = judge(figures, corners()["tt"])
    print(f"\noverlap tt: falling-edge VDD charge {figures['qfall'] * 1e12:.2f} pC = {fraction:.1%}")
    assert len(failures) == 1 and "charge" in failures[0]


# ==========================================================================
# Parser and limits
# ==========================================================================

GOOD = "\n".join(f"figure {name} 1E-9" for name in FIGURES)
TT = {"vdd": 3.3, "params": {"csig": 1.5e-12}}


def figures_with(**changes):
    figures = parse(GOOD)
    figures.update(vhigh=3.2, vlow=0.01, qfall=1e-12)
    figures.update(changes)
    return figures


def test_parse_reads_every_figure():
    assert parse("Note: No compatibility mode selected!\n" + GOOD)["qfall"] == 1e-9


@pytest.mark.parametrize("text", [
    GOOD.replace("figure qfall 1E-9", ""),
    GOOD.replace("figure qfall 1E-9", "figure qfall"),
    GOOD.replace("figure qfall 1E-9", "figure qfall abc"),
    GOOD.replace("figure qfall 1E-9", "figure qfall nan"),
    GOOD + "\nfigure qfall 2E-9",
    GOOD + "\nError: no such vector as v(board).",
    GOOD + "\n meas tran rise trig v(board) val=0.33 rise=1 failed!",
    "",
])
def test_parse_refuses_missing_and_garbled(text):
    with pytest.raises(BenchError):
        parse(text)


def test_judge_passes_inside_limits():
    assert judge(figures_with(), TT)[1] == []


@pytest.mark.parametrize("changes", [
    {"vhigh": HIGH * 3.3 - 1e-4},
    {"vlow": LOW * 3.3 + 1e-4},
    {"qfall": CROWBAR * 11.5e-12 * 3.3 * 1.001},
])
def test_judge_fails_just_past_each_limit(changes):
    assert len(judge(figures_with(**changes), TT)[1]) == 1


@pytest.mark.parametrize("changes", [
    {"vhigh": HIGH * 3.3 + 1e-4},
    {"vlow": LOW * 3.3 - 1e-4},
    {"qfall": CROWBAR * 11.5e-12 * 3.3 * 0.999},
])
def test_judge_passes_just_inside_each_limit(changes):
    assert judge(figures_with(**changes), TT)[1] == []

