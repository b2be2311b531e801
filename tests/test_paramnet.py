# ==========================================================================
# test_paramnet.py  parameterised netlists and batched decks
# ==========================================================================

import copy
import json
import os
import re

import pytest

from saaslewpadsizer import netlist, optimise, paramnet
from saaslewpadsizer.ngspice import BudgetError, RunError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "optimise")
EDGE = ("rise_ns", "fall_ns", "tplh_ns", "tphl_ns")


def template():
    with open(os.path.join(ROOT, "designs", "sky130", "sizing.json")) as handle:
        return json.load(handle)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def substituted(lines, values):
    """Lines with every {opt_name} replaced by its value, as ngspice reads them."""
    def value(match):
        return f"{values[match[1]]:g}"
    return [re.sub(r"\{(opt_\w+)\}", value, line) for line in lines]


# --------------------------------------------------------------------------
# Netlists
# --------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["slewpad", "refpad"])
def test_parameterised_cell_reads_back_as_the_plain_netlist(cell):
    sizing = template()
    plain = netlist.cell_lines(sizing, cell)
    lines, values = paramnet.parameterise(plain, paramnet.RULES[cell])
    assert values and all(name.startswith("opt_") for name in values)
    assert any("{opt_" in line for line in lines)

    # m= is left out of the plain netlist where it is 1
    back = [re.sub(r" m=1$", "", line) for line in substituted(lines, values)]
    assert back == plain


def test_segment_sizes_share_one_parameter():
    sizing = template()
    lines, values = paramnet.parameterise(netlist.cell_lines(sizing, "slewpad"), paramnet.RULES["slewpad"])
    stages = {f"opt_{stage}{side}_w": sizing["predriver"][stage][f"{side}_um"]
              for stage in ("pen", "pdrv", "yb", "ndrv") for side in "pn"}
    assert values == {"opt_pfingers": sizing["pfet_segment"]["fingers"],
                      "opt_nfingers": sizing["nfet_segment"]["fingers"],
                      "opt_pladder": sizing["p_ladder"]["resistor_um"],
                      "opt_nladder": sizing["n_ladder"]["resistor_um"],
                      "opt_pullup_w": sizing["pull_up_um"], "opt_pulldown_w": sizing["pull_down_um"], **stages}
    assert sum("m={opt_pfingers}" in line for line in lines) == sizing["segments"]
    assert sum("w={opt_pullup_w}" in line for line in lines) == sizing["segments"]


def test_unequal_values_on_one_parameter_refused():
    lines = ["Xmp1 PAD pg1 VDD VDD pfet w=5 l=0.5 m=12", "Xmp2 PAD pg2 VDD VDD pfet w=5 l=0.5 m=11"]
    with pytest.raises(paramnet.ParamError, match="opt_pfingers"):
        paramnet.parameterise(lines, paramnet.RULES["slewpad"])
    with pytest.raises(paramnet.ParamError, match="opt_pfingers"):
        paramnet.parameterise(lines[::-1], paramnet.RULES["slewpad"])


def test_missing_or_garbled_value_refused():
    with pytest.raises(paramnet.ParamError, match="no 'l='"):
        paramnet.parameterise(["Xrp1 pdrv pg1 VSS res w=0.35"], paramnet.RULES["slewpad"])
    with pytest.raises(paramnet.ParamError, match="not a number"):
        paramnet.parameterise(["Xrp1 pdrv pg1 VSS res l=2um"], paramnet.RULES["slewpad"])


def test_micrometre_suffix_carries_its_scale():
    lines, values = paramnet.parameterise(["Xrp1 pdrv pg1 VSS rppd w=0.5u l=2u b=0 m=1"], paramnet.RULES["slewpad"])
    assert lines == ["Xrp1 pdrv pg1 VSS rppd w=0.5u l={opt_pladder*1e-6} b=0 m=1"]
    assert values == {"opt_pladder": 2.0}


def test_clkout_joins_each_unit_through_a_resistor():
    lines = paramnet.clkout_lines(4)
    joins = [line for line in lines if line.startswith("Rjoin")]
    units = [line for line in lines if line.startswith("Xdecap")]
    assert len(joins) == len(units) == 4
    assert joins[2] == "Rjoin3 VDD unit3 {(opt_units >= 3) ? 1m : 1T}"
    assert not any(" m=" in line for line in units)
    for most in (0, True, 2.5):
        with pytest.raises(paramnet.ParamError):
            paramnet.clkout_lines(most)


def test_units_above_the_parameterised_clkout_refused():
    sizing = dict(template(), decap_tiles=9)
    with pytest.raises(paramnet.ParamError, match="9 decap units"):
        paramnet.cells(sizing, ("slewpad", "decapunit", "clkout"), 8)
    _, values = paramnet.cells(sizing, ("slewpad", "decapunit", "clkout"), 9)
    assert values["opt_units"] == 9


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def test_deck_steps_each_candidate_after_the_first():
    body, control = paramnet.bench_body("dc")
    first = {"opt_a": 1.0, "opt_b": 2.0}
    text = paramnet.deck("test", "* header", "* cells", body, control, [first, {"opt_a": 3.0, "opt_b": 2.0}])
    assert ".param opt_a=1" in text and ".param opt_b=2" in text
    assert text.count("alterparam") == 2 and "alterparam opt_a = 3" in text
    assert text.count("reset") == 1
    assert text.count("destroy all") == 2
    assert text.count(".control") == 1 and text.count(".endc") == 1
    assert len(re.findall(r"^\.end\s*$", text, re.M)) == 1
    assert text.count("set num_threads=1") == 1
    assert text.index(f"echo {paramnet.MARK} 2") < text.index("alterparam opt_a = 3")


def test_deck_refuses_candidates_over_other_parameters():
    body, control = paramnet.bench_body("dc")
    with pytest.raises(paramnet.ParamError, match="same parameters"):
        paramnet.deck("test", "", "", body, control, [{"opt_a": 1.0}, {"opt_b": 1.0}])
    with pytest.raises(paramnet.ParamError, match="at least one"):
        paramnet.deck("test", "", "", body, control, [])


def test_split_keeps_each_candidate_apart():
    found = paramnet.split(case("batch_edge.txt"), 4, EDGE)
    assert found[0] == {"rise_ns": 2.641786, "fall_ns": 2.60815, "tplh_ns": 3.614751, "tphl_ns": 3.646739}
    assert isinstance(found[1], RunError) and "candidate 2" in str(found[1])
    assert isinstance(found[2], RunError) and "finite" in str(found[2])
    assert isinstance(found[3], RunError) and "fall_ns" in str(found[3])


def test_split_fails_every_candidate_of_a_broken_deck():
    with pytest.raises(RunError, match="unknown subckt"):
        paramnet.split(case("batch_deck_error.txt"), 4, EDGE)
    with pytest.raises(RunError, match="marks 1, 2, 3"):
        paramnet.split(case("batch_cut.txt"), 4, EDGE)
    with pytest.raises(RunError, match="for 3 candidates"):
        paramnet.split(case("batch_edge.txt"), 3, EDGE)


def test_runner_refuses_runs_past_its_bound(tmp_path):
    runner = paramnet.Runner(tmp_path, 1, 2, None)
    jobs = [paramnet.Job(index, "* never run", ("x",)) for index in range(3)]
    with pytest.raises(BudgetError, match="bound of 2"):
        runner.run(jobs)
    assert runner.runs == 0
    assert not list(tmp_path.iterdir())


# --------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------

RC_BODY = """v1 a 0 pulse(0 1 10n 1n 1n 1 2)
r1 a b {opt_r}
c1 b 0 1n
"""
RC_CONTROL = ["tran 10n 5u", "meas tran tcross when v(b)=0.5", "let tcross_ns = tcross*1e9", "print tcross_ns"]


def test_failed_measure_fails_its_candidate_alone(tmp_path):
    candidates = [{"opt_r": 1e3}, {"opt_r": 1e8}, {"opt_r": 2e3}]
    text = paramnet.deck("rc batch", "", "", RC_BODY, RC_CONTROL, candidates)
    lines = []
    runner = paramnet.Runner(tmp_path, 1, 5, None, lines.append)
    ((_, found),) = runner.run([paramnet.Job("rc", text, ("tcross_ns",), 3)], ["rc at tt, test: 3 candidates"])
    assert found[0]["tcross_ns"] == pytest.approx(703.6, rel=1e-3)
    assert isinstance(found[1], RunError) and "candidate 2" in str(found[1])
    assert found[2]["tcross_ns"] == pytest.approx(2 * 703.6 - 10.5, rel=2e-3)
    assert runner.runs == 1 and runner.failed == 0 and runner.failed_candidates == 1
    assert lines == ["rc at tt, test: 3 candidates, run 1 of 5"]


def test_batched_figures_equal_single_runs(tmp_path, limits):
    full = optimise.with_config_corners(limits, os.path.join(ROOT, "signoff", "clkout_sky130.toml"))
    first = dict(copy.deepcopy(template()), decap_tiles=1)
    second = copy.deepcopy(template())
    second["decap_tiles"] = 3
    second["pfet_segment"]["fingers"] = 10
    runner = paramnet.Runner(tmp_path, 3, 10, "sky130")
    for bench in ("dc", "pdn"):
        jobs = paramnet.bench_jobs(full, "tt", bench, [first, second], 8)
        assert len(jobs) == 1
        jobs += [paramnet.Job([index], paramnet.plain_deck(full, "tt", bench, sizing), optimise.BENCHES[bench])
                 for index, sizing in enumerate((first, second))]
        (_, batched), (_, alone_first), (_, alone_second) = runner.run(jobs)
        for figure in optimise.BENCHES[bench]:
            assert batched[0][figure] == pytest.approx(alone_first[figure], rel=1e-6)
            assert batched[1][figure] == pytest.approx(alone_second[figure], rel=1e-6)
        assert batched[0] != batched[1]


# --------------------------------------------------------------------------
# Ladder Cf as a search variable
# --------------------------------------------------------------------------

def searched(cf_ff):
    sizing = copy.deepcopy(template())
    sizing["n_ladder"]["cf_fF"] = cf_ff
    sizing["n_ladder"]["cf_searched"] = True
    return sizing


def test_searched_cf_shares_one_shape():
    drawn = sorted(netlist.cf_drawn("sky130"))
    texts = {paramnet.cells(searched(value), ["slewpad"], 8)[0] for value in drawn}
    assert len(texts) == 1
    values = [paramnet.cells(searched(value), ["slewpad"], 8)[1]["opt_ncf"] for value in drawn]
    assert values == [0.0] + list(netlist.CF_SIDES_UM["sky130"])
    text = texts.pop()
    segments = template()["segments"]
    assert len(re.findall(r"(?m)^Rcfn\d+ ng\d+ cfn\d+_join \{\(opt_ncf > 0\) \? 1m : 1T\}$", text)) == segments
    assert len(re.findall(r"(?m)^Xcfn\d+ cfn\d+_join VSS sky130_fd_pr__cap_mim_m3_1 w=\{max\(opt_ncf, 2\)\}", text)) \
        == segments
    assert "Xcfp" not in text


def test_searched_cf_batch_equals_plain_runs(tmp_path, limits):
    # a zero Cf joined through 1 TOhm and a 75.6 fF one through 1 mOhm, against netlists without
    # and with the MIM itself
    full = optimise.with_config_corners(limits, os.path.join(ROOT, "signoff", "clkout_sky130.toml"))
    first, second = searched(0.0), searched(75.6)
    runner = paramnet.Runner(tmp_path, 3, 10, "sky130")
    jobs = paramnet.bench_jobs(full, "tt", "edge", [first, second], 8)
    assert len(jobs) == 1
    jobs += [paramnet.Job([index], paramnet.plain_deck(full, "tt", "edge", sizing), optimise.BENCHES["edge"])
             for index, sizing in enumerate((first, second))]
    (_, batched), (_, alone_first), (_, alone_second) = runner.run(jobs)
    for figure in EDGE:
        assert batched[0][figure] == pytest.approx(alone_first[figure], rel=1e-4)
        assert batched[1][figure] == pytest.approx(alone_second[figure], rel=1e-4)
    assert batched[1]["fall_ns"] > batched[0]["fall_ns"]
