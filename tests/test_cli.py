# ==========================================================================
# test_cli.py  errors of every verb reach the user as one line
# ==========================================================================

import os
import re
import subprocess
import sys

import pytest

from saaslewpadsizer import cli, optimise
from saaslewpadsizer.model import ModelError
from saaslewpadsizer.ngspice import RunError
from saaslewpadsizer.paramnet import ParamError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "clkout_sky130.limits.toml")
SIZING = os.path.join(ROOT, "designs", "sky130", "sizing.json")
CASES = os.path.join(ROOT, "tests", "cases", "spec")


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "saaslewpadsizer", *arguments], capture_output=True, text=True,
                          cwd=ROOT)


def one_line(text):
    lines = text.strip().splitlines()
    assert len(lines) == 1, text
    assert "Traceback" not in text
    return lines[0]


# --------------------------------------------------------------------------
# The user's case: a negative load in the pin specification
# --------------------------------------------------------------------------

def test_size_refuses_a_negative_load_before_any_run(tmp_path):
    limits = tmp_path / "clkout.limits.toml"
    text, count = re.subn(r"(?m)^cload = \S+", "cload = -10e-12", open(LIMITS).read(), count=1)
    assert count == 1
    limits.write_text(text)
    out = tmp_path / "designs" / "sizing.json"
    out.parent.mkdir()

    done = command("size", str(limits), "--out", str(out))
    assert done.returncode == 2
    line = one_line(done.stderr)
    assert line == f"saaslewpadsizer: {limits}: corner tt.params.cload: -1e-11 is not above zero"
    assert done.stdout == ""
    assert list(out.parent.iterdir()) == []


def test_size_refuses_nokit():
    done = command("size", os.path.join(CASES, "nokit.toml"))
    assert done.returncode == 2
    assert "unknown kit 'nokit'" in one_line(done.stderr)


def test_size_refuses_a_missing_file(tmp_path):
    done = command("size", str(tmp_path / "none.toml"))
    assert done.returncode == 2
    assert "no such limits file" in one_line(done.stderr)


# --------------------------------------------------------------------------
# Errors raised inside size
# --------------------------------------------------------------------------

@pytest.mark.parametrize("error, status", [
    (ModelError("edge charge must be a positive number, not -3.06e-11"), 1),
    (RunError("ngspice ended with status 1\nError: unknown subckt clkout"), 1),
    (optimise.OptimiseError("no candidate meets the rows at their binding corners"), 1),
    (optimise.OptimiseInputError("--max-runs must be a count from 1 to 400, not 0"), 2),
    (ParamError("cannot read benches/edge.sp"), 2),
])
def test_error_inside_size_is_one_line(tmp_path, monkeypatch, capsys, error, status):
    def failing(*arguments, **options):
        raise error
    monkeypatch.setattr(optimise, "size", failing)

    assert cli.main(["size", LIMITS, "--out", str(tmp_path / "sizing.json")]) == status
    captured = capsys.readouterr()
    line = one_line(captured.err)
    assert line == "saaslewpadsizer: " + " ".join(str(error).split())
    assert not (tmp_path / "sizing.json").exists()


def test_max_runs_out_of_range_is_bad_input(tmp_path, capsys):
    assert cli.main(["size", LIMITS, "--max-runs", "0", "--out", str(tmp_path / "sizing.json")]) == 2
    assert "--max-runs must be a count from 1 to 400" in one_line(capsys.readouterr().err)


# --------------------------------------------------------------------------
# The other verbs
# --------------------------------------------------------------------------

@pytest.mark.parametrize("verb", [["netlist"], ["layout", "--out", "out.gds"]])
def test_verbs_refuse_a_garbled_sizing(tmp_path, verb):
    sizing = tmp_path / "sizing.json"
    sizing.write_text("{ not json")
    arguments = [verb[0], str(sizing)] + [re.sub("out.gds", str(tmp_path / "out.gds"), part) for part in verb[1:]]
    done = command(*arguments)
    assert done.returncode == 2
    assert "not JSON" in one_line(done.stderr)


def test_layout_refuses_a_sizing_folder(tmp_path):
    done = command("layout", str(tmp_path), "--out", str(tmp_path / "out.gds"))
    assert done.returncode == 2
    assert "cannot read the sizing file" in one_line(done.stderr)


def test_layout_refuses_an_unwritable_gds(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    done = command("layout", SIZING, "--cell", "decapunit", "--out", str(blocker / "out.gds"))
    assert done.returncode == 2
    assert "cannot write" in one_line(done.stderr)


def test_line_joins_a_message_of_many_lines():
    assert cli._line(RunError("first\n  second\n")) == "first second"
    assert cli._line(RunError("")) == "RunError"
