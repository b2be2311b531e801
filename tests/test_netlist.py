# ==========================================================================
# test_netlist.py  netlister and kit tests
# ==========================================================================

import copy
import json
import os
import subprocess
import sys

import pytest

from saaslewpadsizer import cli, netlist
from saaslewpadsizer.kits import KitError

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZING = os.path.join(ROOT, "designs", "sky130", "sizing.json")
HAND   = os.path.join(ROOT, "doc", "sizing-sky130-hand.json")


def sizing():
    return netlist.load_sizing(SIZING)


# the chain rules' worked numbers are of the hand sizing (N = 5, Wp 300 um, Wn 100 um)
def hand():
    return netlist.load_sizing(HAND)


def test_committed_netlist_is_current():
    with open(os.path.join(ROOT, "designs", "sky130", "slewpad.spice")) as handle:
        committed = handle.read()
    assert committed == "\n".join(netlist.slewpad_lines(sizing()))


def test_ladder_starts_with_a_resistor():
    lines = netlist.slewpad_lines(sizing())
    first = [line for line in lines if line.startswith("Xrp1 ")][0]
    assert first.split()[1:3] == ["pdrv", "pg1"]
    segment = [line for line in lines if line.startswith("Xmp1 ")][0]
    assert segment.split()[2] == "pg1"


def test_segment_count_follows_sizing():
    data = sizing()
    data["segments"] = 3
    lines = netlist.slewpad_lines(data)
    assert sum(line.startswith("Xmp") and not line.startswith("Xmpu") and not line.startswith("Xmpd")
               for line in lines) == 3


# ==========================================================================
# Reference driver
# ==========================================================================

# In the hand sizing, Wp = 5 x 12 x 5 = 300 um behind a NAND of 4 + 4 um gives 75, 18.75 and
# 4.69 um (3 stages), Wn = 5 x 4 x 5 = 100 um behind a NOR of 8 + 2 um gives 25 and 6.25 um
# (2 stages), so both chains have 4 stages, split p:n = 2:1 on a 0.01 um grid and never below 0.42 um
P_CHAIN = [(0.78, 0.42), (3.13, 1.56), (12.5, 6.25), (50.0, 25.0)]
N_CHAIN = [(0.42, 0.42), (1.04, 0.52), (4.17, 2.08), (16.67, 8.33)]


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            words = line.split()
            fields = dict(word.split("=") for word in words[6:])
            found[words[0][1:]] = {"nodes": words[1:5], "w": float(fields["w"]),
                                   "m": int(fields.get("m", 1))}
    return found


def chain(found, side):
    count = sum(name.startswith(f"{side}chain") and name.endswith("p") for name in found)
    return [(found[f"{side}chain{index}p"]["w"], found[f"{side}chain{index}n"]["w"])
            for index in range(1, count + 1)]


def test_committed_refpad_is_current():
    with open(os.path.join(ROOT, "designs", "sky130", "refpad.spice")) as handle:
        committed = handle.read()
    assert committed == "\n".join(netlist.refpad_lines(sizing()))


def test_refpad_stage_widths_of_hand_sizing():
    found = devices(netlist.refpad_lines(hand()))
    assert chain(found, "p") == P_CHAIN
    assert chain(found, "n") == N_CHAIN
    assert (found["mp"]["w"], found["mp"]["m"]) == (5.0, 60)
    assert (found["mn"]["w"], found["mn"]["m"]) == (5.0, 20)


def test_refpad_is_wired_as_chains_with_output_feedback():
    found = devices(netlist.refpad_lines(sizing()))
    assert found["pchain1p"]["nodes"][1] == "x"
    assert found["nchain1p"]["nodes"][1] == "y"
    assert found["pchain4p"]["nodes"][0] == "pgate" == found["mp"]["nodes"][1]
    assert found["nchain4n"]["nodes"][0] == "ngate" == found["mn"]["nodes"][1]
    assert found["pfeedp"]["nodes"][:2] == ["pfeed", "pgate"]
    assert found["nfeedn"]["nodes"][:2] == ["nfeed", "ngate"]
    assert found["nandpb"]["nodes"][1] == found["nandnb"]["nodes"][1] == "nfeed"
    assert found["norpb"]["nodes"][1] == found["nornb"]["nodes"][1] == "pfeed"
    assert not any(name.startswith(("rp", "rn", "mpu", "mpd", "pen", "pdrv", "yb", "ndrv"))
                   for name in found)


def test_refpad_ignores_slewpad_predriver_and_segments():
    data = hand()
    changed = copy.deepcopy(data)
    for stage in ("pdrv", "ndrv"):
        changed["predriver"][stage] = {k: 2 * v for k, v in data["predriver"][stage].items()}
    for stage in ("pen", "yb"):
        changed["predriver"][stage] = {k: 3 * v for k, v in data["predriver"][stage].items()}
    changed["segments"] = 10
    changed["pfet_segment"]["fingers"] = 6
    changed["nfet_segment"]["fingers"] = 2
    assert netlist.slewpad_lines(changed) != netlist.slewpad_lines(data)
    assert netlist.refpad_lines(changed) == netlist.refpad_lines(data)


@pytest.mark.parametrize("pfingers, nfingers, stages", [
    (100, 4, 6),
    (12, 120, 6),
    (40, 4, 4),
])
def test_refpad_chains_share_an_even_count(pfingers, nfingers, stages):
    data = hand()
    data["pfet_segment"]["fingers"] = pfingers
    data["nfet_segment"]["fingers"] = nfingers
    found = devices(netlist.refpad_lines(data))
    pchain = chain(found, "p")
    nchain = chain(found, "n")
    assert len(pchain) == len(nchain) == stages
    assert sum(pchain[-1]) == pytest.approx(data["segments"] * pfingers * 5 / 4, abs=0.01)
    assert sum(nchain[-1]) == pytest.approx(data["segments"] * nfingers * 5 / 4, abs=0.01)
    for stages_of_side in (pchain, nchain):
        for before, after in zip(stages_of_side, stages_of_side[1:]):
            assert sum(before) <= sum(after)


@pytest.mark.parametrize("output, logic, count", [
    (128, 8, 2), (128.01, 8, 3), (8, 8, 0), (8.01, 8, 1), (300, 8, 3), (100, 10, 2),
])
def test_chain_count_stops_at_the_logic_gate(output, logic, count):
    assert netlist.chain_count(output, logic) == count


def test_chain_never_below_least_width():
    # gate widths of 1.23 and 1.29 um put the n device just below and above 0.42 um
    assert netlist.chain_stages(1.23 * 4, 1, 0.42) == [{"p_um": 0.82, "n_um": 0.42}]
    assert netlist.chain_stages(1.29 * 4, 1, 0.42) == [{"p_um": 0.86, "n_um": 0.43}]
    assert netlist.chain_stages(0.3 * 4, 1, 0.42) == [{"p_um": 0.42, "n_um": 0.42}]

    # Wn = 80 um padded to four stages asks for a first stage of 0.31 um
    data = hand()
    data["nfet_segment"]["fingers"] = 16
    data["nfet_segment"]["finger_um"] = 1.0
    widths = [width for stage in chain(devices(netlist.refpad_lines(data)), "n") for width in stage]
    assert min(widths) == 0.42
    assert chain(devices(netlist.refpad_lines(data)), "n")[0] == (0.42, 0.42)


@pytest.mark.parametrize("keys, value", [
    (("nfet_segment", "finger_um"), 0),
    (("nfet_segment", "finger_um"), "5"),
    (("pfet_segment", "fingers"), None),
    (("predriver", "nand", "p_um"), -4),
    (("predriver", "nor", "n_um"), True),
])
def test_refpad_refuses_garbled_width(keys, value):
    data = sizing()
    node = data
    for key in keys[:-1]:
        node = node[key]
    node[keys[-1]] = value
    with pytest.raises(netlist.SizingError, match=keys[-1]):
        netlist.refpad_lines(data)


@pytest.mark.parametrize("keys", [("nfet_segment",), ("predriver", "nor"), ("segments",)])
def test_refpad_refuses_missing_width(keys):
    data = sizing()
    node = data
    for key in keys[:-1]:
        node = node[key]
    del node[keys[-1]]
    with pytest.raises(netlist.SizingError, match=keys[-1]):
        netlist.refpad_lines(data)


def test_unknown_kit_is_refused():
    data = sizing()
    data["kit"] = "nokit"
    with pytest.raises(KitError, match="nokit"):
        netlist.slewpad_lines(data)


@pytest.mark.parametrize("value", [0, -1, "5", None, True])
def test_garbled_width_is_refused(value):
    data = sizing()
    data["pfet_segment"]["finger_um"] = value
    with pytest.raises(netlist.SizingError):
        netlist.slewpad_lines(data)


def test_missing_key_is_refused():
    data = sizing()
    del data["n_ladder"]
    with pytest.raises(netlist.SizingError, match="n_ladder"):
        netlist.slewpad_lines(data)


def test_missing_and_garbled_file(tmp_path):
    with pytest.raises(netlist.SizingError):
        netlist.load_sizing(str(tmp_path / "none.json"))
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    with pytest.raises(netlist.SizingError):
        netlist.load_sizing(str(bad))


def test_cli_refuses_nokit(tmp_path):
    data = sizing()
    data["kit"] = "nokit"
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    assert cli.main(["netlist", str(path), "--out", str(tmp_path)]) == 2


# ==========================================================================
# Command line
# ==========================================================================

def test_cli_writes_both_cells(tmp_path, capsys):
    assert cli.main(["netlist", SIZING, "--cells", "slewpad", "refpad", "--out", str(tmp_path)]) == 0
    for cell in ("slewpad", "refpad"):
        assert (tmp_path / f"{cell}.spice").read_text() == "\n".join(netlist.cell_lines(sizing(), cell))


def test_cli_defaults_to_the_sizing_folder(tmp_path, monkeypatch):
    (tmp_path / "sizing.json").write_text(json.dumps(sizing()))
    monkeypatch.chdir(tmp_path)
    assert cli.main(["netlist", "sizing.json"]) == 0
    assert (tmp_path / "slewpad.spice").exists()


def unwritable(tmp_path, case):
    plain = tmp_path / "plain"
    plain.write_text("")
    if case == "missing":
        return tmp_path / "none", "does not exist"
    if case == "file":
        return plain, "is not a folder"
    if case == "under_file":
        return plain / "sub", "does not exist"
    (tmp_path / "slewpad.spice").mkdir()
    return tmp_path, "cannot write"


@pytest.mark.parametrize("case", ["missing", "file", "under_file", "target_is_folder"])
def test_cli_refuses_unwritable_folder(tmp_path, capsys, case):
    folder, reason = unwritable(tmp_path, case)
    assert cli.main(["netlist", SIZING, "--out", str(folder)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("saaslewpadsizer: ") and reason in error
    assert error.count("\n") == 1 and "Traceback" not in error


def test_cli_process_exits_2_on_missing_folder(tmp_path):
    run = subprocess.run([sys.executable, "-m", "saaslewpadsizer", "netlist", SIZING,
                          "--out", str(tmp_path / "none")], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 2
    assert run.stderr.startswith("saaslewpadsizer: ") and run.stderr.count("\n") == 1


def test_multipliers_only_on_kit_devices():
    kit_devices = ("sky130_fd_pr__",)
    for cell in netlist.CELLS:
        for line in netlist.cell_lines(sizing(), cell):
            if " m=" in line:
                assert line.split()[5].startswith(kit_devices), line


# ==========================================================================
# Decoupling unit and top cell
# ==========================================================================

def test_committed_decapunit_is_current():
    with open(os.path.join(ROOT, "designs", "sky130", "decapunit.spice")) as handle:
        committed = handle.read()
    assert committed == "\n".join(netlist.decapunit_lines(sizing()))


def test_committed_clkout_is_current():
    with open(os.path.join(ROOT, "designs", "sky130", "clkout.spice")) as handle:
        committed = handle.read()
    assert committed == "\n".join(netlist.clkout_lines(sizing()))


# the MOS and MIM unit of the first sizing, for the tests of the MOS part
STACKED = {"mos_w_um": 12.0, "mos_l_um": 2.5, "mos_fingers": 20, "mim_w_um": 30.0, "mim_l_um": 30.0}


def stacked():
    data = sizing()
    data["decapunit"] = dict(STACKED)
    return data


def test_committed_decapunit_is_mim_alone():
    lines = netlist.decapunit_lines(sizing())
    body = lines[lines.index(".subckt decapunit VDD VSS") + 1:lines.index(".ends")]
    assert body == ["Xmim VDD VSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34"]


def test_decapunit_is_mos_under_mim():
    lines = netlist.decapunit_lines(stacked())
    assert ".subckt decapunit VDD VSS" in lines
    body = lines[lines.index(".subckt decapunit VDD VSS") + 1:lines.index(".ends")]
    assert body == [
        "Xmos VSS VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2.5 m=20",
        "Xmim VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30",
    ]


@pytest.mark.parametrize("keys, device", [
    (netlist.MOS_KEYS, "Xmos "),
    (netlist.MIM_KEYS, "Xmim "),
])
def test_decapunit_may_have_one_part(keys, device):
    data = stacked()
    data["decapunit"] = {key: value for key, value in data["decapunit"].items() if key in keys}
    lines = netlist.decapunit_lines(data)
    assert [line[:5] for line in lines if line.startswith("X")] == [device]


def decap_case(key, value):
    data = stacked()
    if value is None:
        del data["decapunit"][key]
    else:
        data["decapunit"][key] = value
    return data


@pytest.mark.parametrize("key, value", [
    ("mos_w_um", 0.42), ("mim_w_um", 2.0), ("mim_l_um", 50.0), ("mos_fingers", 1),
])
def test_decapunit_takes_its_limits(key, value):
    netlist.decapunit_lines(decap_case(key, value))


@pytest.mark.parametrize("key, value", [
    ("mos_w_um", 0.41), ("mim_w_um", 1.99), ("mim_l_um", 50.01), ("mos_fingers", 2.5),
    ("mos_fingers", 0), ("mos_l_um", "2.5"), ("mim_w_um", True), ("mos_l_um", None), ("mim_l_um", None),
])
def test_decapunit_refuses_garbled_part(key, value):
    with pytest.raises(netlist.SizingError, match=key):
        netlist.decapunit_lines(decap_case(key, value))


@pytest.mark.parametrize("unit, reason", [
    (None, "no decapunit"),
    ({}, "neither"),
    ([], "no decapunit"),
    ({"mim_w_um": 30.0, "mim_l_um": 30.0, "mim_um": 3}, "unknown keys mim_um"),
])
def test_decapunit_refuses_missing_or_unknown_parts(unit, reason):
    data = sizing()
    if unit is None:
        del data["decapunit"]
    else:
        data["decapunit"] = unit
    with pytest.raises(netlist.SizingError, match=reason):
        netlist.decapunit_lines(data)


def own_instances(lines):
    return [line for line in lines if line.startswith("X") and line.split()[-1] in netlist.CELLS]


@pytest.mark.parametrize("units", [1, 3, 8, 64])
def test_clkout_repeats_the_tile(units):
    data = sizing()
    data["decap_tiles"] = units
    lines = netlist.clkout_lines(data)
    assert ".subckt clkout IN PAD VDD VSS" in lines
    assert own_instances(lines) == (["Xslewpad IN PAD VDD VSS slewpad"]
                                    + [f"Xdecap{index} VDD VSS decaptile" for index in range(1, units + 1)])


def test_committed_clkout_has_the_sized_count():
    data = sizing()
    with open(os.path.join(ROOT, "designs", "sky130", "clkout.spice")) as handle:
        committed = handle.read().split("\n")
    for lines in (netlist.clkout_lines(data), committed):
        assert sum(line.endswith(" decaptile") for line in lines) == data["decap_tiles"]


@pytest.mark.parametrize("side", netlist.TILE_SIDES_UM["sky130"])
def test_decaptile_is_one_mim_of_its_side(side):
    data = sizing()
    data["decaptile"] = {"side_um": side}
    lines = netlist.cell_lines(data, "decaptile")
    assert ".subckt decaptile VDD VSS" in lines
    devices = [line for line in lines if line.startswith("X")]
    assert devices == [f"Xmim VDD VSS sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]
    # the unit that refdroop counts stays the 34 um square
    assert "w=34 l=34" in "\n".join(netlist.cell_lines(data, "decapunit"))


@pytest.mark.parametrize("side", [9.99, 12.0, 34.01, 50.0, 0, -10.0, "34", True, None])
def test_tile_side_off_the_list_refused(side):
    data = sizing()
    if side is None:
        del data["decaptile"]
    else:
        data["decaptile"] = {"side_um": side}
    with pytest.raises(netlist.SizingError, match="decaptile"):
        netlist.cell_lines(data, "decaptile")
    with pytest.raises(netlist.SizingError, match="decaptile"):
        netlist.clkout_lines(data)


def test_no_multiplier_on_own_subcircuits():
    for cell in netlist.CELLS:
        for line in own_instances(netlist.cell_lines(sizing(), cell)):
            assert "m=" not in line.lower(), line


@pytest.mark.parametrize("units", [0, 65, -1, 2.5, "8", True, None])
def test_clkout_refuses_garbled_count(units):
    data = sizing()
    if units is None:
        del data["decap_tiles"]
    else:
        data["decap_tiles"] = units
    with pytest.raises(netlist.SizingError, match="decap_tiles"):
        netlist.clkout_lines(data)


def test_clkout_refuses_a_garbled_tile():
    data = sizing()
    data["decaptile"] = {}
    with pytest.raises(netlist.SizingError, match="decaptile"):
        netlist.clkout_lines(data)


@pytest.mark.parametrize("cell", ["decapunit", "decaptile", "clkout"])
def test_new_cells_refuse_nokit(cell):
    data = sizing()
    data["kit"] = "nokit"
    with pytest.raises(KitError, match="nokit"):
        netlist.cell_lines(data, cell)


def test_cli_writes_decapunit_and_clkout(tmp_path):
    assert cli.main(["netlist", SIZING, "--cells", "decapunit", "decaptile", "clkout", "--out", str(tmp_path)]) == 0
    for cell in ("decapunit", "decaptile", "clkout"):
        assert (tmp_path / f"{cell}.spice").read_text() == "\n".join(netlist.cell_lines(sizing(), cell))


# ==========================================================================
# Ladder Cf
# ==========================================================================

MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
CF_DRAWN   = [(value, side) for value, side in netlist.cf_drawn("sky130").items() if side]


def with_cf(p, n, segments=None):
    data = sizing()
    data["p_ladder"]["cf_fF"] = p
    data["n_ladder"]["cf_fF"] = n
    if segments:
        data["segments"] = segments
    return data


@pytest.mark.parametrize("zero", [0, 0.0])
def test_zero_cf_keeps_the_committed_slewpad(zero):
    with open(os.path.join(ROOT, "designs", "sky130", "slewpad.spice")) as handle:
        committed = handle.read().split("\n")
    assert netlist.slewpad_lines(with_cf(zero, zero)) == committed


@pytest.mark.parametrize("value, side", CF_DRAWN)
def test_cf_writes_one_mim_on_each_gate(value, side):
    lines = netlist.slewpad_lines(with_cf(value, value, segments=3))
    size = f"w={side:g} l={side:g}"
    expected = ([f"Xcfp{index} pg{index} VDD {MIM_DEVICE} {size}" for index in range(1, 4)]
                + [f"Xcfn{index} ng{index} VSS {MIM_DEVICE} {size}" for index in range(1, 4)])
    assert sorted(line for line in lines if MIM_DEVICE in line) == sorted(expected)

    # every other line stays as without Cf
    bare = netlist.slewpad_lines(with_cf(0, 0, segments=3))
    assert [line for line in lines if MIM_DEVICE not in line] == bare


def test_cf_of_one_ladder_leaves_the_other_bare():
    lines = netlist.slewpad_lines(with_cf(0, 75.6))
    assert [line.split()[:3] for line in lines if MIM_DEVICE in line] == [["Xcfn1", "ng1", "VSS"],
                                                                          ["Xcfn2", "ng2", "VSS"]]


@pytest.mark.parametrize("value", [521.7, 600, 1.0, 75.5])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_cf_off_the_list_is_refused(kind, value):
    data = with_cf(value if kind == "p" else 0, value if kind == "n" else 0)
    with pytest.raises(netlist.SizingError, match=f"{kind}_ladder.cf_fF {value:g} fF cannot be drawn"):
        netlist.slewpad_lines(data)


@pytest.mark.parametrize("value", [-34.4, -1, "75.6", True, None])
def test_garbled_cf_is_refused(value):
    with pytest.raises(netlist.SizingError, match="n_ladder.cf_fF must be zero or a drawn value"):
        netlist.slewpad_lines(with_cf(0, value))
