# ------------------------------------------------------------------------------
# test_loop.py   sizing loop: space, cost, search and command
# ------------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import pytest

from plumbdelay.cells import delaycell
from plumbdelay.loop import __main__ as command
from plumbdelay.loop import cost, evaluate, search, space
from plumbdelay.loop.space import Coordinate, LoopError, Settings

ROOT     = Path(__file__).parents[1]
CASES    = Path(__file__).parent / "cases" / "loop"
SIZES    = ROOT / "cells" / "pd_dlys_1.toml"
ROWS     = cost.rows("pd_dlys_1", [ROOT / "signoff" / "plumb.limits.toml", ROOT / "signoff" / "plumb.toml"])
SETTINGS = Settings((500.0, 600.0), {name: 1.0 for name in space.WEIGHTS})

# Figures of the start as the loop read them on the extracted pd_dlys_1
START = {
    "pair.delay_ps": 550.28, "pair.mismatch_ps": 0.0016, "pair_load.loaded_mismatch_ps": 1.87,
    "sens.trim_pct": 13.73, "sens.vdd_sens_pct": -1.75, "sens.vbn_sens_ps": -0.79, "sens.body_ua": 0.0003,
    "energy.energy_fj": 38.07, "pattern.spread_ps": 0.0004,
}


def judged(area=109.67, **moved):
    """A candidate with the start's figures at both corners, some moved (NAME or NAME_CORNER)."""
    figures = {corner: dict(START) for corner in cost.CORNERS}
    for key, value in moved.items():
        name, _, corner = key.rpartition("_")
        corners = [corner] if corner in cost.CORNERS else list(cost.CORNERS)
        name = name if corner in cost.CORNERS else key
        for each in corners:
            figures[each][name.replace("__", ".")] = value
    return cost.Judged(figures, area)


def ranked(item, start=None):
    return cost.judge(item, ROWS, SETTINGS, start)


START_JUDGED = ranked(judged())


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def test_rows_hold_every_specification_figure_of_the_cell():
    names = {row.name for row in ROWS}
    assert {"pair_match_dlys", "loaded_match_dlys", "trim_range_dlys", "pattern_spread_dlys",
            "supply_sens_dlys", "body_current_dlys"} <= names
    assert not any(name.endswith("_dlyl") for name in names)


def test_rows_of_a_cell_with_no_rows_fail():
    with pytest.raises(LoopError, match="no specification row"):
        cost.rows("pd_nokit_1", [ROOT / "signoff" / "plumb.limits.toml"])


def test_rows_from_a_missing_file_fail(tmp_path):
    with pytest.raises(LoopError, match="no specification file"):
        cost.rows("pd_dlys_1", [tmp_path / "none.toml"])


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def test_start_is_kept_and_ranks_on_its_weighted_sum():
    assert START_JUDGED.kept and START_JUDGED.misses == []
    # Each normalised term of the start is 1, and the mismatch term is 1.87 / 2
    assert START_JUDGED.weighted == pytest.approx(4 + 1.87 / 2)
    assert START_JUDGED.key == (0, 0, 0.0, 0.0, pytest.approx(4.935))


def test_weighted_sum_by_hand():
    item = ranked(judged(sens__vdd_sens_pct=-1.4, energy__energy_fj=30.456, area=131.604), START_JUDGED)
    # vdd 1.4 / 1.75, vbn 1, mismatch 1.87 / 2, energy 0.8, area 1.2
    assert item.weighted == pytest.approx(0.8 + 1 + 0.935 + 0.8 + 1.2)


@pytest.mark.parametrize("trim, kept", [(10.0, True), (9.99, False)])
def test_trim_just_short_is_not_judged(trim, kept):
    item = ranked(judged(sens__trim_pct_ss=trim))
    assert item.kept is kept
    assert kept or "trim_range_dlys at ss" in item.reason


@pytest.mark.parametrize("delay, kept", [(500.0, True), (499.9, False), (600.0, True), (600.1, False)])
def test_delay_just_outside_the_band_is_not_judged(delay, kept):
    item = ranked(judged(pair__delay_ps_tt=delay))
    assert item.kept is kept
    assert kept or "outside the band" in item.reason


@pytest.mark.parametrize("value, missed", [(2.0, False), (2.001, True)])
def test_mismatch_just_past_its_limit_misses_the_first_tier(value, missed):
    item = ranked(judged(pair_load__loaded_mismatch_ps_ss=value))
    assert item.kept
    assert (item.key[1] == 1) is missed
    assert bool(item.misses) is missed


def test_not_finite_figure_is_not_judged():
    item = ranked(judged(sens__vdd_sens_pct_tt=math.nan))
    assert not item.kept and "sens.vdd_sens_pct at tt is nan" in item.reason


def test_missing_figure_is_not_judged():
    item = judged()
    del item.figures["ss"]["pattern.spread_ps"]
    assert "no figure pattern.spread_ps at ss" in ranked(item).reason


def test_failed_measure_keeps_its_reason():
    item = judged()
    item.reason = "sens at ss: error: measure trim_pct failed"
    assert ranked(item).reason == "sens at ss: error: measure trim_pct failed"
    assert not cost.better(item, START_JUDGED)


def test_start_with_zero_mismatch_still_normalises():
    start = ranked(judged(pair__mismatch_ps=0.0, pair_load__loaded_mismatch_ps=0.0))
    item = ranked(judged(pair_load__loaded_mismatch_ps=1.0), start)
    assert math.isfinite(item.weighted)
    assert item.first == pytest.approx(0.5)


def test_start_with_zero_supply_sensitivity_fails():
    with pytest.raises(LoopError, match="vdd_sens is 0"):
        ranked(judged(sens__vdd_sens_pct=0.0))


def test_rejected_start_fails():
    start = judged()
    start.reason = "lvs: sizes differ"
    with pytest.raises(LoopError, match="start cannot be judged"):
        cost.scale(start)


# ------------------------------------------------------------------------------
# Ranking in both orders
# ------------------------------------------------------------------------------

def both_orders(first, second):
    return cost.best([first, second]), cost.best([second, first])


# A start that misses every row by far, so that no candidate below is worse than it
POOR = ranked(judged(pair__mismatch_ps=3.0, pair_load__loaded_mismatch_ps=3.0, sens__vdd_sens_pct=-2.8,
                     pattern__spread_ps=70.0))


def test_meeting_mismatch_beats_a_better_weighted_sum():
    # P at 1.9 ps with the start's other figures against Q at 2.4 ps with better ones
    p = ranked(judged(pair_load__loaded_mismatch_ps=1.9), POOR)
    q = ranked(judged(pair_load__loaded_mismatch_ps=2.4, sens__vdd_sens_pct=-1.66, energy__energy_fj=34.3,
                      area=96.5), POOR)
    assert not p.worse and not q.worse and q.weighted < p.weighted
    assert both_orders(p, q) == (p, p)


def test_first_tier_beats_second_tier_excess():
    # E3.10 meets mismatch and misses supply and pattern by far; E3.11 misses mismatch at ss
    e310 = ranked(judged(sens__vdd_sens_pct_tt=-2.41, sens__vdd_sens_pct_ss=-2.67,
                         pattern__spread_ps_tt=17.5, pattern__spread_ps_ss=67.2), POOR)
    e311 = ranked(judged(pair__mismatch_ps_ss=2.8, pair_load__loaded_mismatch_ps_ss=1.9), POOR)
    assert not e310.worse and not e311.worse and e310.second > 30
    assert both_orders(e310, e311) == (e310, e310)


def test_smaller_mismatch_wins_among_misses():
    low = ranked(judged(pair_load__loaded_mismatch_ps_ss=2.2), POOR)
    high = ranked(judged(pair_load__loaded_mismatch_ps_ss=2.6, energy__energy_fj=20.0), POOR)
    assert both_orders(low, high) == (low, low)


def test_back_gate_sensitivity_breaks_a_tie():
    less = ranked(judged(sens__vbn_sens_ps=-0.5), START_JUDGED)
    more = ranked(judged(sens__vbn_sens_ps=-1.0), START_JUDGED)
    assert both_orders(less, more) == (less, less)


def test_worse_than_the_start_ranks_after_it():
    # Better on every cost term, but 0.2 points of trim below the start at tt
    item = ranked(judged(sens__trim_pct_tt=13.53, energy__energy_fj=20.0, area=90.0), START_JUDGED)
    assert item.worse == ["trim_range_dlys at tt"]
    assert item.weighted < START_JUDGED.weighted
    assert both_orders(item, START_JUDGED) == (START_JUDGED, START_JUDGED)


def test_worse_takes_each_sense():
    trim, supply, spread = (cost.row_of(ROWS, name) for name in ("sens.trim_pct", "sens.vdd_sens_pct",
                                                                 "pattern.spread_ps"))
    assert trim.worse(13.0, 13.7) and not trim.worse(13.7, 13.0)
    assert supply.worse(-1.9, -1.8) and supply.worse(1.9, -1.8) and not supply.worse(-1.7, -1.8)
    assert spread.worse(0.02, 0.01) and not spread.worse(0.0004, 0.001)


def test_tie_keeps_the_first():
    first, second = ranked(judged(), START_JUDGED), ranked(judged(), START_JUDGED)
    assert cost.best([first, second]) is first
    assert cost.best([second, first]) is second


def test_best_of_none_kept_is_none():
    item = judged()
    item.reason = "drc: CntB.b"
    assert cost.best([item]) is None


# ------------------------------------------------------------------------------
# Search on an analytic cost
# ------------------------------------------------------------------------------

GRID = [
    Coordinate("x", ("x",), tuple(round(0.1 * k, 2) for k in range(21)), 2, 2),
    Coordinate("y", ("y",), tuple(round(0.1 * k, 2) for k in range(31)), 25, 2),
]


def bowl(points):
    """Energy rises as a bowl about x = 1.3, y = 0.7; every specification figure stays the start's."""
    found = []
    for point in points:
        x, y = (item.levels[index] for item, index in zip(GRID, point))
        found.append(ranked(judged(energy__energy_fj=38.07 * (1 + (x - 1.3) ** 2 + (y - 0.7) ** 2)), START_JUDGED))
    return found


def test_search_finds_the_known_optimum():
    log, converged = search.search(GRID, bowl, 200, seed=7, batch=3)
    best = cost.best([entry.judged for entry in log])
    winner = next(entry for entry in log if entry.judged is best)
    assert [item.levels[index] for item, index in zip(GRID, winner.point)] == [1.3, 0.7]
    assert converged and len(log) < 200


VALLEY = [Coordinate(name, (name,), tuple(round(0.1 * k, 2) for k in range(31)), 10, 2) for name in ("x", "y")]


def valley(points):
    """A narrow valley along x = y down to x = y = 1.5; no single coordinate's step leaves (1, 1) downhill."""
    found = []
    for point in points:
        x, y = (item.levels[index] for item, index in zip(VALLEY, point))
        found.append(ranked(judged(energy__energy_fj=38.07 * (1 + 100 * (x - y) ** 2 + (x + y - 3) ** 2)),
                            START_JUDGED))
    return found


def test_search_follows_a_valley_by_pairs():
    log, converged = search.search(VALLEY, valley, 300, seed=5, batch=4)
    best = cost.best([entry.judged for entry in log])
    point = next(entry.point for entry in log if entry.judged is best)
    assert [item.levels[index] for item, index in zip(VALLEY, point)] == [1.5, 1.5]
    assert converged


def test_search_stops_at_its_count():
    log, converged = search.search(GRID, bowl, 5, seed=7, batch=3)
    assert len(log) == 5 and not converged
    assert log[0].point == (2, 25)


def test_search_repeats_with_its_seed():
    first, _ = search.search(GRID, bowl, 12, seed=3, batch=2)
    second, _ = search.search(GRID, bowl, 12, seed=3, batch=2)
    assert [entry.point for entry in first] == [entry.point for entry in second]


def test_search_never_evaluates_a_point_twice():
    log, _ = search.search(GRID, bowl, 200, seed=7, batch=3)
    points = [entry.point for entry in log]
    assert len(points) == len(set(points))


def test_search_with_a_rejected_start_fails():
    def rejected(points):
        found = bowl(points)
        found[0].reason = "lvs: no match"
        return found
    with pytest.raises(LoopError, match="start cannot be judged"):
        search.search(GRID, rejected, 10, seed=1, batch=2)


def test_search_of_no_evaluation_fails():
    with pytest.raises(LoopError, match="0 evaluations"):
        search.search(GRID, bowl, 0, seed=1, batch=2)


# ------------------------------------------------------------------------------
# Space and sizes files
# ------------------------------------------------------------------------------

def start_data():
    return tomllib.loads(SIZES.read_text())


def test_space_of_pd_dlys_1_starts_at_its_sizes():
    coordinates, settings = space.read(start_data(), "pd_dlys_1")
    moved = space.changes(coordinates, space.start(coordinates))
    assert moved["starved.stage.2.n.w"] == 0.5 and moved["starved.degeneration.bars"] == 1
    assert settings.band_ps == (500.0, 600.0)


def test_rewrite_moves_only_the_named_values():
    text = SIZES.read_text()
    after = space.rewrite(text, {"starved.stage.1.n.w": 0.55, "output.1.wp": 2.5, "starved.degeneration.bars": 3,
                                 "vbn_forward": 0.5})
    data = tomllib.loads(after)
    assert data["starved"]["stage"][1]["n"]["w"] == 0.55
    assert data["starved"]["stage"][0]["n"]["w"] == 0.5
    assert data["output"][1]["wp"] == 2.5 and data["starved"]["degeneration"]["bars"] == 3
    assert [line for line in after.splitlines() if line.startswith("#")] == \
           [line for line in text.splitlines() if line.startswith("#")]


def test_rewrite_of_a_missing_key_fails():
    with pytest.raises(LoopError):
        space.rewrite(SIZES.read_text(), {"starved.stage.1.p.l": 0.2})


def test_rewrite_of_garbled_text_fails():
    with pytest.raises(LoopError, match="garbled"):
        space.rewrite((CASES / "garbled.toml").read_text(), {"name": 1})


def test_keys_moved_together_must_start_equal():
    with pytest.raises(LoopError, match="unequal values"):
        space.read(tomllib.loads((CASES / "unequal.toml").read_text()), "unequal")


@pytest.mark.parametrize("change, message", [
    ({"band_ps": [600, 500]}, "band_ps"),
    ({"weights": {"vdd_sens": 1}}, "weights"),
    ({"size": []}, "no \\[\\[loop.size\\]\\]"),
])
def test_garbled_loop_table_fails(change, message):
    data = start_data()
    data["loop"] |= change
    with pytest.raises(LoopError, match=message):
        space.read(data, "pd_dlys_1")


def test_start_off_its_levels_fails():
    data = start_data()
    data["loop"]["size"][-1]["levels"] = [3, 5]
    with pytest.raises(LoopError, match="none of its levels"):
        space.read(data, "pd_dlys_1")


def test_grid_levels_stay_inside_their_bounds():
    found = space.grid_levels("x", 0.25, {"least": 0.13, "most": 0.45, "step": 0.04})
    assert found[0] == 0.13 and found[-1] == 0.45 and 0.25 in found


def test_winner_text_takes_the_forward_end_and_delay():
    coordinates, _ = space.read(start_data(), "pd_dlys_1")
    point = space.start(coordinates)
    entry = search.Evaluation(3, 1, point, judged(pair__delay_ps_tt=561.6))
    entry.judged.figures["cell"] = {"vbn_forward": 0.5}
    text = command.winner_text(SIZES.read_text(), coordinates, entry)
    data = tomllib.loads(text)
    assert data["vbn_forward"] == 0.5 and data["pair_delay_tt_ps"] == 562
    lines = text.splitlines()
    assert lines[0].startswith("# ---") and lines[2].startswith("# ---") and command.NOTE in lines
    assert command.winner_text(text, coordinates, entry) == text


# ------------------------------------------------------------------------------
# signoff's answers
# ------------------------------------------------------------------------------

def test_extract_verdict_reads_wrote_and_fail():
    assert evaluate.extract_verdict("wrote build/x/pd_dlys_1.spice\n", "pd_dlys_1") == \
           (Path("build/x/pd_dlys_1.spice"), "")
    assert evaluate.extract_verdict("FAIL  pd_dlys_1: sizes differ\n", "pd_dlys_1") == (None, "sizes differ")
    assert evaluate.extract_verdict("", "pd_dlys_1") == (None, "signoff extract gave no verdict")


def test_drc_verdict_reads_the_cell_items(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"checks": {"drc": {"items": [{"name": "pd_inv_1", "status": "fail", "text": "x"},'
                      '{"name": "pd_dlys_1/CntB.b", "status": "fail", "text": "KLayout: 2"}]}}}')
    assert evaluate.drc_verdict(report, "pd_dlys_1") == "pd_dlys_1/CntB.b KLayout: 2"
    report.write_text('{"checks": {"drc": {"items": [{"name": "pd_dlys_1", "status": "pass", "text": ""}]}}}')
    assert evaluate.drc_verdict(report, "pd_dlys_1") == ""
    report.write_text('{"checks": {"drc": {"items": []}}}')
    assert "no item" in evaluate.drc_verdict(report, "pd_dlys_1")


@pytest.mark.parametrize("text", [None, "{", '{"checks": {}}'])
def test_drc_verdict_of_a_missing_or_garbled_report_rejects(tmp_path, text):
    report = tmp_path / "report.json"
    if text is not None:
        report.write_text(text)
    with pytest.raises(evaluate.Rejected, match="drc"):
        evaluate.drc_verdict(report, "pd_dlys_1")


def test_area_of_the_start_by_hand(tmp_path):
    spec = delaycell.read_sizes(SIZES)
    delaycell.write(spec, tmp_path / "pd_dlys_1.gds")
    width, height = evaluate.outline(tmp_path / "pd_dlys_1.gds", "pd_dlys_1")
    assert width * height == pytest.approx(34 * 0.48 * 6.72)


def test_degeneration_by_hand():
    # Three bars of 0.5 by 1.0 um: 3 (7 + 9) / 0.51 ohm
    spec = {"starved": {"degeneration": {"w": 0.5, "l": 1.0, "bars": 3}}}
    assert evaluate.Evaluator.degeneration(spec) == pytest.approx(3 * 16 / 0.51)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert command.main(["pd_dlys_1", "--evaluations", "2", "--seed", "1", "--out", str(tmp_path / "out"),
                         "--log", str(tmp_path / "log.csv"), "--winner", str(tmp_path / "w.toml")]) == 1
    assert "not on PATH" in capsys.readouterr().err
    assert not (tmp_path / "log.csv").exists()


@pytest.mark.parametrize("case, message", [("garbled.toml", "garbled TOML"), ("none.toml", "no sizes file")])
def test_garbled_or_missing_sizes_file_fails(tmp_path, capsys, case, message):
    assert command.main(["pd_dlys_1", "--evaluations", "2", "--seed", "1", "--sizes", str(CASES / case),
                         "--out", str(tmp_path / "out"), "--log", str(tmp_path / "log.csv"),
                         "--winner", str(tmp_path / "w.toml")]) == 1
    assert message in capsys.readouterr().err
