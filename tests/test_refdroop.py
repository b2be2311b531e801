# ==========================================================================
# test_refdroop.py  refdroop bench on current-pulse stand-in cells
# ==========================================================================

import importlib.util
import math
import os
import re
import shutil

import pytest

from saaslewpadsizer import ngspice, spec
from saaslewpadsizer.ngspice import RunError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
LIMITS = os.path.join(ROOT, "signoff", "clkout_sky130.limits.toml")

# stand-in cells
UNIT   = 4e-12     # decapunit, F
CHARGE = 20e-12    # drawn from VDD to VSS over one input edge, C
BANK   = 16        # units, groups of 1, 2, 4 and 8

# The stand-ins draw a fixed charge over each input edge, so clkout with 4.5 units of its own is
# matched by refpad with 5 joined units and not with 4.

loader = importlib.util.spec_from_file_location("make_refdroop", os.path.join(BENCHES, "make_refdroop.py"))
make_refdroop = importlib.util.module_from_spec(loader)
loader.loader.exec_module(make_refdroop)


# ==========================================================================
# Stand-ins and runs
# ==========================================================================

def unit():
    return f".subckt decapunit VDD VSS\ncunit VDD VSS {UNIT:g}\n.ends decapunit\n"


def cell(name, rise=CHARGE, fall=CHARGE, units=0.0):
    whole = math.floor(units)
    slope = "ddt(v(IN,VSS))"
    lines = [f".subckt {name} IN PAD VDD VSS",
             f"bdraw VDD VSS i={{{rise:g}/vdd*max({slope},0) + {fall:g}/vdd*max(-{slope},0)}}",
             "rpad PAD VSS 1k"]
    lines += [f"xunit{index} VDD VSS decapunit" for index in range(1, whole + 1)]
    if units > whole:
        lines.append(f"cpart VDD VSS {(units - whole) * UNIT:g}")
    return "\n".join(lines + [f".ends {name}"]) + "\n"


def deck(units=BANK):
    return make_refdroop.deck(units, "bank of the stand-in cells")


def simulate(folder, cells, text=None, corner="tt"):
    limits = spec.load(LIMITS)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(os.path.join(BENCHES, "package.spice"), folder)
    body = text if text is not None else deck()
    whole = (f"* refdroop on stand-ins\n{ngspice.header(limits, corner)}"
             f"{ngspice.parameters(limits.corner(corner))}{cells}{body}")
    ngspice.run(whole, folder, ["refdroop_runs"], kit="sky130")
    return (folder / "run.log").read_text()


def figure(log, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    assert len(found) <= 1
    return float(found[0]) if found else None


def runs(log):
    pattern = r"refdroop: run (\d+) M (\d+) refpad droops (\S+) mV rising (\S+) mV falling and (holds|fails)"
    return [(int(number), int(count), max(float(rise), float(fall)), verdict)
            for number, count, rise, fall, verdict in re.findall(pattern, log)]


def search(tmp_path, clkout, refpad, text=None):
    return simulate(tmp_path / "search", unit() + cell("clkout", **clkout) + cell("refpad", **refpad), text)


# ==========================================================================
# Generated deck
# ==========================================================================

def test_committed_deck_is_generated():
    with open(os.path.join(BENCHES, "refdroop.sp")) as handle:
        assert handle.read() == make_refdroop.deck()


@pytest.mark.parametrize("units", (2, 16, 512))
def test_bank_groups(units):
    text = make_refdroop.deck(units, "")
    groups = re.findall(r"(?m)^rbank(\d+) vdd_ref bank\1 \{\(floor\(M/(\d+)\) % 2\) \? 1m : 1T\}$", text)
    assert [(int(group), int(weight)) for group, weight in groups] == [(g, 2**g) for g in range(int(math.log2(units)))]
    for group, weight in groups:
        instances = re.findall(rf"(?m)^xbank{group}_\d+ bank{group} vss_ref decapunit$", text)
        assert len(instances) == int(weight)
    assert len(re.findall(r"(?m)^xbank", text)) == units - 1
    assert f".param bank_units={units}\n" in text
    assert not re.search(r"(?im)^x.*\bm\s*=", text)


@pytest.mark.parametrize("units", (0, 1, 12, 513))
def test_generator_refuses_other_sizes(units):
    with pytest.raises(ValueError, match="power of two"):
        make_refdroop.deck(units)


# ==========================================================================
# Search
# ==========================================================================

def test_known_count(tmp_path):
    log = search(tmp_path, {"units": 4.5}, {})
    assert figure(log, "ref_decap_units") == 5
    assert figure(log, "refdroop_runs") == 2 + math.log2(BANK)

    # bracket first, and the pair that the count rests on was simulated
    done = runs(log)
    assert [count for number, count, droop, verdict in done[:2]] == [0, BANK - 1]
    assert done[0][2] > 2*done[1][2]
    assert {(count, verdict) for number, count, droop, verdict in done} >= {(4, "fails"), (5, "holds")}
    assert figure(log, "refpad_droop_mv") == pytest.approx(dict((count, droop) for _, count, droop, _ in done)[5])


@pytest.mark.parametrize("clkout, refpad", [
    ({"rise": CHARGE/4, "fall": CHARGE, "units": 4.5}, {"rise": CHARGE, "fall": CHARGE/4}),
    ({"rise": CHARGE, "fall": CHARGE/4, "units": 4.5}, {"rise": CHARGE/4, "fall": CHARGE}),
])
def test_worst_edge_of_each_cell(tmp_path, clkout, refpad):
    log = search(tmp_path, clkout, refpad)
    assert figure(log, "ref_decap_units") == 5


@pytest.mark.parametrize("units, expected", [(0.5, 1), (BANK - 1.5, BANK - 1)])
def test_count_at_each_end_of_the_bank(tmp_path, units, expected):
    log = search(tmp_path, {"units": units}, {})
    assert figure(log, "ref_decap_units") == expected


def test_smallest_bank(tmp_path):
    log = search(tmp_path, {"units": 0.5}, {}, deck(2))
    assert figure(log, "ref_decap_units") == 1
    assert figure(log, "refdroop_runs") == 2


def test_bracket_without_bank(tmp_path):
    log = search(tmp_path, {}, {"rise": 0.97*CHARGE, "fall": 0.97*CHARGE})
    assert figure(log, "ref_decap_units") is None
    assert "refpad with no bank unit droops no more than clkout" in log
    assert figure(log, "refdroop_runs") == 1


def test_bracket_past_whole_bank(tmp_path):
    log = search(tmp_path, {"units": BANK - 0.5}, {})
    assert figure(log, "ref_decap_units") is None
    assert figure(log, "ref_resonance_mhz") is None
    assert f"refpad with the whole bank of {BANK - 1} units droops more than clkout" in log
    assert figure(log, "refdroop_runs") == 2


def test_resonance_with_count(tmp_path):
    log = search(tmp_path, {"units": 4.5}, {})
    limits = spec.load(LIMITS).corner("tt").params
    inductance = limits["lvdd"] + limits["lvss"]
    capacitance = limits["cdie"] + 5*UNIT
    expected = 1e-6/(2*math.pi*math.sqrt(inductance*capacitance))
    assert figure(log, "ref_resonance_mhz") == pytest.approx(expected, rel=0.02)


def test_bank_equals_direct_units(tmp_path):
    log = search(tmp_path, {"units": 4.5}, {})
    searched = dict((count, droop) for _, count, droop, _ in runs(log))[5]

    # five units wired straight to refpad's rails, one run
    text = "\n".join(line for line in deck().split("\n") if not re.match(r"(rbank|xbank)", line))
    head, control = text.split(".control")
    head += "".join(f"xdirect{index} vdd_ref vss_ref decapunit\n" for index in range(1, 6))
    control = """.control
set num_threads=1
run
let rail = v(vdd_ref) - v(vss_ref)
let direct_mv = 1000*(supply - vecmin(rail))
let refdroop_runs = 1
print direct_mv refdroop_runs
.endc
.end
"""
    direct = simulate(tmp_path / "direct", unit() + cell("clkout", units=4.5) + cell("refpad"), head + control)
    assert figure(direct, "direct_mv") == pytest.approx(searched, rel=1e-3)


# ==========================================================================
# Refused inputs
# ==========================================================================

def test_bank_size_not_a_power_of_two(tmp_path):
    # with no run at all, ngspice's batch mode ends on an error of its own
    text = deck().replace(f".param bank_units={BANK}\n", ".param bank_units=12\n")
    with pytest.raises(RunError):
        search(tmp_path, {"units": 4.5}, {}, text)
    log = (tmp_path / "search" / "run.log").read_text()
    assert "bank_units 12 is not a power of two" in log
    assert figure(log, "ref_decap_units") is None


def test_transient_short_of_its_end(tmp_path):
    text = deck().replace("tstop={tstop}", "tstop={tstop+1n}")
    assert text != deck()
    log = search(tmp_path, {"units": 4.5}, {}, text)
    assert figure(log, "ref_decap_units") is None
    assert "stopped before the end of the transient" in log


def test_missing_cell(tmp_path):
    with pytest.raises(RunError, match="unknown subckt"):
        simulate(tmp_path, unit() + cell("refpad"))


def test_missing_corner_parameter(tmp_path):
    with pytest.raises(RunError, match="cload_missing"):
        simulate(tmp_path, unit() + cell("clkout", units=4.5) + cell("refpad"),
                 deck().replace("{cload}", "{cload_missing}"))


def test_garbled_bank_size(tmp_path):
    with pytest.raises(RunError, match="sixteen"):
        simulate(tmp_path, unit() + cell("clkout", units=4.5) + cell("refpad"),
                 deck().replace(f".param bank_units={BANK}\n", ".param bank_units=sixteen\n"))
