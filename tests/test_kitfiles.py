# ==========================================================================
# test_kitfiles.py  files of each kit and the kit of an input
# ==========================================================================

import json
import os
import re
import subprocess

import pytest

from saaslewpadsizer import kitfiles, netlist, spec
from saaslewpadsizer.kits import KitError

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZINGS = {"sky130": os.path.join(ROOT, "designs", "sky130", "sizing.json"),
           "sg13g2": os.path.join(ROOT, "tests", "cases", "kitfiles", "sizing_sg13g2.json")}


def sizing(kit):
    with open(SIZINGS[kit]) as handle:
        return json.load(handle)


# ==========================================================================
# Files of a kit
# ==========================================================================

def test_every_kit_of_signoff_has_its_decks():
    assert set(kitfiles.DECKS) == set(spec.KIT_NAMES.values())


@pytest.mark.parametrize("kit, refdroop, clkdroop", [("sky130", "refdroop", "clkdroop"),
                                                     ("sg13g2", "refdroop_sg13g2", "clkdroop_sg13g2")])
def test_files_of_each_kit(kit, refdroop, clkdroop):
    assert kitfiles.limits(kit) == kitfiles.ROOT / "signoff" / f"clkout_{kit}.limits.toml"
    assert kitfiles.config(kit) == kitfiles.ROOT / "signoff" / f"clkout_{kit}.toml"
    assert kitfiles.sizing(kit) == kitfiles.ROOT / "designs" / kit / "sizing.json"
    assert kitfiles.deck(kit, "refdroop") == kitfiles.ROOT / "benches" / f"{refdroop}.sp"
    assert kitfiles.deck_name(kit, "clkdroop") == clkdroop
    assert kitfiles.limits(kit).is_file() and kitfiles.config(kit).is_file()
    assert spec.load(kitfiles.limits(kit)).kit == kit


@pytest.mark.parametrize("call", [lambda: kitfiles.limits("nokit"), lambda: kitfiles.deck("nokit", "refdroop"),
                                  lambda: kitfiles.deck("sky130", "droop")])
def test_unknown_kit_or_deck_fails(call):
    with pytest.raises(KitError):
        call()


# ==========================================================================
# Kit of a sizing, of netlists and of a configuration
# ==========================================================================

@pytest.mark.parametrize("kit", ("sky130", "sg13g2"))
def test_kit_of_each_sizing(kit):
    assert kitfiles.of_sizing(sizing(kit)) == kit


@pytest.mark.parametrize("given, says", [({}, "names no kit"), ({"kit": 130}, "names no kit"),
                                         ([], "names no kit"), ({"kit": "nokit"}, "unknown kit 'nokit'")])
def test_sizing_without_a_known_kit_fails(given, says):
    with pytest.raises(KitError, match=says):
        kitfiles.of_sizing(given)


def netlists(folder, kit, cells=("slewpad", "decapunit")):
    paths = []
    for cell in cells:
        path = folder / f"{kit}_{cell}.spice"
        path.write_text("\n".join(netlist.cell_lines(sizing(kit), cell)))
        paths.append(path)
    return paths


@pytest.mark.parametrize("kit", ("sky130", "sg13g2"))
def test_kit_of_generated_netlists(tmp_path, kit):
    assert kitfiles.of_netlists(netlists(tmp_path, kit)) == kit


@pytest.mark.parametrize("first, second", [("sky130", "sg13g2"), ("sg13g2", "sky130")])
def test_netlists_of_two_kits_fail(tmp_path, first, second):
    paths = netlists(tmp_path, first, ["slewpad"]) + netlists(tmp_path, second, ["decapunit"])
    with pytest.raises(KitError, match="different kits"):
        kitfiles.of_netlists(paths)


def test_netlist_without_a_kit_line_fails(tmp_path):
    path = tmp_path / "hand.spice"
    path.write_text("* hand netlist\n.subckt slewpad IN PAD VDD VSS\n.ends\n")
    with pytest.raises(KitError, match="names no kit"):
        kitfiles.of_netlists(netlists(tmp_path, "sky130") + [path])


@pytest.mark.parametrize("paths, says", [(["missing.spice"], "cannot read missing.spice"), ([], "no netlist")])
def test_missing_netlists_fail(paths, says):
    with pytest.raises(KitError, match=says):
        kitfiles.of_netlists(paths)


@pytest.mark.parametrize("kit", ("sky130", "sg13g2"))
def test_kit_of_each_configuration(kit):
    assert kitfiles.of_config(kitfiles.config(kit)) == kit


@pytest.mark.parametrize("text, says", [
    ('include = ["signoff/clkout_sky130.limits.toml", "signoff/clkout_sg13g2.limits.toml"]\n', "different kits"),
    ('include = "signoff/missing.limits.toml"\n', "cannot read"),
    ('name = "bare"\n', "name no kit"),
    ('kit = "nokit"\n', "unknown kit 'nokit'"),
    ('kit = 130\n', "not a name"),
    ("include = 4\n", "a path or a list"),
    ('include = "signoff/clkout_sky130.limits.toml\n', "not TOML"),
])
def test_configuration_without_one_known_kit_fails(tmp_path, text, says):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(KitError, match=says):
        kitfiles.of_config(path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(KitError, match="cannot read"):
        kitfiles.of_config(tmp_path / "config.toml")


# ==========================================================================
# Makefile
# ==========================================================================

def planned(*arguments):
    # a dry run apart from any make that started the tests
    outer = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")
    env = {key: value for key, value in os.environ.items() if key not in outer}
    done = subprocess.run(["make", "-n", "-B", *arguments], cwd=ROOT, capture_output=True, text=True, env=env)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_decks_of_both_kits_are_made():
    commands = planned("decks")
    for kit in ("sky130", "sg13g2"):
        for bench in ("refdroop", "clkdroop"):
            assert f"benches/make_refdroop.py --kit {kit} --only {bench}\n" in commands


def test_netlists_of_both_kits_and_layouts_of_sky130():
    commands = planned("netlists", "layouts")
    for kit in ("sky130", "sg13g2"):
        assert f"netlist designs/{kit}/sizing.json --cells clkout\n" in commands
    assert re.findall(r"layout designs/(\w+)/sizing.json", commands) == ["sky130"] * len(netlist.CELLS)


def test_size_writes_the_sizing_of_its_kit():
    commands = planned("size", "KIT=sg13g2", "--no-print-directory")
    assert "size signoff/clkout_sg13g2.limits.toml --out designs/sg13g2/sizing.json\n" in commands
    assert commands.index("--kit sg13g2 --only clkdroop") < commands.index("saaslewpadsizer size")
