# ==========================================================================
# test_spec.py  limits files read into corners and rows
# ==========================================================================

import os
import re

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
    assert found.corner("tt").params["cload"] == 10e-12
    assert set(found.corner("tt").params) == set(spec.POSITIVE + spec.NOT_NEGATIVE)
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


# --------------------------------------------------------------------------
# Corner parameters, each just past and just inside its bound
# --------------------------------------------------------------------------

LEAST = open(os.path.join(CASES, "least.toml")).read()


def with_value(tmp_path, key, value):
    text, count = re.subn(rf"(?m)^{key}\s*=.*$", f"{key} = {value}", LEAST)
    assert count == 1, key
    path = tmp_path / f"{key}.toml"
    path.write_text(text)
    return str(path)


def without(tmp_path, key):
    text, count = re.subn(rf"(?m)^{key}\s*=.*\n", "", LEAST)
    assert count == 1, key
    path = tmp_path / f"no_{key}.toml"
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("key", [key for key in spec.POSITIVE if key != "fband"])
def test_positive_key_at_its_bound(tmp_path, key):
    with pytest.raises(SpecError, match=rf"corner tt\.params\.{key}: 0 is not above zero") as caught:
        spec.load(with_value(tmp_path, key, "0"))
    assert str(caught.value).startswith(str(tmp_path))
    assert spec.load(with_value(tmp_path, key, "1e-30")).corner("tt").params[key] == 1e-30


@pytest.mark.parametrize("key", spec.NOT_NEGATIVE)
def test_not_negative_key_at_its_bound(tmp_path, key):
    with pytest.raises(SpecError, match=rf"corner tt\.params\.{key}: -1e-30 is negative"):
        spec.load(with_value(tmp_path, key, "-1e-30"))
    assert spec.load(with_value(tmp_path, key, "0")).corner("tt").params[key] == 0


def test_negative_load_is_refused(tmp_path):
    with pytest.raises(SpecError, match=r"corner tt\.params\.cload: -1e-11 is not above zero"):
        spec.load(with_value(tmp_path, "cload", "-10e-12"))


def test_fband_must_lie_above_fclk(tmp_path):
    with pytest.raises(SpecError, match=r"corner tt\.params\.fband: 20000000\.0 is not above fclk"):
        spec.load(with_value(tmp_path, "fband", "20e6"))
    assert spec.load(with_value(tmp_path, "fband", "20.00001e6")).corner("tt").params["fband"] > 20e6
    with pytest.raises(SpecError, match=r"fband: 0 is not above zero"):
        spec.load(with_value(tmp_path, "fband", "0"))


@pytest.mark.parametrize("key", spec.POSITIVE + spec.NOT_NEGATIVE)
def test_missing_parameter(tmp_path, key):
    with pytest.raises(SpecError, match=rf"corner tt\.params: missing key '{key}'"):
        spec.load(without(tmp_path, key))


@pytest.mark.parametrize("value", ['"5n"', "true", "nan", "inf", "-inf"])
def test_parameter_not_a_finite_number(tmp_path, value):
    with pytest.raises(SpecError, match=r"corner tt\.params\.tin: .* is not a number"):
        spec.load(with_value(tmp_path, "tin", value))


def test_unknown_parameter(tmp_path):
    path = tmp_path / "extra.toml"
    path.write_text(LEAST.replace("cload = 10e-12\n", "cload = 10e-12\ncloaad = 10e-12\n"))
    with pytest.raises(SpecError, match=r"corner tt\.params\.cloaad: unknown corner parameter"):
        spec.load(str(path))


@pytest.mark.parametrize("temp, refused", [(-273.15, True), (-273.0, False)])
def test_temperature_above_absolute_zero(tmp_path, temp, refused):
    path = tmp_path / "cold.toml"
    path.write_text(LEAST.replace("temp    = 27\n", f"temp    = {temp}\n"))
    if refused:
        with pytest.raises(SpecError, match=r"corner tt\.temp: -273\.15 is not above absolute zero"):
            spec.load(str(path))
    else:
        assert spec.load(str(path)).corner("tt").temp == temp


def test_project_corner_is_checked(tmp_path):
    config = tmp_path / "config.toml"
    text = open(os.path.join(ROOT, "signoff", "clkout_sky130.toml")).read()
    text = text.replace('include = "signoff/clkout_sky130.limits.toml"',
                        f'include = "{limits("sky130")}"').replace("rdie  = 0.5", "rdie  = -0.5", 1)
    config.write_text(text)
    with pytest.raises(SpecError, match=r"config\.toml: corner fast_hot\.params\.rdie: -0\.5 is not above zero"):
        spec.with_project_corners(spec.load(limits("sky130")), config)
