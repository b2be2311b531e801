# ==========================================================================
# test_spec.py  limits files read into corners and rows
# ==========================================================================

import os

import pytest

from saaslewpadsizer import spec
from saaslewpadsizer.spec import SpecError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "spec")
BINDING = ["didt_ratio", "didt_ratio_mc", "didt_vss_ratio", "didt_vss_ratio_mc", "rise_ns", "fall_ns",
           "tplh_ns", "tphl_ns", "droop_pct", "voh_drop_v", "vol_v", "resonance_mhz", "ref_decap_units"]


def limits(kit):
    return os.path.join(ROOT, "signoff", f"clkout_{kit}.limits.toml")


# --------------------------------------------------------------------------
# Real limits files
# --------------------------------------------------------------------------

@pytest.mark.parametrize("kit, passives", [("sky130", ("high", "low")), ("sg13g2", ("wcs", "bcs"))])
def test_real_limits(kit, passives):
    found = spec.load(limits(kit))
    assert found.kit == kit
    assert [corner.name for corner in found.corners] == ["tt", "ss", "ff"]
    assert [row.name for row in found.binding_rows()] == BINDING
    assert len(found.rows) == len(BINDING) + 3

    typical, slow, fast = found.corners
    assert (typical.res, typical.cap) == ("typ", "typ")
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap) == ("ss", 3.0, 125, passives[0], passives[0])
    assert (fast.process, fast.vdd, fast.temp, fast.res, fast.cap) == ("ff", 3.6, -40, passives[1], passives[1])
    assert slow.params["cload"] == 10e-12 and slow.params["lvdd"] == 5e-9

    rise = next(row for row in found.rows if row.name == "rise_ns")
    assert (rise.figure, rise.min, rise.max, rise.unit, rise.samples) == ("edge.rise_ns", None, 5, "ns", 0)
    assert next(row for row in found.rows if row.name == "didt_ratio_mc").samples == 30
    assert next(row for row in found.rows if row.name == "resonance_mhz").min == 100
    assert found.goals[0].figure == "area_ratio" and found.goals[0].max == 0.6


def test_corner_by_name():
    found = spec.load(limits("sky130"))
    assert found.corner("ss").res == "high"
    with pytest.raises(SpecError, match="no corner 'sf'"):
        found.corner("sf")


def test_least_case():
    found = spec.load(os.path.join(CASES, "least.toml"))
    assert found.corner("tt").params == {"cload": 10e-12}
    assert found.goals == ()


# --------------------------------------------------------------------------
# Refused files
# --------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("nokit.toml", r"kit: unknown kit 'nokit'"),
    ("no_kit_key.toml", r"missing key 'kit'"),
    ("corner_no_temp.toml", r"corner tt: missing key 'temp'"),
    ("unknown_process.toml", r"corner tt.process: unknown process 'xx'"),
    ("vdd_string.toml", r"corner tt.vdd: '3.3' is not a number"),
    ("vdd_negative.toml", r"corner tt.vdd: -3.3 is not a positive supply"),
    ("param_string.toml", r"corner tt.params.cload: '10p' is not a number"),
    ("row_no_limit.toml", r"spec rise_ns: neither min nor max"),
    ("row_max_string.toml", r"spec rise_ns.max: '5' is not a number"),
    ("sky130_wcs.toml", r"corner tt.res: 'wcs' is not a passive corner of sky130"),
    ("sky130_res_alone.toml", r"res and cap must both be typical"),
    ("not_toml.toml", r"not TOML"),
])
def test_refused(case, message):
    path = os.path.join(CASES, case)
    with pytest.raises(SpecError, match=message) as caught:
        spec.load(path)
    assert str(caught.value).startswith(path)


def test_missing_file():
    path = os.path.join(CASES, "absent.toml")
    with pytest.raises(SpecError, match="no such limits file"):
        spec.load(path)
