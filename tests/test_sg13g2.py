# ==========================================================================
# test_sg13g2.py  sg13g2 kit entry, cards and batched decks
# ==========================================================================

import copy
import json
import math
import os
import re

import pytest

from saaslewpadsizer import kits, netlist, paramnet, spec
from saaslewpadsizer.kits import KitError
from saaslewpadsizer.netlist import SizingError
from saaslewpadsizer.ranges import check_ranges

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "sg13g2")
TABLE = kits.KITS["sg13g2"].ranges
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")


def case():
    with open(os.path.join(CASES, "sizing_n3.json")) as handle:
        return json.load(handle)


def changed(key, value):
    data = case()
    *path, last = key.split(".")
    node = data
    for part in path:
        node = node[part]
    node[last] = value
    return data


# ==========================================================================
# Cards
# ==========================================================================

def test_slewpad_cards_are_the_written_case():
    with open(os.path.join(CASES, "slewpad_n3.spice")) as handle:
        expected = [line for line in handle.read().split("\n") if line.startswith("X")]
    found = [line for line in netlist.cell_lines(case(), "slewpad") if line.startswith("X")]
    assert found == expected


def test_card_forms():
    lines = "\n".join(netlist.cell_lines(case(), "slewpad") + netlist.cell_lines(case(), "decapunit"))
    assert "Xmp1 PAD pg1 VDD VDD sg13_hv_pmos w=100u l=0.5u ng=20 m=1" in lines
    assert "Xmn3 PAD ng3 VSS VSS sg13_hv_nmos w=40u l=0.5u ng=8 m=1" in lines
    assert "Xrp1 pdrv pg1 VSS rppd w=0.5u l=14.515u b=2 m=1" in lines
    assert "Xmim VDD VSS cap_cmim w=72u l=72u m=1" in lines


@pytest.mark.parametrize("width, fingers", [(10.0, 1), (10.01, 2), (20.0, 2), (0.3, 1), (200.0, 20)])
def test_one_finger_cards_split_at_ten_um(width, fingers):
    assert netlist.fingers_of(kits.KITS["sg13g2"], width) == fingers


@pytest.mark.parametrize("length, bends", [(20.0, 0), (20.01, 1), (45.0, 2), (120.0, 5), (0.5, 0)])
def test_rppd_bends_keep_the_body(length, bends):
    found, segment, body = netlist.rppd_body(length, 0.5)
    assert found == bends
    assert segment <= netlist.RPPD["fold_um"] + 1e-9
    assert body == pytest.approx(length, abs=netlist.RPPD["grid_um"] * (bends + 1))


def test_straight_resistors_hold_the_bent_body():
    bent = [line for line in netlist.cell_lines(case(), "slewpad") if line.startswith("Xrn1 ")][0]
    straight = [line for line in netlist.cell_lines(case(), "slewpad", straight=True) if line.startswith("Xrn1 ")][0]
    segment = float(re.search(r" l=([0-9.]+)u", bent).group(1))
    bends = int(re.search(r" b=(\d+)", bent).group(1))
    body = float(re.search(r" l=([0-9.]+)u", straight).group(1))
    bend_um = 2 / 1.85 * 0.506 + 0.18
    assert body == pytest.approx((bends + 1) * segment + bends * bend_um, rel=1e-9)
    assert " b=0 " in straight


def test_sky130_cards_are_unchanged():
    with open(os.path.join(ROOT, "designs", "sky130", "sizing.json")) as handle:
        sized = json.load(handle)
    lines = netlist.cell_lines(sized, "slewpad")
    assert not any(" ng=" in line or line.rstrip().endswith("u") for line in lines)


# ==========================================================================
# Ranges
# ==========================================================================

def test_case_is_inside():
    check_ranges(case())


@pytest.mark.parametrize("key, value, words", [
    ("length_um", 0.449, "length_um 0.449 um is outside 0.45 to 10 um"),
    ("length_um", 10.001, "length_um 10.001 um is outside 0.45 to 10 um"),
    ("pfet_segment.finger_um", 0.299, "pfet_segment.finger_um 0.299 um is outside 0.3 to 10 um"),
    ("nfet_segment.finger_um", 10.001, "nfet_segment.finger_um 10.001 um is outside 0.3 to 10 um"),
    ("p_ladder.width_um", 0.499, "p_ladder.width_um 0.499 um is not 0.5 um"),
    ("n_ladder.width_um", 0.35, "n_ladder.width_um 0.35 um is not 0.5 um"),
    ("p_ladder.resistor_um", 0.499, "p_ladder.resistor_um 0.499 um is outside 0.5 to 120 um"),
    ("predriver.pdrv.p_um", 0.299, "predriver.pdrv.p_um 0.299 um is outside 0.3 to 200 um"),
    ("decapunit.mim_w_um", 72.001, "decapunit.mim_w_um 72.001 um is outside 1.14 to 72 um"),
])
def test_just_past_the_least_or_most_is_refused(key, value, words):
    with pytest.raises(SizingError, match=re.escape(words)):
        check_ranges(changed(key, value))


@pytest.mark.parametrize("key, value", [("length_um", 0.45), ("pfet_segment.finger_um", 0.3),
                                        ("nfet_segment.finger_um", 10.0), ("p_ladder.resistor_um", 0.5),
                                        ("decapunit.mim_w_um", 72.0)])
def test_at_the_least_or_most_is_accepted(key, value):
    check_ranges(changed(key, value))


def test_range_table_matches_the_model_file():
    with open(os.path.join(MODELS, "sg13g2_moshv_parm.lib")) as handle:
        text = handle.read()
    found = re.search(r"L = \(([0-9.]+) - ([0-9.]+)\)um\s+nmos.*?L = \(([0-9.]+) - ([0-9.]+)\)um\s+pmos.*?"
                      r"W = \(([0-9.]+) - ([0-9.]+)\)um", text, re.S)
    assert found, "sg13g2_moshv_parm.lib states no valid range"
    n_low, n_high, p_low, p_high, w_low, w_high = (float(value) for value in found.groups())
    assert (TABLE["length_um"].low, TABLE["length_um"].high) == (max(n_low, p_low), min(n_high, p_high))
    assert (TABLE["pfet_segment.finger_um"].low, TABLE["pfet_segment.finger_um"].high) == (w_low, w_high)
    assert kits.KITS["sg13g2"].finger_most_um == w_high


def test_cf_and_tile_sides_are_drawn_and_under_eight_pf():
    drawn = netlist.cf_drawn("sg13g2")
    assert max(drawn) == TABLE["p_ladder.cf_fF"].high
    for side in netlist.TILE_SIDES_UM["sg13g2"]:
        assert netlist.mim_nominal_ff("sg13g2", side, side) < 8000
    assert max(netlist.TILE_SIDES_UM["sg13g2"]) == TABLE["decaptile.side_um"].high


def test_cf_that_is_not_drawn_is_refused():
    with pytest.raises(SizingError, match="cannot be drawn"):
        check_ranges(changed("p_ladder.cf_fF", 50.0))


def test_nokit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kits.kit("nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        netlist.cell_lines(changed("kit", "nokit"), "slewpad")


# ==========================================================================
# Batched decks
# ==========================================================================

def test_ng_and_width_follow_one_parameter():
    lines, values = paramnet.parameterise(
        ["Xmp1 PAD pg1 VDD VDD sg13_hv_pmos w=100u l=0.5u ng=20 m=1",
         "Xpdrvp pdrv pen VDD VDD sg13_hv_pmos w=20u l=0.5u ng=2 m=1"],
        paramnet.RULES["slewpad"], 10.0)
    assert lines[0].endswith("w={opt_pfingers*5*1e-6} l=0.5u ng={opt_pfingers} m=1")
    assert "w={opt_pdrvp_w*1e-6}" in lines[1] and "ng={max(1, ceil(opt_pdrvp_w/10 - 1e-6))}" in lines[1]
    assert values == {"opt_pfingers": 20.0, "opt_pdrvp_w": 20.0}


def test_a_card_without_its_width_is_refused():
    with pytest.raises(paramnet.ParamError, match="Xmp1"):
        paramnet.parameterise(["Xmp1 PAD pg1 VDD VDD sg13_hv_pmos l=0.5u ng=20 m=1"], paramnet.RULES["slewpad"], 10.0)


def test_a_garbled_width_is_refused():
    with pytest.raises(paramnet.ParamError, match="is not a number"):
        paramnet.parameterise(["Xmp1 PAD pg1 VDD VDD sg13_hv_pmos w=1x0u l=0.5u ng=20 m=1"],
                              paramnet.RULES["slewpad"], 10.0)


@pytest.mark.slow
def test_batch_equals_plain_runs(tmp_path):
    limits = spec.load(os.path.join(ROOT, "signoff", "clkout_sg13g2.limits.toml"))
    first = case()
    second = copy.deepcopy(first)
    second["pfet_segment"]["fingers"] = 24
    second["p_ladder"]["resistor_um"] = 70.0
    second["predriver"]["pdrv"] = {"p_um": 33.0, "n_um": 16.5}
    sizings = [first, second]
    runner = paramnet.Runner(tmp_path, 3, 3, "sg13g2")
    jobs = paramnet.bench_jobs(limits, "tt", "edge", sizings, 4)
    assert len(jobs) == 1
    jobs += [paramnet.Job([index], paramnet.plain_deck(limits, "tt", "edge", sizing), paramnet.BENCHES["edge"][1])
             for index, sizing in enumerate(sizings)]
    (_, batched), (_, plain_first), (_, plain_second) = runner.run(jobs)
    for figure in paramnet.BENCHES["edge"][1]:
        assert math.isfinite(batched[0][figure])
        assert batched[0][figure] == pytest.approx(plain_first[figure], rel=1e-6)
        assert batched[1][figure] == pytest.approx(plain_second[figure], rel=1e-6)
    assert batched[0] != batched[1]


def test_decapunit_is_the_densest_square():
    from saaslewpadsizer.layout import footprint

    def density(side):
        card = f"Xmim VDD VSS {netlist.mim_card(kits.KITS['sg13g2'], side, side)}"
        return netlist.mim_nominal_ff("sg13g2", side, side) / footprint.card_area_um2(card)

    unit = case()["decapunit"]["mim_w_um"]
    assert unit == TABLE["decapunit.mim_w_um"].high
    for side in netlist.TILE_SIDES_UM["sg13g2"]:
        if side != unit:
            assert density(unit) > density(side)


@pytest.mark.slow
def test_searched_cf_batch_equals_plain_runs(tmp_path):
    limits = spec.load(os.path.join(ROOT, "signoff", "clkout_sg13g2.limits.toml"))
    plain = []
    searched = []
    for value in (0.0, 55.0):
        sizing = case()
        sizing["p_ladder"]["cf_fF"] = value
        plain.append(copy.deepcopy(sizing))
        sizing["p_ladder"]["cf_searched"] = True
        searched.append(sizing)
    jobs = paramnet.bench_jobs(limits, "tt", "edge", searched, 4)
    assert len(jobs) == 1
    assert "cap_cmim w={max(opt_pcf, 1.14)*1e-6}" in jobs[0].text
    jobs += [paramnet.Job([index], paramnet.plain_deck(limits, "tt", "edge", sizing), paramnet.BENCHES["edge"][1])
             for index, sizing in enumerate(plain)]
    (_, batched), (_, without), (_, with_cf) = paramnet.Runner(tmp_path, 3, 3, "sg13g2").run(jobs)
    for figure in paramnet.BENCHES["edge"][1]:
        assert batched[0][figure] == pytest.approx(without[figure], rel=1e-6)
        assert batched[1][figure] == pytest.approx(with_cf[figure], rel=1e-6)
    assert batched[1]["tplh_ns"] > batched[0]["tplh_ns"]
