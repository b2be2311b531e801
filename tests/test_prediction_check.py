# ==========================================================================
# test_prediction_check.py  comparisons of the model check study
# ==========================================================================

import os

import pytest
import studyload

from saaslewpadsizer import netlist

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "prediction_check")
HAND  = os.path.join(ROOT, "doc", "sizing-sky130-hand.json")


study = studyload.load("prediction_check")

EDGES = {"rise_ns": 2.56091, "fall_ns": 2.375951, "tplh_ns": 3.265272, "tphl_ns": 3.227424}


# --------------------------------------------------------------------------
# Errors against the bound
# --------------------------------------------------------------------------

def test_error_and_bound_edges():
    assert study.error(1.35, 1.0) == pytest.approx(0.35)
    assert study.caught({"error": 0.35, "doubled": 1.7, "halved": -0.33, "swapped": 0.0})["holds"]
    assert not study.caught({"error": 0.351, "doubled": 1.7, "halved": -0.33, "swapped": 0.0})["holds"]
    assert not study.caught({"error": -0.351, "doubled": 0.3, "halved": -0.68, "swapped": 0.0})["holds"]


def test_trials_catch_double_and_swap():
    predicted = {"rise_ns": 2.5, "fall_ns": 5.0}
    simulated = {"rise_ns": 2.4, "fall_ns": 5.2}
    found = study.trials(predicted, simulated, "rise_ns", "fall_ns")
    assert found["error"] == pytest.approx(2.5 / 2.4 - 1)
    assert found["doubled"] == pytest.approx(5.0 / 2.4 - 1)
    assert found["halved"] == pytest.approx(1.25 / 2.4 - 1)
    assert found["swapped"] == pytest.approx(5.0 / 2.4 - 1)
    assert study.caught(found) == {"holds": True, "doubled": True, "halved": True, "swapped": True}

    # equal counterparts: a swap cannot be told apart, in either order
    for first, second in (("rise_ns", "fall_ns"), ("fall_ns", "rise_ns")):
        found = study.trials({"rise_ns": 2.5, "fall_ns": 2.5}, {"rise_ns": 2.4, "fall_ns": 2.6}, first, second)
        assert not study.caught(found)["swapped"]


@pytest.mark.parametrize("predicted, simulated", [(0.0, 1.0), (1.0, 0.0), (float("nan"), 1.0), (1.0, None),
                                                  (-1.0, 1.0)])
def test_error_refuses(predicted, simulated):
    with pytest.raises(study.CheckError):
        study.error(predicted, simulated)


def test_signoff_gap_just_past_the_limit():
    close = {figure: value * 1.005 for figure, value in EDGES.items()}
    assert max(study.signoff_gap(close, EDGES).values()) == pytest.approx(0.005)
    far = dict(EDGES, tphl_ns=EDGES["tphl_ns"] * 1.0051)
    assert study.signoff_gap(far, EDGES)["tphl_ns"] > study.SIGNOFF_BOUND
    with pytest.raises(study.CheckError, match="no tplh_ns"):
        study.signoff_gap({name: value for name, value in EDGES.items() if name != "tplh_ns"}, EDGES)


# --------------------------------------------------------------------------
# Sign-off's values
# --------------------------------------------------------------------------

def test_read_values():
    assert study.read_values(os.path.join(CASES, "values.csv"), "tt") == pytest.approx(EDGES)


@pytest.mark.parametrize("name, corner, message", [
    ("values.csv", "ss", "no fall_ns, tplh_ns, tphl_ns at ss"),
    ("values_missing.csv", "tt", "no tphl_ns at tt"),
    ("values_failed.csv", "tt", "not a number"),
    ("values_twice.csv", "tt", "rise_ns twice"),
    ("values_not_csv.csv", "tt", "no row, where and value"),
    ("values_absent.csv", "tt", "cannot read"),
])
def test_read_values_refuses(name, corner, message):
    with pytest.raises(study.CheckError, match=message):
        study.read_values(os.path.join(CASES, name), corner)


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def test_decks(limits):
    cell = netlist.cell_lines(hand(), "slewpad")

    deck = study.edge_deck(limits, "ss", cell, "edge at ss")
    assert f".include {study.PACKAGE}" in deck and "res_high__cap_high" in deck
    assert deck.count("\n.tran 5p 60n 0 20p\n") == 1

    fine = study.didt_deck(limits, "tt", cell, "slewpad", "fine", 1e-12, gear=True)
    assert ".option method=gear\n.tran 1e-12 5.5e-08 0 1e-12\n" in fine
    assert "\n.tran 5p" not in fine


def committed():
    return netlist.load_sizing(os.path.join(ROOT, "designs", "sky130", "sizing.json"))


# the study's base and its variants' worked widths (N = 5, 300 and 100 um) are of the hand sizing
def hand():
    return netlist.load_sizing(HAND)


def test_study_reads_the_hand_sizing():
    assert os.path.samefile(study.SIZING, HAND)
    assert os.path.samefile(study.DESIGN, os.path.join(ROOT, "designs", "sky130", "sizing.json"))


@pytest.mark.parametrize("name, side", [("n ladder 0.5 um", "n_ladder"), ("n ladder 15 um", "n_ladder"),
                                        ("p ladder 1 um", "p_ladder"), ("p ladder 5 um", "p_ladder")])
def test_ladder_variants_change_only_their_ladder(name, side):
    sizing = hand()
    changed = study.variant(sizing, name)
    assert changed[side]["resistor_um"] == study.VARIANTS[name][side]["resistor_um"] != sizing[side]["resistor_um"]
    changed[side]["resistor_um"] = sizing[side]["resistor_um"]
    assert changed == sizing


@pytest.mark.parametrize("name, segments", [("N = 3", 3), ("N = 8", 8)])
def test_segment_variants_keep_the_total_widths(name, segments):
    sizing = hand()
    changed = study.variant(sizing, name)
    assert changed["segments"] == segments != sizing["segments"]
    for side in ("pfet_segment", "nfet_segment"):
        assert study.total_um(changed, side) == pytest.approx(study.total_um(sizing, side), rel=1e-12)
        assert not 3.0 < changed[side]["finger_um"] <= 3.3


def test_variant_refuses(monkeypatch):
    with pytest.raises(study.CheckError, match="no variant 'N = 4'"):
        study.variant(hand(), "N = 4")
    monkeypatch.setitem(study.VARIANTS, "wide", {"segments": 6})
    with pytest.raises(study.CheckError, match="has 360 um of pfet_segment"):
        study.variant(hand(), "wide")


def test_worst_errors_both_orders():
    simulated = {figure: 1.0 for figure in study.JUDGED}
    low = dict(simulated, tplh_ns=0.8, rise_ns=1.1, vdd_didt=1.3)
    high = dict(simulated, tphl_ns=1.25, fall_ns=0.85, ratio=0.6)
    for checks in ({"a": (low, simulated), "b": (high, simulated)}, {"b": (high, simulated), "a": (low, simulated)}):
        worst = study.worst_errors(checks)
        assert worst["delay"] == (pytest.approx(0.25), "b", "tphl_ns")
        assert worst["edge"] == (pytest.approx(-0.15), "b", "fall_ns")
        assert worst["dI/dt"] == (pytest.approx(-0.4), "b", "ratio")

    # a tie keeps the first case
    worst = study.worst_errors({"a": (dict(simulated, tplh_ns=1.2), simulated),
                                "b": (dict(simulated, tplh_ns=0.8), simulated)})
    assert worst["delay"][1] == "a"


def test_worst_errors_refuses_a_missing_figure():
    simulated = {figure: 1.0 for figure in study.JUDGED}
    with pytest.raises(study.CheckError, match="no ratio in case a"):
        study.worst_errors({"a": ({name: value for name, value in simulated.items() if name != "ratio"}, simulated)})
    with pytest.raises(study.CheckError):
        study.worst_errors({"a": (dict(simulated, ratio=float("nan")), simulated)})


@pytest.mark.parametrize("line, cell", [("xdut in pad vddd vssd slewpad", "slewpad"),
                                        ("XDUT in pad vddd vssd clkout", "clkout")])
def test_edge_cell(line, cell):
    assert study.edge_cell(f"* edge\n{line}\n.end\n") == cell
    assert study.EDGE_PARTS[cell][-1] == cell


@pytest.mark.parametrize("text, message", [
    ("* edge\n.end\n", "0 xdut lines"),
    ("xdut in pad vddd vssd slewpad\nxdut in pad vddd vssd clkout\n", "2 xdut lines"),
    ("xdut in pad vddd vssd refpad\n", "instantiates 'refpad'"),
])
def test_edge_cell_refuses(text, message):
    with pytest.raises(study.CheckError, match=message):
        study.edge_cell(text)


def test_edge_lines_hold_every_part():
    sizing = hand()
    lines = study.edge_lines(sizing, "clkout", committed=False)
    for cell in ("slewpad", "decaptile", "clkout"):
        assert sum(line.startswith(f".subckt {cell} ") for line in lines) == 1
    assert study.edge_lines(sizing, "slewpad", committed=False) == netlist.cell_lines(sizing, "slewpad")


def test_case_table():
    simulated = {"rise_ns": 2.0, "ratio": 0.05}
    table = study.case_table({"tt": ({"rise_ns": 2.5, "ratio": 0.04}, simulated)}, ("rise_ns", "ratio"))
    assert "| tt | 2.50 / 2.00 (+25) | 0.0400 / 0.0500 (-20) |" in table


def test_schematic_must_match_the_sizing():
    sizing = committed()
    assert study.schematic(sizing, "slewpad")[3] == ".subckt slewpad IN PAD VDD VSS"
    with pytest.raises(study.CheckError, match="is not the netlist"):
        study.schematic(study.variant(sizing, "n ladder 0.5 um"), "slewpad")
    with pytest.raises(study.CheckError, match="is not the netlist"):
        study.schematic(hand(), "slewpad")


# --------------------------------------------------------------------------
# Bench runs
# --------------------------------------------------------------------------

class Stop(Exception):
    pass


class Recorder:
    """A batch that keeps the jobs of one call and runs none."""

    def __init__(self, root):
        self.root = root
        self.runs = 0
        self.jobs = []

    def run(self, jobs):
        self.jobs = list(jobs)
        raise Stop


def recorded_decks(limits, tmp_path, design):
    batch = Recorder(tmp_path)
    with pytest.raises(Stop):
        study.simulate(batch, limits, hand(), design)
    return {key: deck for key, deck, figures in batch.jobs}


def test_base_runs_the_hand_sizing_and_signoff_comparison_the_design(limits, tmp_path):
    decks = recorded_decks(limits, tmp_path, committed())
    assert len(decks) == study.MAX_RUNS
    cell = study.edge_cell()
    files = []
    for part in study.EDGE_PARTS[cell]:
        with open(os.path.join(ROOT, "designs", "sky130", f"{part}.spice")) as handle:
            files += handle.read().rstrip("\n").split("\n")
    files = "\n".join(files)
    base = "\n".join(study.edge_lines(hand(), cell, committed=False))
    assert files != base

    # like for like: the design's deck is the base's with the committed files in place of its cells
    for corner in study.CORNERS:
        edge, design = decks[(corner, "edge")], decks[(corner, "design edge")]
        assert edge.count(base) == 1 and files not in edge
        assert design.count(files) == 1
        title, rest = edge.split("\n", 1)
        assert title == f"* prediction_check edge, {corner}"
        assert design == f"* prediction_check committed design edge, {corner}\n" + rest.replace(base, files)

    for corner in study.CORNERS:
        for cell in ("slewpad", "refpad"):
            lines = netlist.cell_lines(hand(), cell)
            title = f"prediction_check {cell}, {corner}"
            assert decks[(corner, cell)] == study.didt_deck(limits, corner, lines, cell, title)


def test_design_that_is_not_the_committed_files_is_refused(limits, tmp_path):
    changed = study.variant(committed(), "n ladder 0.5 um")
    with pytest.raises(study.CheckError, match="is not the netlist of designs/sky130/sizing.json"):
        recorded_decks(limits, tmp_path, changed)
