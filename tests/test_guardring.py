# ==========================================================================
# test_guardring.py  guard-ring rule on small cases and the slewpad
# ==========================================================================

import importlib.util
import os
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULE = os.path.join(ROOT, "rules", "guardring.py")
GENERATOR = os.path.join(ROOT, "tests", "cases", "guardring", "make_cases.py")
SIZING = os.path.join(ROOT, "designs", "sky130", "sizing.json")

LEFT  = "(2.750, 3.000) um"
RIGHT = "(8.750, 3.000) um"


def run(*args):
    result = subprocess.run([sys.executable, RULE, *args], capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("make_cases", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.write(str(tmp_path_factory.mktemp("guardring")))


# --------------------------------------------------------------------------
# Passing cases
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name, summary", [
    ("ok_pfet",      "top passes, 1 pfet and 0 nfet diffusions, 1 ring"),
    ("ok_nfet_pin",  "top passes, 0 pfet and 1 nfet diffusions, 1 ring"),
    ("ok_stack",     "top passes, 1 pfet and 1 nfet diffusions, 2 rings"),
    ("ok_shared",    "top passes, 3 pfet and 0 nfet diffusions, 1 ring"),
    ("ok_hierarchy", "top passes, 1 pfet and 0 nfet diffusions, 1 ring"),
])
def test_closed_tied_ring_passes(cases, name, summary):
    code, output = run(cases[name])
    assert code == 0, output
    assert output == f"guardring: {summary}\n"


# --------------------------------------------------------------------------
# Failing cases, one violation each
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("gap_pfet",           f"pfet at {LEFT} has no closed n-tap ring"),
    ("gap_nfet",           f"nfet at {LEFT} has no closed p-tap ring"),
    ("wrong_type_pfet",    f"pfet at {LEFT} has no closed n-tap ring"),
    ("wrong_type_nfet",    f"nfet at {LEFT} has no closed p-tap ring"),
    ("outside_nfet",       f"nfet at {RIGHT} has no closed p-tap ring"),
    ("separate_well_pfet", f"pfet at {LEFT} has no closed n-tap ring"),
    ("mixed_left",         f"pfet at {RIGHT} has no closed n-tap ring"),
    ("mixed_right",        f"pfet at {LEFT} has no closed n-tap ring"),
    ("untied_pfet",        f"n-tap ring at {LEFT} is not tied to VDD (reaches no label)"),
    ("no_licon_pfet",      f"n-tap ring at {LEFT} is not tied to VDD (reaches no label)"),
    ("broken_stack_pfet",  f"n-tap ring at {LEFT} is not tied to VDD (reaches no label)"),
    ("wrong_net_nfet",     f"p-tap ring at {LEFT} is not tied to VSS (reaches VDD)"),
    ("thin_pfet",          f"transistor at {LEFT} is neither a thick-oxide pfet nor nfet"),
])
def test_violation_fails(cases, name, message):
    code, output = run(cases[name])
    assert code == 1, output
    assert output == f"guardring: {message}\nguardring: top fails, 1 violation\n"


# --------------------------------------------------------------------------
# Inputs that stop the check
# --------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    path = str(tmp_path / "absent.gds")
    code, output = run(path)
    assert code == 1
    assert output.startswith(f"guardring: cannot read {path}")


@pytest.mark.parametrize("name, reason", [("truncated", "Unexpected end-of-file"),
                                          ("text", "unknown format")])
def test_garbled_file_fails(cases, name, reason):
    code, output = run(cases[name])
    assert code == 1
    assert output.startswith(f"guardring: cannot read {cases[name]}")
    assert reason in output


def test_missing_top_cell_fails(cases):
    code, output = run(cases["ok_pfet"], "--cell", "nope")
    assert code == 1
    assert output == f"guardring: no cell 'nope' in {cases['ok_pfet']}\n"


def test_two_top_cells_need_a_name(cases):
    code, output = run(cases["two_tops"])
    assert code == 1
    assert output == f"guardring: {cases['two_tops']} has 2 top cells, pass --cell\n"

    code, output = run(cases["two_tops"], "--cell", "top")
    assert code == 0, output


def test_cell_without_transistor_fails(cases):
    code, output = run(cases["no_transistor"])
    assert code == 1
    assert output == "guardring: no transistor in cell top\n"


# --------------------------------------------------------------------------
# Built slewpad
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def slewpad(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("slewpad") / "slewpad.gds")
    subprocess.run([sys.executable, "-m", "saaslewpadsizer", "layout", SIZING, "--cell", "slewpad",
                    "--out", path], check=True, capture_output=True, cwd=ROOT)
    return path


def test_slewpad_passes(slewpad):
    code, output = run(slewpad, "--cell", "slewpad")
    assert code == 0, output
    found = re.fullmatch(r"guardring: slewpad passes, (\d+) pfet and (\d+) nfet diffusions, 2 rings\n", output)
    assert found, output
    assert int(found[1]) > 0 and int(found[2]) > 0


def test_slewpad_without_p_ring_fails(slewpad, tmp_path):
    layout = kdb.Layout()
    layout.read(slewpad)
    top = layout.cell("slewpad")
    tap = top.shapes(layout.layer(65, 44))
    nwell = kdb.Region(top.shapes(layout.layer(64, 20)))
    kept = kdb.Region(tap).interacting(nwell)
    tap.clear()
    tap.insert(kept)
    path = str(tmp_path / "no_p_ring.gds")
    layout.write(path)

    code, output = run(path)
    lines = output.splitlines()
    assert code == 1
    assert lines[-1].startswith("guardring: slewpad fails")
    assert all(re.fullmatch(r"guardring: nfet at \(.*\) um has no closed p-tap ring", line) for line in lines[:-1])
    assert len(lines) > 1
