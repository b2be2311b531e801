# ==========================================================================
# test_widths.py  least widths, search room and predriver taper
# ==========================================================================

import dataclasses
import json
import math
import os

import pytest

from saaslewpadsizer import model, netlist, optimise, paramnet, ranges, spec
from saaslewpadsizer.optimise import Candidate, OptimiseError
from test_optimise import CONFIG, FakeTools, full, no_model_runs_after_the_search, run_size, template  # noqa: F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEAVY = os.path.join(ROOT, "tests", "cases", "heavy_load")


def committed():
    with open(os.path.join(ROOT, "designs", "sky130", "sizing.json")) as handle:
        return json.load(handle)


def sized(segments, p_fingers, n_fingers):
    return Candidate(segments, p_fingers, n_fingers, 4.1, 4.85, 1).sizing(template())


# --------------------------------------------------------------------------
# Predriver taper
# --------------------------------------------------------------------------

def test_taper_keeps_the_form_at_the_committed_widths():
    sizing = committed()
    again = optimise.tapered(sizing)
    assert again["predriver"] == sizing["predriver"]
    assert (again["pull_up_um"], again["pull_down_um"]) == (sizing["pull_up_um"], sizing["pull_down_um"])


def test_last_stage_just_past_its_fanout_grows():
    # Wp = 270 um at fan-out 9 is exactly the form's 30 um pdrv; 280 um asks 31.1 um
    assert sized(2, 27, 10)["predriver"]["pdrv"] == {"p_um": 20.0, "n_um": 10.0}
    grown = sized(2, 28, 10)["predriver"]["pdrv"]
    assert grown == {"p_um": round(20 * 280 / 9 / 30, 2), "n_um": round(10 * 280 / 9 / 30, 2)}


def test_taper_by_hand_at_twice_the_width():
    sizing = sized(2, 54, 10)
    pull = round(270 / 68, 2)
    assert sizing["pull_up_um"] == pull
    assert sizing["pull_down_um"] == 1.0
    assert sizing["predriver"]["pdrv"] == {"p_um": 40.0, "n_um": 20.0}

    # pen drives pdrv's 60 um and two pull-ups at fan-out 4
    scale = (60 + 2 * pull) / 4 / 12
    assert sizing["predriver"]["pen"] == {"p_um": round(8 * scale, 2), "n_um": round(4 * scale, 2)}

    # the n side stays at its form: 100 / 9 = 11.1 um against ndrv's 18 um
    assert sizing["predriver"]["ndrv"] == {"p_um": 12.0, "n_um": 6.0}
    assert sizing["predriver"]["yb"] == {"p_um": 8.0, "n_um": 4.0}
    for stage in ("in1", "in2", "nand", "nor"):
        assert sizing["predriver"][stage] == template()["predriver"][stage]


def test_no_stage_past_the_sizing_check():
    most = optimise.stage_most_um("sky130")
    assert most == 200.0
    sizing = sized(8, 60, 60)
    for stage in sizing["predriver"].values():
        assert max(stage.values()) <= most
    assert optimise._scaled_stage({"p_um": 20.0, "n_um": 10.0}, 1e4, 9.0, most) == {"p_um": 200.0, "n_um": 100.0}
    assert optimise._scaled_stage({"p_um": 20.0, "n_um": 10.0}, 1e4, 9.0, 10.0) == {"p_um": 20.0, "n_um": 10.0}


def test_taper_of_an_unknown_kit_refused():
    sizing = dict(committed(), kit="nokit")
    with pytest.raises(optimise.OptimiseInputError, match="nokit"):
        optimise.tapered(sizing)


def test_tapered_widths_share_one_netlist_shape():
    sizings = [sized(2, 27, 10), sized(2, 60, 30)]
    assert sizings[0]["predriver"]["pdrv"] != sizings[1]["predriver"]["pdrv"]
    jobs = paramnet.bench_jobs(full(), "ss", "edge", sizings, 4)
    assert len(jobs) == 1 and jobs[0].count == 2
    assert "alterparam opt_pdrvp_w = 44.44" in jobs[0].text


# --------------------------------------------------------------------------
# Edge least on fakes
# --------------------------------------------------------------------------

class LoadTools(FakeTools):
    """Edges that fall with width: the fake's edges plus 300 ns um / Wp on the p side and
    60 / Wn on the n side, and the simulated ones `slower` times the model's."""

    def __init__(self, slower=1.0, **keywords):
        super().__init__(**keywords)
        self.slower = slower

    def load_edges(self, sizing, scale):
        found = FakeTools.edges(sizing)
        width = {side: sizing["segments"] * sizing[f"{kind}_segment"]["fingers"]
                 for side, kind in (("p", "pfet"), ("n", "nfet"))}
        found["rise_ns"] = (found["rise_ns"] + 300 / width["p"]) * scale
        found["tplh_ns"] = (found["tplh_ns"] + 300 / width["p"]) * scale
        found["fall_ns"] = (found["fall_ns"] + 60 / width["n"]) * scale
        return found

    def screen(self, sizing):
        return self.load_edges(sizing, 1.0)

    def bench(self, sizing, corner, bench):
        if bench == "edge":
            return {name: value for name, value in self.load_edges(sizing, self.slower).items()
                    if name in optimise.BENCHES["edge"]}
        return super().bench(sizing, corner, bench)


def fake_search(tools):
    search = optimise.Search(full(), template(), tools, 400, log=lambda text: None)
    search.decap_range()
    return search


def scanned_least(search, segments, side, floor):
    """Least fingers of one side at which the model holds its edge rows, by a scan from the
    floor with the other side at its floor."""
    other = "n" if side == "p" else "p"
    for count in range(floor[side], search.widest(side, segments) + 1):
        fingers = {side: count, other: floor[other]}
        probe = Candidate(segments, fingers["p"], fingers["n"], search.grid[0], search.grid[0], 1)
        if search.edge_passes(search.predict(probe), side):
            return count
    return None


def test_model_least_above_the_dc_least_where_the_edges_bind():
    search = fake_search(LoadTools())
    least, nowhere = search.edge_model_least(2, {"p": 12, "n": 5})

    # tplh 3.11 + 150 / p <= 6 / 1.3 needs p >= 99.6, fall 2.055 + 30 / n <= 5 / 1.3 needs n >= 16.7
    assert least == {"p": 100, "n": 17}
    assert least["p"] == scanned_least(search, 2, "p", {"p": 12, "n": 5})
    assert least["n"] == scanned_least(search, 2, "n", {"p": 12, "n": 5})


def test_model_least_is_the_floor_where_the_dc_rows_bind():
    search = fake_search(LoadTools())
    assert search.edge_model_least(2, {"p": 120, "n": 20}) == ({"p": 120, "n": 20}, set())


def test_edge_run_that_holds_keeps_the_model_least():
    tools = LoadTools()
    search = fake_search(tools)
    runs = tools.runs
    assert search.edge_least(2, {"p": 100, "n": 17}) == {"p": 100, "n": 17}
    assert tools.runs == runs + 1


def test_edge_run_that_misses_steps_up_on_the_scaled_model():
    tools = LoadTools(slower=1.05)
    search = fake_search(tools)
    runs = tools.runs
    found = search.edge_least(2, {"p": 100, "n": 17})

    # 1.05 (3.11 + 150 / p) <= 6 / 1.3 needs p >= 116.7, 1.05 (2.055 + 30 / n) <= 5 / 1.3 n >= 18.7
    assert found == {"p": 117, "n": 19}
    assert tools.runs == runs + 2
    assert len(search.widths[2]["edge_runs"]) == 2


class BowlTools(LoadTools):
    """tplh of the p side at bottom + (Wp - 100 um)^2 / 1000 ns over 3 ns, least at N x p = 100."""

    def __init__(self, bottom, **keywords):
        super().__init__(**keywords)
        self.bottom = bottom

    def load_edges(self, sizing, scale):
        found = super().load_edges(sizing, scale)
        width = sizing["segments"] * sizing["pfet_segment"]["fingers"]
        found["tplh_ns"] = (3 + self.bottom + (width - 100) ** 2 / 1e3) * scale
        found["rise_ns"] = 2.0 * scale
        return found


def test_model_least_on_a_bowl_is_its_first_holding_count():
    search = fake_search(BowlTools(0.5))
    least, nowhere = search.edge_model_least(2, {"p": 12, "n": 20})

    # 3.5 + (2p - 100)^2 / 1000 <= 6 / 1.3 holds from 2p = 100 - 33.4, p = 34
    assert least["p"] == 34 == scanned_least(search, 2, "p", {"p": 12, "n": 20})
    assert not nowhere


def test_a_bowl_above_the_row_holds_nowhere_and_runs_once():
    tools = BowlTools(1.7)
    search = fake_search(tools)
    least, nowhere = search.edge_model_least(2, {"p": 12, "n": 20})
    assert nowhere == {"p"}

    # the scan's count nearest the bottom at p = 50, among 12 and about a tenth more each step
    assert 45 <= least["p"] <= 55
    runs = tools.runs
    assert search.edge_least(2, least, nowhere) is None
    assert tools.runs == runs + 1
    assert "at no accepted width" in search.dropped[2]


def test_edge_run_that_misses_at_the_widest_drops_the_segment_count():
    tools = LoadTools(slower=3.0)
    search = fake_search(tools)
    widest = {side: search.widest(side, 2) for side in "pn"}
    assert search.edge_least(2, widest) is None
    assert "widest accepted" in search.dropped[2] and "rise_ns" in search.dropped[2]


def test_edge_least_within_its_stated_runs():
    tools = LoadTools(slower=1.8)
    search = fake_search(tools)
    search.widths[2] = {}
    runs = tools.runs
    search.edge_least(2, {"p": 20, "n": 5})
    assert tools.runs - runs <= optimise.EDGE_RUNS


def test_room_scales_with_the_least(tmp_path):
    out, sizing = run_size(tmp_path, LoadTools())
    widths = sizing["search"]["widths"]
    for segments, found in widths.items():
        if "least" not in found:
            continue
        for side in "pn":
            least = found["least"][side]
            room = (optimise.FINGER_ROOM if least == found["dc_least"][side]
                    else max(optimise.FINGER_ROOM, math.ceil(optimise.ROOM_SHARE * least)))
            assert found["top"][side] == min(found["widest"][side], least + room)
            assert found["least"][side] >= found["dc_least"][side]
    chosen = sizing["segments"]
    assert sizing["pfet_segment"]["fingers"] >= widths[str(chosen)]["least"]["p"]


@pytest.mark.parametrize("least, dc_least, room", [
    (26, 26, 2),            # the DC rows set it
    (27, 26, 7),            # the edge rows, just past the DC least
    (8, 4, 2),              # a quarter of 8 is under two fingers
    (9, 4, 3),
    (120, 30, 30),
])
def test_room_above_each_kind_of_least(least, dc_least, room):
    assert optimise.Search.room(least, dc_least) == room


def test_search_never_passes_the_widest(tmp_path):
    tools = LoadTools()
    out, sizing = run_size(tmp_path, tools)
    for bench, corner, text in tools.simulated:
        found = json.loads(text)
        for side, kind in (("p", "pfet"), ("n", "nfet")):
            assert found[f"{kind}_segment"]["fingers"] <= optimise.widest_fingers("sky130", side, 5.0,
                                                                                  found["segments"])


# --------------------------------------------------------------------------
# The error names what width could not mend
# --------------------------------------------------------------------------

def test_no_accepted_width_names_each_row_with_its_best_figure(tmp_path):
    with pytest.raises(OptimiseError) as raised:
        run_size(tmp_path, LoadTools(slower=3.0))
    text = str(raised.value)
    assert "no accepted width meets" in text
    assert "rise_ns" in text and "at ss" in text and "fall_ns" in text
    assert "vol_v" not in text and "voh_drop_v" not in text
    assert "N 2: the model scaled to the edge run at ss meets the n/p side's edge rows at no accepted width" in text
    assert not (tmp_path / "sizing.json").exists()


@pytest.mark.parametrize("values", [(6.0, 5.5), (5.5, 6.0)])
def test_best_figure_is_the_least_miss_in_either_order(values):
    search = fake_search(FakeTools())
    for index, value in enumerate(values):
        probe = Candidate(2, 10 + index, 4, 1.0, 1.0, 1)
        probe.runs[("ss", "edge")] = {"rise_ns": value, "fall_ns": 1.0, "tplh_ns": 1.0, "tphl_ns": 1.0}
        probe.runs[("ss", "dc")] = {"voh_drop_v": 0.1, "vol_v": 0.1}
        search.probes.append(probe)
    missed = search.width_misses()
    assert missed == ["rise_ns 5.5 at ss (at most 5 with the band 1.3)"]


def test_a_row_just_met_is_not_named():
    search = fake_search(FakeTools())
    probe = Candidate(2, 10, 4, 1.0, 1.0, 1)
    probe.runs[("ss", "edge")] = {"rise_ns": 5 / 1.3, "fall_ns": 1.0, "tplh_ns": 1.0, "tphl_ns": 1.0}
    probe.runs[("ss", "dc")] = {"voh_drop_v": 0.1, "vol_v": 0.1}
    search.probes.append(probe)
    assert search.width_misses() == []


def test_a_row_never_simulated_is_named():
    search = fake_search(FakeTools())
    probe = Candidate(2, 10, 4, 1.0, 1.0, 1)
    probe.runs[("ss", "edge")] = "ngspice: Timestep too small"
    search.probes.append(probe)
    assert "rise_ns (no simulated figure at ss)" in search.width_misses()


# --------------------------------------------------------------------------
# 30 pF on the model, with its own ngspice device runs
# --------------------------------------------------------------------------

def heavy(name):
    limits = spec.load(os.path.join(HEAVY, f"clkout_sky130_{name}.limits.toml"))
    return optimise.with_config_corners(limits, os.path.join(HEAVY, f"clkout_sky130_{name}.toml"))


@pytest.mark.parametrize("name, edges_bind", [("cload30p", True)])
def test_least_fingers_at_30_pf_at_or_above_the_edge_least_on_the_model(tmp_path, name, edges_bind):
    loaded = heavy(name)
    tools = optimise.Tools(loaded, tmp_path, 20, workers=2, log=lambda text: None)
    try:
        search = optimise.Search(loaded, template(), tools, 400, log=lambda text: None)
        tools.prepare_screen(template(), search.grid)

        # the committed DC least at 10 pF, which cload does not move
        floor = {"p": 27, "n": 10}
        least, nowhere = search.edge_model_least(2, floor)
        assert not nowhere
        for side in "pn":
            assert least[side] >= floor[side]
            assert least[side] == scanned_least(search, 2, side, floor)
        assert least["p"] > floor["p"]

        # just below the least the model misses rise or tplh with the 1.3 band, at it both hold
        probe = Candidate(2, least["p"] - 1, least["n"], search.grid[0], search.grid[0], 1)
        below = search.predict(probe)
        assert below["rise_ns"] * 1.3 > 5 or below["tplh_ns"] * 1.3 > 6
        probe.p_fingers = least["p"]
        at = search.predict(probe)
        assert at["rise_ns"] * 1.3 <= 5 and at["tplh_ns"] * 1.3 <= 6
    finally:
        model.clear_cache()


def test_the_heavy_cases_change_only_cload():
    base = optimise.with_config_corners(spec.load(os.path.join(ROOT, "signoff", "clkout_sky130.limits.toml")),
                                        CONFIG)
    for name, farads in (("cload30p", 30e-12), ("cload60p", 60e-12)):
        loaded = heavy(name)
        assert [corner.name for corner in loaded.corners] == [corner.name for corner in base.corners]
        for mine, theirs in zip(loaded.corners, base.corners):
            assert mine.params["cload"] == farads
            assert dict(mine.params, cload=None) == dict(theirs.params, cload=None)
            assert dataclasses.replace(mine, params={}) == dataclasses.replace(theirs, params={})
        assert loaded.rows == base.rows


def test_tapered_batch_equals_plain_runs(tmp_path):
    loaded = full()
    sizings = [sized(2, 27, 10), sized(2, 60, 30)]
    runner = paramnet.Runner(tmp_path, 3, 3, "sky130")
    jobs = paramnet.bench_jobs(loaded, "tt", "edge", sizings, 4)
    jobs += [paramnet.Job([index], paramnet.plain_deck(loaded, "tt", "edge", sizing), optimise.BENCHES["edge"])
             for index, sizing in enumerate(sizings)]
    (_, batched), (_, first), (_, second) = runner.run(jobs)
    for figure in optimise.BENCHES["edge"]:
        assert batched[0][figure] == pytest.approx(first[figure], rel=1e-6)
        assert batched[1][figure] == pytest.approx(second[figure], rel=1e-6)
    assert batched[0] != batched[1]


def test_size_refuses_a_form_outside_its_ranges(tmp_path):
    form = template()
    form["pfet_segment"]["finger_um"] = 1e6
    tools = FakeTools()
    with pytest.raises(netlist.SizingError, match="pfet_segment.finger_um"):
        optimise.size(spec.load(os.path.join(ROOT, "signoff", "clkout_sky130.limits.toml")), tmp_path / "sizing.json",
                      400, form, tools, log=lambda text: None, config=CONFIG)
    assert tools.runs == 0
    assert not (tmp_path / "sizing.json").exists()


@pytest.mark.xfail(strict=True, reason="listed miss: at 60 pF the model meets tplh_ns with its band at no accepted "
                                       "width at N = 2, because the shortest ladder's RC grows with the width")
def test_model_meets_the_edge_rows_at_60_pf(tmp_path):
    loaded = heavy("cload60p")
    tools = optimise.Tools(loaded, tmp_path, 20, workers=2, log=lambda text: None)
    try:
        search = optimise.Search(loaded, template(), tools, 400, log=lambda text: None)
        tools.prepare_screen(template(), search.grid)
        least, nowhere = search.edge_model_least(2, {"p": 27, "n": 10})
        assert not nowhere, least
    finally:
        model.clear_cache()


def test_sized_30_pf_case_at_or_above_its_least():
    with open(os.path.join(HEAVY, "cload30p_sizing.json")) as handle:
        sizing = json.load(handle)
    ranges.check_ranges(sizing)
    least = sizing["search"]["widths"][str(sizing["segments"])]
    assert sizing["pfet_segment"]["fingers"] >= least["least"]["p"] > least["dc_least"]["p"]
    assert sizing["nfet_segment"]["fingers"] >= least["least"]["n"] > least["dc_least"]["n"]
    assert sizing["predriver"] == optimise.tapered(sizing)["predriver"]
