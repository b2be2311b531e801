# ==========================================================================
# test_ranges.py  sizing geometry against the kit's ranges
# ==========================================================================

import copy
import glob
import json
import os
import re

import pytest
from test_cli import command, one_line

from saaslewpadsizer import kits, netlist, optimise
from saaslewpadsizer.kits import KitError, widest_fingers
from saaslewpadsizer.layout import sky130
from saaslewpadsizer.netlist import SizingError
from saaslewpadsizer.ranges import check_ranges

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZING = os.path.join(ROOT, "designs", "sky130", "sizing.json")
HAND   = os.path.join(ROOT, "doc", "sizing-sky130-hand.json")
CASES  = os.path.join(ROOT, "tests", "cases")
TABLE  = kits.KITS["sky130"].ranges

MOS_UNIT = {"mos_w_um": 12.0, "mos_l_um": 2.5, "mos_fingers": 20, "mim_w_um": 30.0, "mim_l_um": 30.0}

# records of a sizing that hold no geometry
RECORDS = ("kit", "cell", "source", "refdroop_bank", "search", "faults")


def committed():
    with open(SIZING) as handle:
        return json.load(handle)


def changed(key, value, sizing=None):
    """A copy of the sizing with one dotted key set, or removed where value is None."""
    data = copy.deepcopy(sizing or committed())
    if key.startswith("decapunit.mos_"):
        data["decapunit"] = dict(MOS_UNIT)
    *path, last = key.split(".")
    node = data
    for part in path:
        node = node[part]
    if value is None:
        del node[last]
    else:
        node[last] = value
    return data


def refused(sizing, *words):
    with pytest.raises(SizingError) as caught:
        check_ranges(sizing)
    line = str(caught.value)
    assert "\n" not in line
    for word in words:
        assert word in line, line
    return line


# ==========================================================================
# Each key at and just past its bounds
# ==========================================================================

RANGED = [key for key, entry in TABLE.items() if not entry.drawn and not entry.product]


def step(entry):
    return 1 if entry.whole else 0.001


@pytest.mark.parametrize("key", RANGED)
def test_key_at_its_bounds_is_accepted(key):
    entry = TABLE[key]
    check_ranges(changed(key, entry.low))
    check_ranges(changed(key, entry.high))


@pytest.mark.parametrize("key", [key for key in RANGED if TABLE[key].low < TABLE[key].high])
def test_key_just_inside_its_bounds_is_accepted(key):
    entry = TABLE[key]
    check_ranges(changed(key, entry.low + step(entry)))
    check_ranges(changed(key, entry.high - step(entry)))


@pytest.mark.parametrize("key", RANGED)
def test_key_just_past_its_bounds_is_refused(key):
    entry = TABLE[key]
    for value in (entry.low - step(entry), entry.high + step(entry)):
        refused(changed(key, value), f"sizing {key} {value:g}", f"{entry.high:g}", entry.basis)


@pytest.mark.parametrize("key, inside, outside", [
    ("length_um",              0.5,    0.499),
    ("length_um",              20.0,   20.001),
    ("segments",               2,      1),
    ("segments",               8,      9),
    ("pfet_segment.finger_um", 0.42,   0.419),
    ("pfet_segment.finger_um", 20.0,   20.001),
    ("nfet_segment.finger_um", 0.42,   0.419),
    ("nfet_segment.finger_um", 20.0,   20.001),
    ("pfet_segment.fingers",   1,      0),
    ("pfet_segment.fingers",   160,    161),
    ("nfet_segment.fingers",   160,    161),
    ("p_ladder.resistor_um",   0.55,   0.549),
    ("p_ladder.resistor_um",   12.0,   12.001),
    ("n_ladder.resistor_um",   0.55,   0.549),
    ("n_ladder.resistor_um",   12.0,   12.001),
    ("p_ladder.width_um",      0.35,   0.351),
    ("n_ladder.width_um",      0.35,   0.349),
    ("pull_up_um",             200.0,  200.001),
    ("pull_down_um",           0.42,   0.419),
    ("predriver.in1.p_um",     0.42,   0.419),
    ("predriver.pdrv.p_um",    200.0,  200.001),
    ("predriver.ndrv.n_um",    200.0,  200.001),
    ("decapunit.mim_w_um",     2.0,    1.999),
    ("decapunit.mim_l_um",     50.0,   50.001),
    ("decapunit.mos_w_um",     20.0,   20.001),
    ("decapunit.mos_l_um",     20.0,   20.001),
    ("decapunit.mos_fingers",  160,    161),
    ("decap_tiles",            64,     65),
    ("decap_tiles",            1,      0),
])
def test_written_out_bounds(key, inside, outside):
    check_ranges(changed(key, inside))
    refused(changed(key, outside), f"sizing {key} {outside:g}")


def test_every_predriver_stage_is_ranged():
    stages = ("in1", "in2", "nand", "nor", "pen", "pdrv", "yb", "ndrv")
    for stage in stages:
        for side in ("p_um", "n_um"):
            assert (TABLE[f"predriver.{stage}.{side}"].low, TABLE[f"predriver.{stage}.{side}"].high) == (0.42, 200.0)


def test_a_wide_stage_of_the_layout_cases_is_inside():
    check_ranges(changed("predriver.pdrv.p_um", 50.0))
    check_ranges(changed("pull_up_um", 28.0))


# ==========================================================================
# The user's case and other wide sizings
# ==========================================================================

def test_megametre_finger_names_key_value_and_range():
    line = refused(changed("pfet_segment.finger_um", 1e6))
    assert line == ("sizing pfet_segment.finger_um 1e+06 um is outside 0.42 to 20 um "
                    "(sky130 model bins, sky130_fd_pr__pfet_g5v0d10v5.pm3.spice)")


def test_two_hundred_segments_are_refused():
    refused(changed("segments", 200), "sizing segments 200 is outside 2 to 8")


@pytest.mark.parametrize("verb", ["netlist", "layout"])
@pytest.mark.parametrize("key, value, words", [
    ("pfet_segment.finger_um", 1e6, "sizing pfet_segment.finger_um 1e+06 um is outside 0.42 to 20 um"),
    ("segments", 200, "sizing segments 200 is outside 2 to 8"),
])
def test_command_refuses_before_writing(tmp_path, verb, key, value, words):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(changed(key, value)))
    out = tmp_path / "out"
    out.mkdir()
    if verb == "netlist":
        done = command("netlist", str(path), "--cells", *netlist.CELLS, "--out", str(out))
    else:
        done = command("layout", str(path), "--cell", "slewpad", "--out", str(out / "slewpad.gds"))
    assert done.returncode == 2
    assert one_line(done.stderr) == f"saaslewpadsizer: {words} ({TABLE[key].basis})"
    assert done.stdout == ""
    assert list(out.iterdir()) == []
    assert sorted(os.listdir(tmp_path)) == ["out", "sizing.json"]


# ==========================================================================
# Totals and the optimiser's widest fingers
# ==========================================================================

@pytest.mark.parametrize("kind", ["pfet", "nfet"])
def test_total_at_and_past_its_bound(kind):
    at = changed(f"{kind}_segment.fingers", 60, changed("segments", 8))
    check_ranges(at)
    past = changed(f"{kind}_segment.fingers", 61, at)
    refused(past, f"sizing {kind}_total_um 2440 um", "is outside 0.84 to 2400 um")

    # a width whose product rounds
    at = changed(f"{kind}_segment.finger_um", 7.5, changed(f"{kind}_segment.fingers", 40, at))
    check_ranges(at)
    refused(changed(f"{kind}_segment.fingers", 41, at), f"{kind}_total_um 2460 um")


@pytest.mark.parametrize("side, kind", [("p", "pfet"), ("n", "nfet")])
@pytest.mark.parametrize("finger_um, segments, most", [
    (5.0, 8, 60), (5.0, 2, 160), (7.5, 3, 106), (20.0, 8, 15), (0.42, 8, 160), (6.1, 7, 56),
])
def test_widest_fingers_at_and_past_the_total(side, kind, finger_um, segments, most):
    assert widest_fingers("sky130", side, finger_um, segments) == most
    sizing = changed("segments", segments, changed(f"{kind}_segment.finger_um", finger_um))
    check_ranges(changed(f"{kind}_segment.fingers", most, sizing))
    refused(changed(f"{kind}_segment.fingers", most + 1, sizing), f"sizing {kind}_")


def test_widest_fingers_agree_with_the_check_everywhere():
    for side, kind in (("p", "pfet"), ("n", "nfet")):
        for segments in range(2, 9):
            for finger_um in (0.42, 1.0, 2.5, 3.7, 5.0, 7.5, 9.99, 12.0, 15.0, 19.5, 20.0):
                most = widest_fingers("sky130", side, finger_um, segments)
                sizing = changed("segments", segments, changed(f"{kind}_segment.finger_um", finger_um))
                check_ranges(changed(f"{kind}_segment.fingers", most, sizing))
                with pytest.raises(SizingError):
                    check_ranges(changed(f"{kind}_segment.fingers", most + 1, sizing))


@pytest.mark.parametrize("arguments, words", [
    (("nokit", "p", 5.0, 2), "unknown kit 'nokit'"),
    (("sky130", "x", 5.0, 2), "side must be p or n"),
    (("sky130", "p", 25.0, 2), "pfet_segment.finger_um 25"),
    (("sky130", "n", 5.0, 9), "segments 9"),
])
def test_widest_fingers_refuses(arguments, words):
    with pytest.raises(KitError, match=re.escape(words)):
        widest_fingers(*arguments)


# ==========================================================================
# Garbled and missing values, wrong kit
# ==========================================================================

@pytest.mark.parametrize("key", ["pfet_segment.finger_um", "segments", "p_ladder.resistor_um",
                                 "predriver.nand.n_um", "decap_tiles", "p_ladder.cf_fF", "decaptile.side_um"])
@pytest.mark.parametrize("value", ["5", True, False, float("nan"), float("inf"), float("-inf"), [5.0], {}])
def test_garbled_value_is_refused(key, value):
    refused(changed(key, value), f"sizing {key} must be a", f"not {value!r}")


@pytest.mark.parametrize("key", ["length_um", "segments", "nfet_segment.fingers", "n_ladder.width_um",
                                 "predriver.yb.p_um", "pull_down_um", "decap_tiles", "decaptile.side_um",
                                 "p_ladder.cf_fF"])
def test_missing_key_is_refused(key):
    refused(changed(key, None), f"sizing has no {key}")


def test_missing_section_is_refused():
    data = committed()
    del data["predriver"]
    refused(data, "sizing has no predriver.")


def test_nan_in_the_file_is_refused_by_the_command(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(changed("length_um", float("nan"))))
    assert "NaN" in path.read_text()
    done = command("netlist", str(path), "--out", str(tmp_path))
    assert done.returncode == 2
    assert "sizing length_um must be a positive number from 0.5 to 20 um, not nan" in one_line(done.stderr)
    assert sorted(os.listdir(tmp_path)) == ["sizing.json"]


def test_nokit_is_refused(tmp_path):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        check_ranges(changed("kit", "nokit"))
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(changed("kit", "nokit")))
    done = command("layout", str(path), "--out", str(tmp_path / "slewpad.gds"))
    assert done.returncode == 2
    assert "unknown kit 'nokit'" in one_line(done.stderr)
    assert not (tmp_path / "slewpad.gds").exists()


@pytest.mark.parametrize("sizing, words", [
    ([], "a sizing must be a JSON object"),
    ({"segments": 2}, "sizing kit must be a kit name, not None"),
])
def test_not_a_sizing_is_refused(sizing, words):
    refused(sizing, words)


def test_drawn_values_use_the_netlister_lookups():
    check_ranges(changed("p_ladder.cf_fF", 34.4))
    refused(changed("p_ladder.cf_fF", 3.0), "p_ladder.cf_fF 3 fF cannot be drawn")
    refused(changed("decaptile.side_um", 12.0), "decaptile.side_um must be one of 10, 14, 20, 26, 34 um")


def test_unit_with_an_unknown_key_is_refused():
    refused(changed("decapunit.mim_um", 3.0), "unknown keys mim_um")


def test_unranged_section_is_refused():
    data = committed()
    data["xosc"] = {"amplifier_w_um": 10.0}
    refused(data, "sizing section xosc", "lists no ranges")


def test_records_are_not_held_to_ranges():
    data = committed()
    data["refdroop_bank"]["units"] = 512000
    data["search"]["runs"] = -1
    check_ranges(data)


# ==========================================================================
# Committed sizings and cases
# ==========================================================================

COMMITTED = [SIZING, HAND, *sorted(glob.glob(os.path.join(CASES, "faultpredict", "sizing_*.json")))]


@pytest.mark.parametrize("path", COMMITTED)
def test_committed_sizing_is_accepted(path):
    check_ranges(netlist.load_sizing(path))


def test_committed_sizing_through_the_command(tmp_path):
    done = command("netlist", SIZING, "--cells", *netlist.CELLS, "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert sorted(os.listdir(tmp_path)) == sorted(f"{cell}.spice" for cell in netlist.CELLS)


LAYOUT_CASES = sorted(glob.glob(os.path.join(CASES, "layout_*.json")))


@pytest.mark.parametrize("path", LAYOUT_CASES, ids=os.path.basename)
def test_layout_case_has_no_decap_records(path):
    refused(netlist.load_sizing(path), "sizing has no decaptile.side_um")


@pytest.mark.parametrize("path", LAYOUT_CASES, ids=os.path.basename)
def test_layout_case_driver_is_inside(path):
    data = netlist.load_sizing(path)
    base = committed()
    for key in ("decapunit", "decaptile", "decap_tiles"):
        assert key not in data
        data[key] = base[key]
    check_ranges(data)


def test_table_covers_every_geometry_number():
    def leaves(node, prefix):
        if isinstance(node, dict):
            for key, value in node.items():
                yield from leaves(value, f"{prefix}{key}.")
        elif isinstance(node, (int, float)) and not isinstance(node, bool):
            yield prefix[:-1]

    data = committed()
    data["decapunit"].update(MOS_UNIT)
    found = {key for name, value in data.items() if name not in RECORDS for key in leaves({name: value}, "")}
    assert found == {key for key, entry in TABLE.items() if not entry.product}


# ==========================================================================
# The table against the generators and the model files
# ==========================================================================

def test_table_matches_the_generators(limits):
    assert TABLE["p_ladder.resistor_um"].low == sky130.RES_LEAST / 1000
    config = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff", "clkout_sky130.toml")
    search = optimise.Search(optimise.with_config_corners(limits, config), committed(), None, 400,
                             log=lambda text: None)
    assert (search.grid[0], search.grid[-1]) == (TABLE["p_ladder.resistor_um"].low, TABLE["p_ladder.resistor_um"].high)
    assert TABLE["n_ladder.width_um"].low == TABLE["n_ladder.width_um"].high == sky130.RES_WIDTH / 1000
    assert TABLE["pfet_segment.finger_um"].low == sky130.LEAST_WIDTH / 1000 == kits.KITS["sky130"].least_width_um
    assert TABLE["length_um"].low == sky130.GATE_LENGTH / 1000
    assert (TABLE["segments"].low, TABLE["segments"].high) == (min(optimise.SEGMENTS), max(optimise.SEGMENTS))
    assert (TABLE["decap_tiles"].low, TABLE["decap_tiles"].high) == (netlist.UNITS_LEAST, netlist.UNITS_MOST)
    rule = netlist.MIM["sky130"]
    assert (TABLE["decapunit.mim_w_um"].low, TABLE["decapunit.mim_w_um"].high) == (rule["least_um"], rule["most_um"])
    sides = netlist.TILE_SIDES_UM["sky130"]
    assert (TABLE["decaptile.side_um"].low, TABLE["decaptile.side_um"].high) == (min(sides), max(sides))
    drawn = netlist.cf_drawn("sky130")
    assert (TABLE["p_ladder.cf_fF"].low, TABLE["p_ladder.cf_fF"].high) == (min(drawn), max(drawn))


def bins(path, model):
    """lmin, lmax, wmin and wmax of each bin of a model in a SPICE file, um."""
    with open(path) as handle:
        text = handle.read()
    found = []
    for block in re.split(r"(?m)^\s*\.model\s+", text)[1:]:
        if block.split()[0].split(".")[0] != model:
            continue
        values = {}
        for name in ("lmin", "lmax", "wmin", "wmax"):
            match = re.search(rf"(?i)\b{name}\s*=\s*([0-9.eE+-]+)", block)
            assert match, f"{path}: a bin of {model} has no {name}"
            values[name] = float(match[1]) * 1e6
        found.append(values)
    assert found, f"{path}: no bins of {model}"
    return found


@pytest.mark.parametrize("side", ["p", "n"])
def test_width_and_length_are_the_model_files_bins(side):
    found = kits.KITS["sky130"]
    name = found.model_files[side]
    path = os.path.join(os.environ["PDK_ROOT"], found.pdk_folder, found.model_folder, name)
    device = found.pfet if side == "p" else found.nfet
    every = bins(path, f"{device}__model")

    # each bin is a characterised point with 5 nm either side
    widths = [(entry["wmin"] + entry["wmax"]) / 2 for entry in every]
    lengths = [(entry["lmin"] + entry["lmax"]) / 2 for entry in every]
    finger = TABLE[f"{'pfet' if side == 'p' else 'nfet'}_segment.finger_um"]
    assert (round(min(widths), 3), round(max(widths), 3)) == (finger.low, finger.high)
    assert (round(min(lengths), 3), round(max(lengths), 3)) == (TABLE["length_um"].low, TABLE["length_um"].high)
    assert name in finger.basis and name in TABLE["length_um"].basis


@pytest.mark.parametrize("model", ["phv_model", "nhv_model"])
def test_simulated_models_cover_the_ranges(model):
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous", "models_fet.spice")
    every = bins(path, model)
    width = TABLE["pfet_segment.finger_um"]
    length = TABLE["length_um"]
    assert min(entry["wmin"] for entry in every) <= width.low + 1e-6
    assert max(entry["wmax"] for entry in every) >= width.high - 1e-6
    assert min(entry["lmin"] for entry in every) <= length.low + 1e-6
    assert max(entry["lmax"] for entry in every) >= length.high - 1e-6
