# ==========================================================================
# test_benches_dc_pdn.py  dc and pdn benches against stand-in cells
# ==========================================================================

import math
import os

import pytest

from saaslewpadsizer import netlist, ngspice, spec
from saaslewpadsizer.ngspice import RunError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
DESIGNS = os.path.join(ROOT, "designs", "sky130")
LIMITS = os.path.join(ROOT, "signoff", "clkout_sky130.limits.toml")

DC_FIGURES = ["voh_drop_v", "vol_v"]
PDN_FIGURES = ["resonance_mhz"]

# one point of the pdn sweep to the next
STEP = 10 ** (1 / 200) - 1


def tt():
    return spec.load(LIMITS).corner("tt")


def run(bench, cells, folder, figures):
    with open(os.path.join(BENCHES, f"{bench}.sp")) as handle:
        lines = handle.read().split("\n")
    corner = tt()
    body = [line.replace("package.spice", os.path.join(BENCHES, "package.spice"))
            if line.startswith(".include") else line for line in lines[1:]]
    deck = "\n".join([lines[0], ngspice.header(spec.load(LIMITS), corner),
                      ngspice.parameters(corner), cells, *body])
    return ngspice.run(deck, folder, figures, kit="sky130")


def real_cells():
    return "\n".join(f".include {os.path.join(DESIGNS, cell)}.spice"
                     for cell in ("slewpad", "decaptile", "clkout"))


# ==========================================================================
# dc
# ==========================================================================

def switched(up, down):
    # PAD to VDD through up when IN is high, to VSS through down when IN is low
    return f"""
.model pull_up sw vt=1 ron={up} roff=1e12
.model pull_down sw vt=-1 ron={down} roff=1e12
.subckt clkout IN PAD VDD VSS
sup PAD VDD IN VSS pull_up
sdown PAD VSS VSS IN pull_down
.ends
"""


@pytest.mark.parametrize("up, down", [(25, 40), (40, 25)])
def test_dc_against_switched_resistors(tmp_path, up, down):
    params = tt().params
    found = run("dc", switched(up, down), tmp_path, DC_FIGURES)

    # The inductors are shorts and the capacitors open, so iload passes one
    # supply pin, the pull resistor and the signal pin.
    voh_drop = params["iload"] * (params["rvdd"] + up + params["rsig"])
    vol = params["iload"] * (params["rsig"] + down + params["rvss"])
    assert found["voh_drop_v"] == pytest.approx(voh_drop, rel=1e-4)
    assert found["vol_v"] == pytest.approx(vol, rel=1e-4)


def test_dc_of_the_real_block(tmp_path):
    found = run("dc", real_cells(), tmp_path, DC_FIGURES)
    for figure in DC_FIGURES:
        assert 0 < found[figure] < tt().vdd / 2


@pytest.mark.parametrize("cells, reason", [
    ("", "unknown subckt"),
    ("\n.subckt clkout IN PAD VDD\nr1 PAD VDD 25\n.ends\n", "netlist"),
    ("\n.subckt clkout IN PAD VDD VSS\nr1 PAD VDD {rpull}\n.ends\n", "rpull"),
], ids=["no_clkout", "three_ports", "unknown_value"])
def test_dc_fails_without_a_sound_clkout(tmp_path, cells, reason):
    with pytest.raises(RunError, match=reason):
        run("dc", cells, tmp_path, DC_FIGURES)


# ==========================================================================
# pdn
# ==========================================================================

def capacitor(farads):
    return f"\n.subckt clkout IN PAD VDD VSS\nc1 VDD VSS {farads}\n.ends\n"


def tanks(low_ohms, high_ohms):
    # Two parallel tanks in series across the rails, at 100 MHz and 1 GHz, each of
    # 0.1 ohm characteristic impedance, so each peak is about its own resistor. 10 uF
    # keeps DC off the inductors.
    return f"""
.subckt clkout IN PAD VDD VSS
cblock VDD low 10u
llow low high {0.1 / (2 * math.pi * 1e8)}
clow low high {1 / (2 * math.pi * 1e8 * 0.1)}
rlow low high {low_ohms}
lhigh high VSS {0.1 / (2 * math.pi * 1e9)}
chigh high VSS {1 / (2 * math.pi * 1e9 * 0.1)}
rhigh high VSS {high_ohms}
.ends
"""


def test_pdn_against_lc(tmp_path):
    params = tt().params
    standin = 150e-12
    found = run("pdn", capacitor(standin), tmp_path, PDN_FIGURES)

    inductance = params["lvdd"] + params["lvss"]
    hand = 1 / (2 * math.pi * math.sqrt(inductance * (standin + params["cdie"]))) / 1e6
    assert found["resonance_mhz"] == pytest.approx(hand, rel=STEP)


@pytest.mark.parametrize("low_ohms, high_ohms, peak_mhz", [(2, 1, 100), (1, 2, 1000)])
def test_pdn_takes_the_largest_peak(tmp_path, low_ohms, high_ohms, peak_mhz):
    found = run("pdn", tanks(low_ohms, high_ohms), tmp_path, PDN_FIGURES)

    # The package's reactance across each tank moves it by under 1 %.
    assert found["resonance_mhz"] == pytest.approx(peak_mhz, rel=STEP + 0.01)


def capacitance(tmp_path, name, lines):
    """Capacitance at 1 MHz from the given lines' node top to ground at tt."""
    deck = "\n".join([f"* {name} at tt", ngspice.header(spec.load(LIMITS), tt()), ngspice.parameters(tt()),
                      *lines, "vunit top 0 dc {vdd} ac 1", ".control", "set num_threads=1", "ac dec 1 1e6 1e7",
                      "let unit_f = abs(imag(i(vunit)))/(2*pi*real(frequency))", "let found_f0 = unit_f[0]",
                      "print found_f0", ".endc", ".end"])
    return ngspice.run(deck, tmp_path / name, ["found_f0"], kit="sky130")["found_f0"]


def test_pdn_of_the_real_block(tmp_path):
    params = tt().params
    tile = capacitance(tmp_path, "decaptile", [f".include {os.path.join(DESIGNS, 'decaptile.spice')}",
                                               "xunit top 0 decaptile"])
    tiles = netlist.decap_tiles(netlist.load_sizing(os.path.join(DESIGNS, "sizing.json")))

    # slewpad's own rails with IN and PAD high and csig at the pad, which outweigh the
    # committed 10 um tile (0.2 pF)
    driver = capacitance(tmp_path, "slewpad", [f".include {os.path.join(DESIGNS, 'slewpad.spice')}",
                                               "xdriver top pad top 0 slewpad", "cpad pad 0 {csig}"])
    assert driver > tiles * tile

    found = run("pdn", real_cells(), tmp_path / "pdn", PDN_FIGURES)

    # the load through lsig and rsig lowers it by a few % more
    inductance = params["lvdd"] + params["lvss"]
    hand = 1 / (2 * math.pi * math.sqrt(inductance * (params["cdie"] + tiles * tile + driver))) / 1e6
    assert found["resonance_mhz"] == pytest.approx(hand, rel=0.1)
    assert found["resonance_mhz"] < hand


@pytest.mark.parametrize("cells, reason", [
    ("", "unknown subckt"),
    (capacitor("100u"), "not printed: resonance_mhz"),
    ("\n.subckt clkout IN PAD VDD VSS\nc1 VDD VSS {cdecap}\n.ends\n", "cdecap"),
], ids=["no_clkout", "peak_at_sweep_start", "unknown_value"])
def test_pdn_fails_without_a_resonance(tmp_path, cells, reason):
    with pytest.raises(RunError, match=reason):
        run("pdn", cells, tmp_path, PDN_FIGURES)
