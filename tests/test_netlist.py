# ==========================================================================
# test_netlist.py  netlister and kit tests
# ==========================================================================

import json
import os

import pytest

from saaslewpadsizer import cli, netlist
from saaslewpadsizer.kits import KitError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZING = os.path.join(ROOT, "designs", "sky130", "sizing.json")


def sizing():
    return netlist.load_sizing(SIZING)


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


def test_reference_widens_last_stage():
    data = sizing()
    lines = netlist.slewpad_lines(data, reference=True)
    pdrv = [line for line in lines if line.startswith("Xpdrvp ")][0]
    width = data["predriver"]["pdrv"]["p_um"] * data["segments"]
    assert f"w={width:g}" in pdrv
    assert not any(line.startswith("Xrp") for line in lines)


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
