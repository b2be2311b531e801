# ==========================================================================
# test_prediction_check.py  comparisons of the model check study
# ==========================================================================

import json
import os

import pytest
import studyload

from saaslewpadsizer import model, netlist, ngspice, spec
from saaslewpadsizer.ranges import check_ranges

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


# --------------------------------------------------------------------------
# Kits
# --------------------------------------------------------------------------

SG13G2 = os.path.join(CASES, "sizing_sg13g2.json")


def sg13g2():
    return netlist.load_sizing(SG13G2)


@pytest.fixture(scope="module")
def sg13g2_limits():
    return spec.load(os.path.join(ROOT, "signoff", "clkout_sg13g2.limits.toml"))


def test_kit_files():
    assert study.kit_files("sky130") == study.KITS["sky130"]
    assert study.kit_files("sky130").bound == study.BOUND == 0.35
    files = study.kit_files("sg13g2")
    for path in (files.limits, os.path.join(ROOT, files.config), files.sizing):
        assert os.path.isfile(path)
    assert spec.load(files.limits).kit == "sg13g2"
    assert files.bound < 1 / 3 and not files.committed


@pytest.mark.parametrize("name", ["nokit", "SG13G2", "sky130A", ""])
def test_unknown_kit_is_refused(name):
    with pytest.raises(study.CheckError, match="unknown kit"):
        study.kit_files(name)


def test_main_refuses_nokit(tmp_path, capsys):
    with pytest.raises(SystemExit) as ended:
        study.main(["--kit", "nokit", "--out", str(tmp_path / "runs")])
    assert ended.value.code == 1
    assert "unknown kit 'nokit' (known: sky130, sg13g2)" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("sizing, message", [
    (HAND, "is a sizing of kit 'sky130', not sg13g2"),
    ("absent.json", "absent.json"),
    ("values.csv", "values.csv"),
])
def test_main_refuses_a_wrong_missing_or_garbled_sizing(sizing, message, tmp_path, capsys):
    path = sizing if os.path.isabs(sizing) else os.path.join(CASES, sizing)
    with pytest.raises(SystemExit) as ended:
        study.main(["--kit", "sg13g2", "--sizing", path, "--out", str(tmp_path / "runs")])
    assert ended.value.code == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("length, short", [(4.0, 0.5), (3.992, 0.499)])
def test_short_variant_at_the_least_resistor(length, short):
    sizing = sg13g2()
    sizing["p_ladder"]["resistor_um"] = length
    variants = study.ladder_variants(sizing)
    changed = study.variant(sizing, "p ladder / 8", variants)
    assert changed["p_ladder"]["resistor_um"] == short
    if short >= 0.5:
        check_ranges(changed)
    else:
        with pytest.raises(netlist.SizingError, match="p_ladder.resistor_um 0.499 um is outside 0.5 to 120 um"):
            check_ranges(changed)


def test_main_refuses_a_variant_outside_the_ranges(tmp_path, capsys):
    sizing = sg13g2()
    sizing["p_ladder"]["resistor_um"] = 3.992
    path = tmp_path / "short.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(SystemExit) as ended:
        study.main(["--kit", "sg13g2", "--sizing", str(path), "--out", str(tmp_path / "runs")])
    assert ended.value.code == 1
    assert "p_ladder.resistor_um 0.499 um is outside 0.5 to 120 um" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


# --------------------------------------------------------------------------
# SG13G2 bound
# --------------------------------------------------------------------------

def test_sg13g2_bound_just_past():
    bound = study.kit_files("sg13g2").bound
    assert study.caught({"error": 0.30, "doubled": 1.6, "halved": -0.35, "swapped": 0.0}, bound)["holds"]
    assert not study.caught({"error": 0.301, "doubled": 1.6, "halved": -0.35, "swapped": 0.0}, bound)["holds"]
    assert not study.caught({"error": -0.301, "doubled": 0.4, "halved": -0.65, "swapped": 0.0}, bound)["holds"]

    # just inside and just past, through the errors of real figures
    simulated = {"vdd_didt": 17.846998, "vss_didt": 18.596326}
    for factor, holds in ((1.299, True), (1.301, False), (0.701, True), (0.699, False)):
        predicted = {"vdd_didt": simulated["vdd_didt"] * factor, "vss_didt": 23.656322}
        found = study.trials(predicted, simulated, "vdd_didt", "vss_didt")
        assert study.caught(found, bound)["holds"] is holds


@pytest.mark.parametrize("value", [-0.2999, -0.2, 0.0, 0.2, 0.2999])
def test_sg13g2_bound_catches_a_factor_of_two_wherever_a_figure_holds(value):
    simulated = {"rise_ns": 2.0, "fall_ns": 1.0}
    predicted = {"rise_ns": 2.0 * (1 + value), "fall_ns": 1.0}
    verdict = study.caught(study.trials(predicted, simulated, "rise_ns", "fall_ns"), study.SG13G2_BOUND)
    assert verdict == {"holds": True, "doubled": True, "halved": True, "swapped": True}


@pytest.mark.parametrize("figure, counterpart, predicted, simulated", [
    ("rise_ns", "fall_ns", {"rise_ns": 2.07, "fall_ns": 1.07}, {"rise_ns": 1.97, "fall_ns": 1.12}),
    ("vdd_didt", "vss_didt", {"vdd_didt": 23.7, "vss_didt": 44.0}, {"vdd_didt": 25.1, "vss_didt": 50.2}),
])
def test_sg13g2_swapped_edges_are_caught_in_both_orders(figure, counterpart, predicted, simulated):
    bound = study.SG13G2_BOUND
    for first, second in ((figure, counterpart), (counterpart, figure)):
        found = study.trials(predicted, simulated, first, second)
        assert study.caught(found, bound) == {"holds": True, "doubled": True, "halved": True, "swapped": True}

        # the model with its two figures swapped fails the comparison
        swapped = {first: predicted[second], second: predicted[first]}
        assert not study.caught(study.trials(swapped, simulated, first, second), bound)["holds"]


def sg13g2_checks():
    with open(os.path.join(CASES, "checks_sg13g2.json")) as handle:
        data = json.load(handle)["checks"]
    return {name: (case["model"], case["ngspice"]) for name, case in data.items()}


def test_coverage_of_the_sg13g2_run():
    checks = sg13g2_checks()
    bound = study.SG13G2_BOUND
    found = study.coverage(checks, bound)
    left = {figure: [name for name, caught in verdict.items() if not caught] for figure, verdict in found.items()}
    assert left == {figure: ["swapped"] if figure == "vdd_didt" else [] for figure in study.JUDGED}

    # the base corners alone cannot catch a swap of VDD and VSS, whose model figures are equal
    corners = {name: checks[name] for name in study.CORNERS}
    found = study.coverage(corners, bound)
    assert not found["vdd_didt"]["swapped"] and not found["vss_didt"]["swapped"]
    assert found["ratio"]["swapped"] and found["vss_ratio"]["swapped"]

    missed = [f"{name} {figure}" for name, (predicted, simulated) in checks.items() for figure in study.JUDGED
              if not study.caught(study.trials(predicted, simulated, figure, study.JUDGED[figure]), bound)["holds"]]
    assert missed == ["tt vdd_didt", "n ladder / 8 vdd_didt", "n ladder / 8 ratio", "n ladder / 8 vss_ratio",
                      "n ladder x 2 vdd_didt", "n ladder x 2 vss_didt", "p ladder / 8 vdd_didt", "p ladder / 8 ratio"]


def test_coverage_cases_in_both_orders():
    ones = {figure: 1.0 for figure in study.JUDGED}
    later = dict(ones, fall_ns=1.2, tphl_ns=1.2, vss_didt=1.2, vss_ratio=1.2)
    parted = dict(ones, fall_ns=1.5, tphl_ns=1.5, vss_didt=1.5, vss_ratio=1.5)

    # the model's counterparts equal: every figure holds, and no swap is seen
    equal = (ones, later)
    found = study.coverage({"equal": equal}, study.SG13G2_BOUND)
    assert not any(verdict["swapped"] for verdict in found.values())
    assert all(verdict["doubled"] and verdict["halved"] for verdict in found.values())

    for checks in ({"equal": equal, "parted": (parted, parted)}, {"parted": (parted, parted), "equal": equal}):
        found = study.coverage(checks, study.SG13G2_BOUND)
        assert all(all(verdict.values()) for verdict in found.values())


def test_coverage_leaves_out_a_case_outside_the_bound():
    simulated = {figure: 1.0 for figure in study.JUDGED}
    low = dict(simulated, fall_ns=1.5, tphl_ns=1.5, vss_didt=1.5, vss_ratio=1.5, rise_ns=0.62)
    parted = dict(simulated, fall_ns=1.5, tphl_ns=1.5, vss_didt=1.5, vss_ratio=1.5)
    both = {"low": (low, simulated), "parted": (parted, simulated)}

    # doubled, 0.62 reads 1.24, within the bound, but the case is a miss of its own
    assert not study.caught(study.trials(low, simulated, "rise_ns", "fall_ns"), study.SG13G2_BOUND)["doubled"]
    assert study.coverage(both, study.SG13G2_BOUND)["rise_ns"]["doubled"]

    # a swap that only a case outside the bound shows is no catch
    outside = dict(simulated, vss_didt=1.5, vdd_didt=1.4)
    within = dict(simulated, vdd_didt=1.1, vss_didt=1.1)
    for checks in ({"outside": (outside, simulated), "within": (within, simulated)},
                   {"within": (within, simulated), "outside": (outside, simulated)}):
        assert not study.coverage(checks, study.SG13G2_BOUND)["vdd_didt"]["swapped"]


def test_coverage_refuses():
    simulated = {figure: 1.0 for figure in study.JUDGED}
    with pytest.raises(study.CheckError, match="no cases"):
        study.coverage({})
    with pytest.raises(study.CheckError, match="no vss_didt in case a"):
        study.coverage({"a": ({name: value for name, value in simulated.items() if name != "vss_didt"}, simulated)})
    with pytest.raises(study.CheckError):
        study.coverage({"a": (dict(simulated, ratio=float("nan")), simulated)})


# --------------------------------------------------------------------------
# SG13G2 variants and sign-off
# --------------------------------------------------------------------------

def test_ladder_variants_scale_only_their_ladder():
    sizing = sg13g2()
    variants = study.ladder_variants(sizing)
    assert variants == {"n ladder / 8": {"n_ladder": {"resistor_um": 2.325}},
                        "n ladder x 2": {"n_ladder": {"resistor_um": 37.2}},
                        "p ladder / 8": {"p_ladder": {"resistor_um": 0.706}},
                        "p ladder x 2": {"p_ladder": {"resistor_um": 11.3}}}
    for name, change in variants.items():
        (side, value), = change.items()
        changed = study.variant(sizing, name, variants)
        check_ranges(changed)
        assert changed[side]["resistor_um"] == value["resistor_um"]
        changed[side]["resistor_um"] = sizing[side]["resistor_um"]
        assert changed == sizing


@pytest.mark.parametrize("value, error", [("5.65", study.CheckError), (float("inf"), study.CheckError),
                                          (None, study.CheckError), (True, study.CheckError)])
def test_ladder_variants_refuse_a_garbled_resistor(value, error):
    sizing = sg13g2()
    sizing["p_ladder"]["resistor_um"] = value
    with pytest.raises(error, match="p_ladder.resistor_um"):
        study.ladder_variants(sizing)


def test_ladder_variants_refuse_a_missing_resistor():
    sizing = sg13g2()
    del sizing["n_ladder"]["resistor_um"]
    with pytest.raises(netlist.SizingError, match="n_ladder.resistor_um"):
        study.ladder_variants(sizing)


def test_signoff_root_holds_the_sizing_netlists(tmp_path):
    files = study.kit_files("sg13g2")
    sizing = sg13g2()
    design = study.signoff_root(files, sizing, SG13G2, tmp_path)
    assert design.folder == tmp_path / "designs" / "sg13g2"
    for name in ("signoff/clkout_sg13g2.toml", "signoff/clkout_sg13g2.limits.toml", "benches/edge.sp",
                 "benches/package.spice"):
        with open(tmp_path / name) as copy, open(os.path.join(ROOT, name)) as original:
            assert copy.read() == original.read()
    for cell in netlist.CELLS:
        lines = "\n".join(netlist.cell_lines(sizing, cell)).rstrip("\n").split("\n")
        assert study.schematic(sizing, cell, design) == lines

    changed = study.variant(sizing, "n ladder / 8", study.ladder_variants(sizing))
    with pytest.raises(study.CheckError, match="is not the netlist of tests/cases/prediction_check/sizing_sg13g2.json"):
        study.schematic(changed, "slewpad", design)


def test_shown_paths(tmp_path):
    assert study.shown(SG13G2) == "tests/cases/prediction_check/sizing_sg13g2.json"
    assert study.shown(tmp_path / "sizing.json") == str(tmp_path / "sizing.json")


def test_sg13g2_decks(sg13g2_limits, tmp_path):
    sizing = sg13g2()
    variants = study.ladder_variants(sizing)
    design = study.signoff_root(study.kit_files("sg13g2"), sizing, SG13G2, tmp_path / "root")
    batch = Recorder(tmp_path)
    with pytest.raises(Stop):
        study.simulate(batch, sg13g2_limits, sizing, sizing, variants, design)
    decks = {key: deck for key, deck, figures in batch.jobs}
    assert len(decks) == study.SG13G2_RUNS

    # every deck on the kit's own models, no SKY130 line
    for key, deck in decks.items():
        corner = key[0] if key[0] in study.CORNERS else "tt"
        assert f"cornerMOShv.lib mos_{corner}\n" in deck and "sky130" not in deck, key
        assert "sg13_hv_pmos" in deck and ("rppd" in deck) == (key[1] != "refpad" and "refpad" not in key[1]), key

    # sign-off's counterpart reads the files that sign-off reads, the same netlists as the base
    for corner in study.CORNERS:
        edge, signoff = decks[(corner, "edge")], decks[(corner, "design edge")]
        assert [line for line in edge.split("\n")[1:] if line] == [line for line in signoff.split("\n")[1:] if line]
    assert "l=2.325u" not in decks[("tt", "edge")]
    assert decks[("n ladder / 8", "edge")] != decks[("tt", "edge")]


@pytest.mark.parametrize("returncode, stdout, stderr, accepted", [
    (1, "row rise_ns, missed on the schematic: 6.48 ns (at most 5) at tt\nNot a sign-off.\n", "", True),
    (0, "row rise_ns, met on the schematic\n", "", False),
    (1, "row rise_ns, met on the schematic\n", "", False),
    (1, "row rise_ns, missed on the schematic\n", "ngspice crashed\n", False),
    (1, "row rise_ns, missed on the schematic\nrow fall_ns, failed: no value\n", "", False),
    (2, "row rise_ns, missed on the schematic\n", "", False),
])
def test_only_missed_rows(returncode, stdout, stderr, accepted):
    assert study.only_missed_rows(returncode, stdout, stderr) is accepted


# --------------------------------------------------------------------------
# SG13G2 runs
# --------------------------------------------------------------------------

@pytest.mark.slow
def test_sg13g2_model_against_one_edge_run(sg13g2_limits, tmp_path):
    sizing = study.variant(sg13g2(), "n ladder / 8", study.ladder_variants(sg13g2()))
    lines = study.edge_lines(sizing, study.edge_cell(), committed=False)
    deck = study.edge_deck(sg13g2_limits, "tt", lines, "prediction_check test edge, tt")
    batch = ngspice.Batch(tmp_path / "bench", 1, 1, kit="sg13g2")
    (key, simulated), = batch.run([("edge", deck, study.EDGES)])
    assert not isinstance(simulated, Exception), simulated

    model.clear_cache()
    runner = ngspice.Batch(tmp_path / "model", 1, 4, kit="sg13g2")
    predicted = model.predict(sizing, sg13g2_limits, "tt", runner)
    for figure in study.EDGES:
        found = study.trials(predicted, simulated, figure, study.JUDGED[figure])
        assert study.caught(found, study.SG13G2_BOUND) == {"holds": True, "doubled": True, "halved": True,
                                                           "swapped": True}, figure
