# ==========================================================================
# test_footprint.py  sg13g2 areas from the kit's PCell boxes
# ==========================================================================

import json
import os

import pytest

from saaslewpadsizer import netlist
from saaslewpadsizer.layout import footprint
from saaslewpadsizer.layout.footprint import FootprintError, card_area_um2, lines_area_um2

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "sg13g2", "sizing_n3.json")

NMOS = "XM1 D G S B sg13_hv_nmos w={w}u l=0.5u ng={ng} m=1"
PMOS = "XM2 D G S B sg13_hv_pmos w={w}u l=0.5u ng={ng} m=1"
RPPD = "XR1 A B VSS rppd w={w}u l=12u b={b} m=1"
CMIM = "XC1 TOP BOTTOM cap_cmim w={w}u l={w}u m=1"


def sizing(**changes):
    with open(CASE) as handle:
        data = json.load(handle)
    for key, value in changes.items():
        *path, last = key.split("__")
        node = data
        for part in path:
            node = node[part]
        node[last] = value
    return data


def box(card):
    return footprint.evaluate(card)[2]


# ==========================================================================
# PCell boxes against hand figures
# ==========================================================================

def test_cmim_box_is_its_side_and_metal5_enclosure():
    # Metal5 plate 0.6 um past the MIM on every side, then half of Mn.f 0.60
    assert box(CMIM.format(w=20)).box == pytest.approx((-0.6, -0.6, 20.6, 20.6))
    assert card_area_um2(CMIM.format(w=20)) == pytest.approx(21.8 * 21.8)


def test_nmos_box_and_ring():
    # Activ 9.1 x 5.0 um, ring 0.28 + 0.44 + 0.27 across and 0.50 + 0.44 + 0.27 past the gates
    found = box(NMOS.format(w=50, ng=10))
    assert found.box == pytest.approx((-0.27, -0.52, 9.37, 5.52))
    assert found.body == pytest.approx((0.0, 0.0, 9.1, 5.0))
    assert card_area_um2(NMOS.format(w=50, ng=10)) == pytest.approx(11.08 * 7.42)


def test_pmos_ring_reaches_past_its_nwell():
    # Activ 1.18 x 5.0 um, ring 0.21 + 0.44 + 0.62 across and 0.43 + 0.44 + 0.62 past the gates
    assert box(PMOS.format(w=5, ng=1)).box == pytest.approx((-0.62, -0.62, 1.8, 5.62))
    assert card_area_um2(PMOS.format(w=5, ng=1)) == pytest.approx(3.72 * 7.98)


def test_rppd_box_grows_by_half_extblock_space():
    assert box(RPPD.format(w=0.5, b=0)).box == pytest.approx((-0.2, -0.61, 0.7, 12.61))
    assert card_area_um2(RPPD.format(w=0.5, b=0)) == pytest.approx(1.21 * 13.53)


@pytest.mark.parametrize("side, margin", [(8.8, 0.12), (8.81, 0.30)])
def test_plate_margin_steps_past_ten_um(side, margin):
    plate = side + 1.2 + 2 * margin
    assert card_area_um2(CMIM.format(w=side)) == pytest.approx(plate * plate)


# ==========================================================================
# Growth with width
# ==========================================================================

@pytest.mark.parametrize("first, second", [(10, 20), (20, 10)])
def test_card_area_grows_with_width(first, second):
    areas = {width: card_area_um2(NMOS.format(w=width, ng=2)) for width in (first, second)}
    assert (areas[first] < areas[second]) == (first < second)


@pytest.mark.parametrize("first, second", [(20, 24), (24, 20)])
def test_slewpad_area_grows_with_fingers(first, second):
    areas = {count: footprint.area_um2(sizing(pfet_segment__fingers=count), "slewpad")
             for count in (first, second)}
    assert (areas[first] < areas[second]) == (first < second)


# ==========================================================================
# Cells
# ==========================================================================

def test_clkout_is_slewpad_and_its_tiles():
    three = sizing(decap_tiles=3)
    slewpad = footprint.area_um2(three, "slewpad")
    tile = footprint.area_um2(three, "decaptile")
    assert footprint.area_um2(three, "clkout") == pytest.approx(slewpad + 3 * tile)


def test_decapunit_is_one_cmim():
    side = sizing()["decapunit"]["mim_w_um"]
    assert footprint.area_um2(sizing(), "decapunit") == pytest.approx(card_area_um2(CMIM.format(w=side)))


def test_cell_is_the_sum_of_its_cards():
    lines = netlist.cell_lines(sizing(), "refpad")
    cards = [line for line in lines if line.startswith("X")]
    assert footprint.area_um2(sizing(), "refpad") == pytest.approx(sum(map(card_area_um2, cards)))


# ==========================================================================
# Refusals
# ==========================================================================

def test_unknown_device_fails():
    with pytest.raises(FootprintError, match="unknown device"):
        card_area_um2("XM1 D G S B sg13_lv_nmos w=5u l=0.13u ng=1 m=1")


@pytest.mark.parametrize("name", ["nokit", None])
def test_other_kit_fails(name):
    with pytest.raises(FootprintError, match="kit sg13g2"):
        footprint.area_um2(sizing(kit=name), "slewpad")


def test_unknown_cell_fails():
    with pytest.raises(FootprintError, match="unknown cell"):
        footprint.area_um2(sizing(), "nocell")


@pytest.mark.parametrize("card, reason", [
    ("XM1 D G S B sg13_hv_nmos l=0.5u ng=1 m=1", "lacks w="),
    ("XM1 D G S B sg13_hv_nmos w=5 l=0.5u ng=1 m=1", "u suffix"),
    ("XM1 D G S B sg13_hv_nmos w=5u l=0.5u ng=1.5 m=1", "whole number"),
    ("XM1 D G S B sg13_hv_nmos w=5u l=0.5u ng=0 m=1", "at least 1"),
    ("XM1 D G S B sg13_hv_nmos w=5u l=0.5u ng=1 m=1 as=2p", "unknown as="),
    ("XM1 D G S B sg13_hv_nmos w=5u w=6u l=0.5u ng=1 m=1", "twice"),
    ("M1 D G S B sg13_hv_nmos w=5u l=0.5u", "not an instance"),
])
def test_garbled_card_fails(card, reason):
    with pytest.raises(FootprintError, match=reason):
        card_area_um2(card)


# the PCells clamp a finger below 0.30 um and an rppd below 0.5 um instead of refusing it
@pytest.mark.parametrize("card, fails", [
    (NMOS.format(w=0.3, ng=1), False),
    (NMOS.format(w=0.29, ng=1), True),
    (RPPD.format(w=0.5, b=0), False),
    (RPPD.format(w=0.49, b=0), True),
])
def test_clamped_pcell_fails(card, fails):
    if fails:
        with pytest.raises(FootprintError, match="PCell drew"):
            card_area_um2(card)
    else:
        assert card_area_um2(card) > 0


def test_broken_pcell_fails():
    with pytest.raises(FootprintError, match="drew nothing"):
        card_area_um2(CMIM.format(w=1))


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FootprintError, match="no SG13G2 PCell library"):
        card_area_um2(CMIM.format(w=20))


def test_cell_without_cards_fails():
    with pytest.raises(FootprintError, match="no device"):
        lines_area_um2(["* empty", ".subckt decaptile VDD VSS", ".ends"])


def test_subcircuit_outside_a_sizing_fails():
    with pytest.raises(FootprintError, match="outside a sizing"):
        lines_area_um2(["Xslewpad IN PAD VDD VSS slewpad"])


def test_library_output_stays_off_stdout(capfd):
    with footprint._quiet() as printed:
        os.write(1, b"Warning: Python package 'psutil' not found!\n")
        assert "psutil" in printed()
    assert capfd.readouterr().out == ""
