# ==========================================================================
# test_refdroop.py  refdroop bench on current-pulse stand-in cells
# ==========================================================================

import csv
import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from saaslewpadsizer import kitfiles, ngspice, paramnet, refpair, spec
from saaslewpadsizer.ngspice import RunError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
LIMITS = os.path.join(ROOT, "signoff", "clkout_sky130.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "clkout_sky130.toml")
CASE = os.path.join(ROOT, "tests", "cases", "kitfiles", "sizing_sg13g2.json")
SIZINGS = {"sky130": os.path.join(ROOT, "designs", "sky130", "sizing.json"), "sg13g2": CASE}

# stand-in cells
UNIT   = 4e-12     # decapunit, F
CHARGE = 20e-12    # drawn from VDD to VSS over one input edge, C
BANK   = 16        # units, groups of 1, 2, 4 and 8

# The stand-ins draw a fixed charge over each input edge, so clkout with 4.5 units of its own is
# matched by refpad with 5 joined units and not with 4.

loader = importlib.util.spec_from_file_location("make_refdroop", os.path.join(BENCHES, "make_refdroop.py"))
make_refdroop = importlib.util.module_from_spec(loader)
loader.loader.exec_module(make_refdroop)

loader = importlib.util.spec_from_file_location("refdroop_bench", os.path.join(BENCHES, "refdroop.py"))
refdroop_bench = importlib.util.module_from_spec(loader)
loader.loader.exec_module(refdroop_bench)


# ==========================================================================
# Stand-ins and runs
# ==========================================================================

def unit():
    return f".subckt decapunit VDD VSS\ncunit VDD VSS {UNIT:g}\n.ends decapunit\n"


def cell(name, rise=CHARGE, fall=CHARGE, units=0.0):
    # The input's slope comes from a 1 pF capacitor's current, not from ddt(), whose
    # numerical derivative changed the droop by a factor of 2 under reltol=1e-4.
    whole = math.floor(units)
    slope = "i(vslope)/1p"
    lines = [f".subckt {name} IN PAD VDD VSS",
             "ecopy copy VSS IN VSS 1", "vslope copy slope 0", "cslope slope VSS 1p",
             f"bdraw VDD VSS i={{{rise:g}/vdd*max({slope},0) + {fall:g}/vdd*max(-{slope},0)}}",
             "rpad PAD VSS 1k"]
    lines += [f"xunit{index} VDD VSS decapunit" for index in range(1, whole + 1)]
    if units > whole:
        lines.append(f"cpart VDD VSS {(units - whole) * UNIT:g}")
    return "\n".join(lines + [f".ends {name}"]) + "\n"


def deck(units=BANK):
    return make_refdroop.deck("sky130", units, "bank of the stand-in cells", "the stand-in cells")


def files(folder, cells, corner="tt", kit="sky130"):
    """Header and cells of a corner as sign-off hands them to the droop bench."""
    limits = spec.load(kitfiles.limits(kit))
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(ngspice.header(limits, corner) + ngspice.parameters(limits.corner(corner)))
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    return header, netlist


def simulate(folder, cells, text=None, corner="tt", target=None, recorded=0):
    """The refdroop deck alone against a given clkout droop in mV, with a recorded count M."""
    header, netlist = files(folder, cells, corner)
    extra = "" if target is None else f".param clkout_droop_mv={target:.6g}\n"
    extra += "" if recorded is None else f".param recorded={recorded}\n"
    body = (text if text is not None else deck()).split("\n", 1)[1]
    body = body.replace(".include package.spice", f".include {os.path.join(BENCHES, 'package.spice')}")
    whole = f"* refdroop on stand-ins\n.include {header}\n.include {netlist}\n{extra}{body}"
    ngspice.run(whole, folder, ["refdroop_runs"], kit="sky130")
    return (folder / "run.log").read_text()


def clkout_droop(folder, cells, corner="tt"):
    """clkout's settled-edge droop in mV from the committed clkdroop.sp."""
    header, netlist = files(folder, cells, corner)
    text = refdroop_bench.deck_text("clkdroop", header, netlist)
    return ngspice.run(text, folder, ["clkout_droop_mv"], kit="sky130")["clkout_droop_mv"]


def figure(log, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    assert len(found) <= 1
    return float(found[0]) if found else None


def runs(log):
    pattern = r"refdroop: run (\d+) M (\d+) refpad droops (\S+) mV rising (\S+) mV falling and (holds|fails)"
    return [(int(number), int(count), max(float(rise), float(fall)), verdict)
            for number, count, rise, fall, verdict in re.findall(pattern, log)]


def search(tmp_path, clkout, refpad, text=None, recorded=0):
    cells = unit() + cell("clkout", **clkout) + cell("refpad", **refpad)
    target = clkout_droop(tmp_path / "clkdroop", cells)
    return simulate(tmp_path / "search", cells, text, target=target, recorded=recorded)


# ==========================================================================
# Generated deck
# ==========================================================================

def test_committed_decks_are_generated():
    search_deck, clk_deck = make_refdroop.committed("sky130")
    with open(os.path.join(BENCHES, "refdroop.sp")) as handle:
        assert handle.read() == search_deck
    with open(os.path.join(BENCHES, "clkdroop.sp")) as handle:
        assert handle.read() == clk_deck


# sg13g2's refdroop deck waits for a sizing with a bank record; its clkdroop deck needs none
@pytest.mark.parametrize("kit", ("sky130", "sg13g2"))
def test_committed_clkdroop_of_each_kit(kit):
    assert kitfiles.deck(kit, "clkdroop").read_text() == make_refdroop.clk_deck(kit)


@pytest.mark.parametrize("kit, names", [("sky130", ("refdroop.sp", "clkdroop.sp")),
                                        ("sg13g2", ("refdroop_sg13g2.sp", "clkdroop_sg13g2.sp"))])
def test_generator_writes_the_pair_of_each_kit(tmp_path, kit, names):
    make_refdroop.main(["--kit", kit, "--sizing", SIZINGS[kit], "--out", str(tmp_path)])
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(names)
    with open(SIZINGS[kit]) as handle:
        units = json.load(handle)["refdroop_bank"]["units"]
    search_deck, clk_deck = [(tmp_path / name).read_text().split("\n") for name in names]
    assert search_deck[0].startswith(f"* {names[0]}  ") and clk_deck[0].startswith(f"* {names[1]}  ")
    assert f"* Generated by benches/make_refdroop.py --kit {kit} from " in search_deck[4]
    assert search_deck[4].endswith(f"{os.path.relpath(SIZINGS[kit], ROOT)}, do not edit.")
    assert f".param bank_units={units}" in search_deck
    assert len([line for line in search_deck if line.startswith("xbank")]) == units - 1


def test_generator_takes_the_kit_from_the_sizing(tmp_path):
    make_refdroop.main(["--sizing", CASE, "--out", str(tmp_path)])
    assert sorted(path.name for path in tmp_path.iterdir()) == ["clkdroop_sg13g2.sp", "refdroop_sg13g2.sp"]


def test_clkdroop_alone_reads_no_sizing(tmp_path):
    make_refdroop.main(["--kit", "sg13g2", "--only", "clkdroop", "--sizing", str(tmp_path / "none.json"),
                        "--out", str(tmp_path)])
    assert [path.name for path in tmp_path.iterdir()] == ["clkdroop_sg13g2.sp"]


def without_bank(folder):
    with open(CASE) as handle:
        sizing = json.load(handle)
    del sizing["refdroop_bank"]
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing))
    return path


def garbled(folder):
    path = folder / "sizing.json"
    path.write_text('{"kit": "sg13g2", ')
    return path


@pytest.mark.parametrize("arguments, says", [
    (["--kit", "sky130", "--sizing", CASE], "kit sg13g2, not sky130"),
    (["--kit", "sg13g2", "--sizing", SIZINGS["sky130"]], "kit sky130, not sg13g2"),
    (["--kit", "sg13g2", "--sizing", without_bank], "no refdroop_bank record"),
    (["--sizing", garbled], "not JSON"),
    (["--kit", "sg13g2", "--sizing", "missing.json"], "cannot read missing.json"),
    (["--kit", "nokit"], "invalid choice: 'nokit'"),
    ([], "give --kit, --sizing or both"),
])
def test_generator_refuses(tmp_path, capsys, arguments, says):
    arguments = [str(word(tmp_path)) if callable(word) else word for word in arguments]
    out = tmp_path / "decks"
    out.mkdir()
    with pytest.raises(SystemExit) as ended:
        make_refdroop.main([*arguments, "--out", str(out)])
    assert ended.value.code == 2
    assert says in capsys.readouterr().err
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("units", (2, 16, 512))
def test_bank_groups(units):
    text = make_refdroop.deck("sky130", units, "", "")
    groups = re.findall(r"(?m)^rbank(\d+) vdd_ref bank\1 \{\(floor\(M/(\d+)\) % 2\) \? 1m : 1T\}$", text)
    assert [(int(group), int(weight)) for group, weight in groups] == [(g, 2**g) for g in range(int(math.log2(units)))]
    for group, weight in groups:
        instances = re.findall(rf"(?m)^xbank{group}_\d+ bank{group} vss_ref decapunit$", text)
        assert len(instances) == int(weight)
    assert len(re.findall(r"(?m)^xbank", text)) == units - 1
    assert f".param bank_units={units}\n" in text
    assert not re.search(r"(?im)^x.*\bm\s*=", text)


@pytest.mark.parametrize("units", (0, 1, 12, 513, 16.0, True, "16"))
def test_generator_refuses_other_sizes(units):
    with pytest.raises(ValueError, match="power of two"):
        make_refdroop.deck("sky130", units, "a source", "a sizing")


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


@pytest.mark.parametrize("recorded", (0, 5))
@pytest.mark.parametrize("clkout, refpad", [
    ({"rise": CHARGE/4, "fall": CHARGE, "units": 4.5}, {"rise": CHARGE, "fall": CHARGE/4}),
    ({"rise": CHARGE, "fall": CHARGE/4, "units": 4.5}, {"rise": CHARGE/4, "fall": CHARGE}),
])
def test_worst_edge_of_each_cell(tmp_path, clkout, refpad, recorded):
    log = search(tmp_path, clkout, refpad, recorded=recorded)
    assert figure(log, "ref_decap_units") == 5
    assert figure(log, "refdroop_recorded") == (recorded > 0)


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

    # five units wired straight to refpad's rails, one run an edge
    text = "\n".join(line for line in deck().split("\n") if not re.match(r"(rbank|xbank)", line))
    head, control = text.split(".control")
    head += "".join(f"xdirect{index} vdd_ref vss_ref decapunit\n" for index in range(1, 6))
    control = """.control
set num_threads=1
let rise_mv = 0
alterparam rising = 1
reset
run
let rise_mv = 1000*(supply - vecmin(v(vdd_ref) - v(vss_ref)))
destroy all
alterparam rising = 0
reset
run
let fall_mv = 1000*(supply - vecmin(v(vdd_ref) - v(vss_ref)))
let direct_mv = rise_mv*(rise_mv ge fall_mv) + fall_mv*(fall_mv gt rise_mv)
let refdroop_runs = 1
print direct_mv refdroop_runs
.endc
.end
"""
    direct = simulate(tmp_path / "direct", unit() + cell("refpad"), head + control, target=1.0)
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
        simulate(tmp_path, unit() + cell("clkout"), target=50.0)


def test_missing_target(tmp_path):
    with pytest.raises(RunError, match="clkout_droop_mv"):
        simulate(tmp_path, unit() + cell("refpad"))


@pytest.mark.parametrize("target", (0.0, -5.0))
def test_target_not_above_zero(tmp_path, target):
    # with no run at all, ngspice's batch mode ends on an error of its own
    with pytest.raises(RunError):
        simulate(tmp_path, unit() + cell("refpad"), target=target)
    log = (tmp_path / "run.log").read_text()
    assert "is not above zero so no count is given" in log
    assert figure(log, "ref_decap_units") is None


def test_missing_corner_parameter(tmp_path):
    with pytest.raises(RunError, match="cload_missing"):
        simulate(tmp_path, unit() + cell("refpad"), deck().replace("{cload}", "{cload_missing}"), target=50.0)


def test_garbled_bank_size(tmp_path):
    with pytest.raises(RunError, match="sixteen"):
        simulate(tmp_path, unit() + cell("refpad"),
                 deck().replace(f".param bank_units={BANK}\n", ".param bank_units=sixteen\n"), target=50.0)


# ==========================================================================
# Recorded pair
# ==========================================================================

def test_recorded_pair_decides(tmp_path):
    log = search(tmp_path, {"units": 4.5}, {}, recorded=5)
    assert figure(log, "ref_decap_units") == 5
    assert figure(log, "refdroop_recorded") == 1
    assert figure(log, "refdroop_runs") == 2
    assert [(count, verdict) for _, count, _, verdict in runs(log)] == [(4, "fails"), (5, "holds")]
    assert figure(log, "refpad_below_mv") > figure(log, "refpad_droop_mv")


@pytest.mark.parametrize("recorded, simulated", [
    (3, [(2, "fails"), (3, "fails")]),    # pair below the count: M holds no more
    (8, [(7, "holds")]),                  # pair above it: M - 1 holds already
])
def test_pair_that_does_not_straddle_falls_back(tmp_path, recorded, simulated):
    log = search(tmp_path, {"units": 4.5}, {}, recorded=recorded)
    assert "the record is stale and the full search runs" in log
    assert figure(log, "ref_decap_units") == 5
    assert figure(log, "refdroop_recorded") == 0
    done = runs(log)
    assert [(count, verdict) for _, count, _, verdict in done[:len(simulated)]] == simulated
    # the full search after the pair starts again at its bracket
    assert [count for _, count, _, _ in done[len(simulated):len(simulated) + 2]] == [0, BANK - 1]
    assert figure(log, "refdroop_runs") == len(simulated) + 2 + math.log2(BANK)


@pytest.mark.parametrize("recorded", (BANK, -3))
def test_recorded_count_outside_the_bank_falls_back(tmp_path, recorded):
    log = search(tmp_path, {"units": 4.5}, {}, recorded=recorded)
    assert "outside the bank" in log
    assert figure(log, "ref_decap_units") == 5
    assert figure(log, "refdroop_recorded") == 0
    assert figure(log, "refdroop_runs") == 2 + math.log2(BANK)


def test_deck_without_recorded_count_fails(tmp_path):
    with pytest.raises(RunError, match="recorded"):
        simulate(tmp_path, unit() + cell("refpad"), target=50.0, recorded=None)


def record_file(folder, corners, bank=BANK):
    path = folder / "record.json"
    path.write_text(json.dumps({"generated_by": "test", "bank_units": bank, "corners": corners}))
    return path


def test_record_read(tmp_path):
    path = record_file(tmp_path, {"tt": {"low": 4, "high": 5}, "ss": {"low": 6, "high": 7}})
    assert refpair.recorded(path, "tt", BANK)[0] == 5
    assert refpair.recorded(path, "ss", BANK)[0] == 7


@pytest.mark.parametrize("corners, bank, says", [
    ({"ss": {"low": 4, "high": 5}}, BANK, "no pair for corner tt"),
    ({"tt": {"low": 4, "high": 5}}, 2 * BANK, "stale"),
    ({"tt": {"low": 3, "high": 5}}, BANK, "garbled"),
    ({"tt": {"low": 5, "high": 4}}, BANK, "garbled"),
    ({"tt": {"low": "4", "high": "5"}}, BANK, "garbled"),
    ({"tt": {"low": 4.0, "high": 5.0}}, BANK, "garbled"),
    ({"tt": {"low": -1, "high": 0}}, BANK, "garbled"),
    ({"tt": {"low": BANK - 1, "high": BANK}}, BANK, "garbled"),
    ({"tt": [4, 5]}, BANK, "garbled"),
    ([4, 5], BANK, "no corners table"),
])
def test_record_refused(tmp_path, corners, bank, says):
    count, note = refpair.recorded(record_file(tmp_path, corners, bank), "tt", BANK)
    assert count == 0
    assert says in note and "full search runs" in note


@pytest.mark.parametrize("text, says", [(None, "cannot be read"), ("{tt: 5", "not JSON"), ("", "not JSON")])
def test_record_missing_or_not_json(tmp_path, text, says):
    path = tmp_path / "record.json"
    if text is not None:
        path.write_text(text)
    count, note = refpair.recorded(path, "tt", BANK)
    assert count == 0 and says in note


def test_no_record_given():
    assert refpair.recorded("none", "tt", BANK)[0] == 0


def values_csv(folder, rows):
    path = folder / "values.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value"])
        writer.writerows(rows)
    return path


def test_searched_counts(tmp_path):
    path = values_csv(tmp_path, [("ref_decap_units", "tt", "92"), ("droop_pct", "tt", "2.4"),
                                 ("ref_decap_units", "ss", "112")])
    assert refpair.searched(path) == {"tt": 92, "ss": 112}


@pytest.mark.parametrize("rows, says", [
    ([("droop_pct", "tt", "2.4")], "holds no ref_decap_units"),
    ([("ref_decap_units", "tt", "many")], "not a number"),
    ([("ref_decap_units", "tt", "92.5")], "not a count"),
    ([("ref_decap_units", "tt", "0")], "not a count"),
])
def test_searched_refused(tmp_path, rows, says):
    with pytest.raises(refpair.PairError, match=says):
        refpair.searched(values_csv(tmp_path, rows))


def test_searched_missing_file(tmp_path):
    with pytest.raises(refpair.PairError, match="cannot read"):
        refpair.searched(tmp_path / "values.csv")


def test_written_record_reads_back(tmp_path):
    out = tmp_path / "record.json"
    refpair.write("signoff/clkout_sky130.toml", out, {"tt": 92, "ss": 112}, 512, "refpair test")
    record = json.loads(out.read_text())
    assert record["generated_by"] == "refpair test"
    assert record["corners"]["tt"] == {"low": 91, "high": 92}
    assert refpair.recorded(out, "ss", 512)[0] == 112


def test_committed_record_matches_the_deck():
    path = refpair.config_record(CONFIG)
    with open(os.path.join(ROOT, path)) as handle:
        record = json.load(handle)
    assert record["generated_by"].startswith(refpair.GENERATOR)
    assert record["bank_units"] == refdroop_bench.bank_units("sky130")
    names = [corner.name for corner in spec.with_project_corners(spec.load(LIMITS), CONFIG).corners]
    for corner in names:
        assert refpair.recorded(os.path.join(ROOT, path), corner, record["bank_units"])[0] >= 1, corner


# ==========================================================================
# The benches as sign-off runs them
# ==========================================================================

REFDROOP_FIGURES = {"clkout_rise_mv", "clkout_fall_mv", "clkout_droop_mv", "bank_units", "refdroop_runs",
                    "refdroop_transients", "refdroop_recorded", "ref_decap_units", "refpad_droop_mv",
                    "refpad_below_mv", "ref_resonance_mhz"}


def environment(tmp_path, cells, corner="tt"):
    header, netlist = files(tmp_path / "given", cells, corner)
    return dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                SIGNOFF_DIR=str(tmp_path / "runs"), SIGNOFF_CORNER=corner)


def bench_command(env, *arguments):
    return subprocess.run([sys.executable, os.path.join(BENCHES, "refdroop.py"), *arguments], env=env,
                          capture_output=True, text=True, cwd=ROOT)


def test_bench_on_stand_ins(tmp_path):
    cells = unit() + cell("clkout", units=4.5) + cell("refpad")
    header, netlist = files(tmp_path / "given", cells)
    found, said = refdroop_bench.run(header, netlist, tmp_path / "runs", "sky130")
    assert set(found) == REFDROOP_FIGURES
    assert found["ref_decap_units"] == 5
    assert found["bank_units"] == make_refdroop.committed("sky130")[0].count("xbank") + 1
    assert found["refdroop_runs"] == 2 + math.log2(found["bank_units"])
    assert found["refdroop_transients"] == 2 * found["refdroop_runs"]
    assert found["refdroop_recorded"] == 0
    assert found["clkout_droop_mv"] == max(found["clkout_rise_mv"], found["clkout_fall_mv"])


def test_bench_on_its_recorded_pair(tmp_path):
    cells = unit() + cell("clkout", units=4.5) + cell("refpad")
    header, netlist = files(tmp_path / "given", cells)
    found, said = refdroop_bench.run(header, netlist, tmp_path / "runs", "sky130", count=5)
    assert found["ref_decap_units"] == 5
    assert found["refdroop_recorded"] == 1 and found["refdroop_runs"] == 2
    assert not said


def test_sg13g2_bench_on_stand_ins_without_record(tmp_path, monkeypatch):
    # the test case's pair, bank of 16, from a copy of benches/ under the sg13g2 models
    benches = tmp_path / "root" / "benches"
    benches.mkdir(parents=True)
    shutil.copy(os.path.join(BENCHES, "package.spice"), benches)
    make_refdroop.main(["--kit", "sg13g2", "--sizing", CASE, "--out", str(benches)])
    monkeypatch.setattr(paramnet, "ROOT", tmp_path / "root")

    cells = unit() + cell("clkout", units=4.5) + cell("refpad")
    header, netlist = files(tmp_path / "given", cells, kit="sg13g2")
    count, note = refdroop_bench.start("sg13g2", None, "tt")
    found, said = refdroop_bench.run(header, netlist, tmp_path / "runs", "sg13g2", count)
    assert count == 0 and "full search" in note
    assert found["bank_units"] == BANK and found["ref_decap_units"] == 5
    assert found["refdroop_runs"] == 2 + math.log2(BANK) and found["refdroop_recorded"] == 0


def test_bench_without_count(tmp_path):
    # refpad draws no more than clkout: the bracket fails and the row gets no figure
    cells = unit() + cell("clkout") + cell("refpad", rise=0.9*CHARGE, fall=0.9*CHARGE)
    header, netlist = files(tmp_path / "given", cells)
    found, said = refdroop_bench.run(header, netlist, tmp_path / "runs", "sky130")
    assert "ref_decap_units" not in found and "ref_resonance_mhz" not in found
    assert found["refdroop_runs"] == 1
    assert any("droops no more than clkout" in line for line in said)


def test_droop_deck_prints_its_own_figure(limits, tmp_path):
    # the clocked deck runs alone and prints droop_pct only
    cells = unit() + cell("clkout", units=4.5)
    header, netlist = files(tmp_path / "given", cells)
    text = f"* droop alone\n.include {header}\n.include {netlist}\n" + paramnet.bench_text("droop")
    ngspice.run(text, tmp_path / "droop", ["droop_pct"], kit="sky130")
    log = (tmp_path / "droop" / "run.log").read_text()
    printed = set(re.findall(r"(?m)^(\w+)\s+=\s+\S+$", log))
    assert printed == {"droop_pct"}


def test_bench_command_on_a_record(tmp_path):
    cells = unit() + cell("clkout", units=4.5) + cell("refpad")
    record = record_file(tmp_path, {"tt": {"low": 4, "high": 5}}, refdroop_bench.bank_units("sky130"))
    done = bench_command(environment(tmp_path, cells), "--kit", "sky130", "--record", str(record))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "ref_decap_units") == 5
    assert figure(done.stdout, "refdroop_recorded") == 1
    assert figure(done.stdout, "droop_pct") is None
    assert "recorded pair M 4 and 5 for corner tt" in done.stdout


@pytest.mark.parametrize("text, says", [
    (None, "cannot be read"),
    ("not a record", "not JSON"),
    ('{"bank_units": 512, "corners": {"tt": {"low": 1, "high": 2}}}', "stale"),
])
def test_bench_command_falls_back_to_the_full_search(tmp_path, text, says):
    cells = unit() + cell("clkout", units=4.5) + cell("refpad")
    record = tmp_path / "record.json"
    if text is not None:
        record.write_text(text)
    done = bench_command(environment(tmp_path, cells), "--kit", "sky130", "--record", str(record))
    assert done.returncode == 0, done.stderr
    assert says in done.stdout
    assert figure(done.stdout, "ref_decap_units") == 5
    assert figure(done.stdout, "refdroop_recorded") == 0


def test_bench_command_without_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = bench_command(env, "--kit", "sky130")
    assert done.returncode == 2
    assert "SIGNOFF_HEADER" in done.stderr


@pytest.mark.parametrize("arguments, says", [([], "--kit"), (["--kit", "nokit"], "invalid choice: 'nokit'")])
def test_bench_command_without_a_kit(tmp_path, arguments, says):
    done = bench_command(environment(tmp_path, unit()), *arguments)
    assert done.returncode == 2
    assert says in done.stderr


@pytest.mark.parametrize("kit", ("sky130", "sg13g2"))
@pytest.mark.parametrize("record", ([], ["--record", "none"]))
def test_bench_without_record_runs_the_full_search(tmp_path, monkeypatch, capsys, kit, record):
    # a kit with no extracted cells has no record: M starts at 0, and no record is read
    asked = []

    def run(header, netlist, folder, kit, count=0):
        asked.append((kit, count))
        return {"ref_decap_units": 5.0}, []

    monkeypatch.setattr(refdroop_bench, "run", run)
    monkeypatch.setattr(refdroop_bench, "bank_units", None)
    for name in refdroop_bench.ENVIRONMENT:
        monkeypatch.setenv(name, str(tmp_path / name) if name != "SIGNOFF_CORNER" else "tt")
    assert refdroop_bench.main(["--kit", kit, *record]) == 0
    assert asked == [(kit, 0)]
    printed = capsys.readouterr().out
    assert f"refdroop: no record is given for kit {kit}, so the full search runs" in printed
    assert figure(printed, "ref_decap_units") == 5


def test_bench_command_with_a_failed_run(tmp_path):
    # no refpad among the cells: the search's run fails and so does the command
    done = bench_command(environment(tmp_path, unit() + cell("clkout", units=4.5)), "--kit", "sky130")
    assert done.returncode == 1
    assert "unknown subckt" in done.stderr
    assert figure(done.stdout, "ref_decap_units") is None


def test_refpair_reads_the_kit_before_its_search(tmp_path, capsys):
    config = tmp_path / "kitless_refpair.toml"
    config.write_text('include = "signoff/missing.limits.toml"\n\n[vars]\nrefdroop_record = "record.json"\n')
    assert refpair.main([str(config)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not os.path.exists(os.path.join(ROOT, "build", "refpair", "kitless_refpair.out"))
