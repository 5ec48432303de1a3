# ------------------------------------------------------------------------------
# test_loop.py   sizing loop: space, cost, search and command
# ------------------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path

import pytest

from plumbdelay.cells import delaycell
from plumbdelay.loop import __main__ as command
from plumbdelay.loop import cost, evaluate, log, search, space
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


def test_excess_past_a_maximum_by_hand():
    assert cost.row_of(ROWS, "pattern.spread_ps").excess(3.0) == pytest.approx(0.5)
    assert cost.row_of(ROWS, "pattern.spread_ps").excess(2.0) == 0.0
    assert cost.row_of(ROWS, "sens.vdd_sens_pct").excess(-2.5) == pytest.approx(0.25)


@pytest.mark.parametrize("tt, ss", [(-1.4, -2.0), (-2.0, -1.4), (2.0, -1.4)])
def test_worst_over_corners_of_either_size_and_sign(tt, ss):
    item = judged(sens__vdd_sens_pct_tt=tt, sens__vdd_sens_pct_ss=ss)
    assert cost.worst(item.figures, "sens.vdd_sens_pct") == 2.0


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


# A start that misses the mismatch, supply and pattern rows by far, so that no candidate below
# loses a row that it meets
POOR = ranked(judged(pair__mismatch_ps=3.0, pair_load__loaded_mismatch_ps=3.0, sens__vdd_sens_pct=-2.8,
                     pattern__spread_ps=70.0))


def test_meeting_mismatch_beats_a_better_weighted_sum():
    # P at 1.9 ps with the start's other figures against Q at 2.4 ps with better ones
    p = ranked(judged(pair_load__loaded_mismatch_ps=1.9), POOR)
    q = ranked(judged(pair_load__loaded_mismatch_ps=2.4, sens__vdd_sens_pct=-1.66, energy__energy_fj=34.3,
                      area=96.5), POOR)
    assert not p.lost and not q.lost and q.weighted < p.weighted
    assert both_orders(p, q) == (p, p)


def test_first_tier_beats_second_tier_excess():
    # E3.10 meets mismatch and misses supply and pattern by far; E3.11 misses mismatch at ss
    e310 = ranked(judged(sens__vdd_sens_pct_tt=-2.41, sens__vdd_sens_pct_ss=-2.67,
                         pattern__spread_ps_tt=17.5, pattern__spread_ps_ss=67.2), POOR)
    e311 = ranked(judged(pair__mismatch_ps_ss=2.8, pair_load__loaded_mismatch_ps_ss=1.9), POOR)
    assert not e310.lost and not e311.lost and e310.second > 30
    assert both_orders(e310, e311) == (e310, e310)


def test_smaller_mismatch_wins_among_misses():
    low = ranked(judged(pair_load__loaded_mismatch_ps_ss=2.2), POOR)
    high = ranked(judged(pair_load__loaded_mismatch_ps_ss=2.6, energy__energy_fj=20.0), POOR)
    assert both_orders(low, high) == (low, low)


def test_back_gate_sensitivity_breaks_a_tie():
    less = ranked(judged(sens__vbn_sens_ps=-0.5), START_JUDGED)
    more = ranked(judged(sens__vbn_sens_ps=-1.0), START_JUDGED)
    assert both_orders(less, more) == (less, less)


def test_losing_a_met_row_ranks_after_the_start():
    # Better on every cost term, but the pattern row that the start meets at ss is missed
    item = ranked(judged(pattern__spread_ps_ss=2.0001, energy__energy_fj=20.0, area=90.0), START_JUDGED)
    assert item.lost == ["pattern_spread_dlys at ss"]
    assert item.weighted < START_JUDGED.weighted
    assert both_orders(item, START_JUDGED) == (START_JUDGED, START_JUDGED)


@pytest.mark.parametrize("spread, lost", [(2.0, False), (2.00004, False), (2.0001, True)])
def test_row_lost_just_past_its_limit_as_logged(spread, lost):
    # Figures are judged to the log's four decimals, so 2.00004 ps reads 2.0000
    item = ranked(judged(pattern__spread_ps_ss=spread), START_JUDGED)
    assert bool(item.lost) is lost


def test_figures_trade_inside_met_rows():
    # Design review finding 34: evaluation 5 of the full run, 0.01 to 0.04 ps worse on the loaded
    # mismatch than the start, both within 2 ps, and 3.3% less energy, must rank first
    item = ranked(judged(pair_load__loaded_mismatch_ps_tt=1.88, pair_load__loaded_mismatch_ps_ss=1.88,
                         energy__energy_fj=36.83), START_JUDGED)
    assert item.lost == [] and item.weighted < START_JUDGED.weighted
    assert both_orders(item, START_JUDGED) == (item, item)


def test_repairing_a_row_beats_a_start_that_misses_it():
    # The start misses the pattern row at ss; the candidate meets it and is 0.01 ps worse on the
    # loaded mismatch, a row that both meet
    start = ranked(judged(pattern__spread_ps_ss=2.5))
    item = ranked(judged(pair_load__loaded_mismatch_ps_ss=1.88), start)
    assert item.lost == [] and item.second == 0 < start.second
    assert both_orders(item, start) == (item, item)


def test_rows_missed_by_the_start_set_no_floor():
    # The start misses the supply row at ss; a candidate may miss it there too, not at tt
    start = ranked(judged(sens__vdd_sens_pct_ss=-2.1))
    worse_ss = ranked(judged(sens__vdd_sens_pct_ss=-2.3), start)
    worse_tt = ranked(judged(sens__vdd_sens_pct_ss=-2.1, sens__vdd_sens_pct_tt=-2.01), start)
    positive = ranked(judged(sens__vdd_sens_pct_ss=-2.1, sens__vdd_sens_pct_tt=2.01), start)
    assert worse_ss.lost == []
    assert worse_tt.lost == ["supply_sens_dlys at tt"] and positive.lost == ["supply_sens_dlys at tt"]
    assert both_orders(worse_ss, worse_tt) == (worse_ss, worse_ss)


# ------------------------------------------------------------------------------
# Energy and back-gate sensitivity per ps of pair delay
# ------------------------------------------------------------------------------

def scaled(factor, **moved):
    """The start with its pair delay, energy and VBN sensitivity at both corners times a factor."""
    item = judged(**moved)
    for corner in cost.CORNERS:
        for name in ("pair.delay_ps", "energy.energy_fj", "sens.vbn_sens_ps"):
            item.figures[corner][name] *= factor
    return item


def test_a_shorter_delay_alone_buys_nothing():
    item = ranked(scaled(516 / 550.28), START_JUDGED)
    assert item.kept and item.weighted == pytest.approx(START_JUDGED.weighted, abs=1e-4)


def test_delays_of_500_and_600_ps_get_equal_terms():
    # Energy and VBN sensitivity in proportion to the pair delay at both corners, so the two rank
    # alike and each listed first wins the tie
    short = ranked(judged(pair__delay_ps_tt=500.0, pair__delay_ps_ss=800.0, energy__energy_fj_tt=40.0,
                          energy__energy_fj_ss=30.0, sens__vbn_sens_ps_tt=-1.0, sens__vbn_sens_ps_ss=-1.6),
                   START_JUDGED)
    long = ranked(judged(pair__delay_ps_tt=600.0, pair__delay_ps_ss=960.0, energy__energy_fj_tt=48.0,
                         energy__energy_fj_ss=36.0, sens__vbn_sens_ps_tt=-1.2, sens__vbn_sens_ps_ss=-1.92),
                  START_JUDGED)
    assert cost.terms(short.figures, short.area) == cost.terms(long.figures, long.area)
    assert short.key == long.key
    assert both_orders(short, long) == (short, long)


def test_terms_by_hand():
    # 40 fJ at 500 ps and 30 fJ at 800 ps; VBN -1.0 and -1.2 ps per 10 mV
    item = judged(pair__delay_ps_tt=500.0, pair__delay_ps_ss=800.0, energy__energy_fj_tt=40.0,
                  energy__energy_fj_ss=30.0, sens__vbn_sens_ps_tt=-1.0, sens__vbn_sens_ps_ss=-1.2,
                  sens__vdd_sens_pct_tt=-1.7, sens__vdd_sens_pct_ss=-1.9, area=100.0)
    found = cost.terms(item.figures, item.area)
    assert found["energy"] == pytest.approx((0.08 + 0.0375) / 2)
    assert found["vbn_sens"] == pytest.approx(0.002)
    assert found["vdd_sens"] == pytest.approx(1.9) and found["area"] == 100.0


def test_less_energy_by_a_shorter_delay_loses_to_the_start():
    # Design review finding 40: 516 ps with 2% less energy than the start is 4.5% more per ps
    item = ranked(scaled(516 / 550.28, energy__energy_fj=38.07 * 0.98 * 550.28 / 516), START_JUDGED)
    assert item.figures["tt"]["energy.energy_fj"] == pytest.approx(38.07 * 0.98, abs=1e-3)
    assert item.weighted > START_JUDGED.weighted
    assert both_orders(item, START_JUDGED) == (START_JUDGED, START_JUDGED)


def test_equal_delay_ranks_on_energy():
    less = ranked(judged(energy__energy_fj=37.0), START_JUDGED)
    more = ranked(judged(energy__energy_fj=37.5), START_JUDGED)
    assert less.weighted == pytest.approx(START_JUDGED.weighted - 1.07 / 38.07, abs=1e-4)
    assert both_orders(less, more) == (less, less)


def test_energy_per_ps_by_hand():
    # Energy 40 fJ at 600 ps and 32 fJ at 1000 ps against the start's 38.07 / 550.28 and 38.07 / 550.28
    item = ranked(judged(pair__delay_ps_tt=600.0, pair__delay_ps_ss=1000.0, energy__energy_fj_tt=40.0,
                         energy__energy_fj_ss=32.0), START_JUDGED)
    energy = (40 / 600 + 32 / 1000) / 2 / (38.07 / 550.28)
    vbn = max(0.79 / 600, 0.79 / 1000) / (0.79 / 550.28)
    assert item.weighted == pytest.approx(1 + vbn + 0.935 + energy + 1, abs=1e-9)


def test_no_delay_at_a_corner_is_not_judged():
    item = judged()
    del item.figures["ss"]["pair.delay_ps"]
    assert "no positive pair.delay_ps at ss" in ranked(item, START_JUDGED).reason
    assert "no positive pair.delay_ps at tt" in ranked(judged(pair__delay_ps_tt=0.0), START_JUDGED).reason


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


def bowl_point(point):
    """Energy rises as a bowl about x = 1.3, y = 0.7; every specification figure stays the start's."""
    x, y = (item.levels[index] for item, index in zip(GRID, point))
    return judged(energy__energy_fj=38.07 * (1 + (x - 1.3) ** 2 + (y - 0.7) ** 2))


def bowl(entries):
    return [ranked(bowl_point(entry.point), START_JUDGED) for entry in entries]


def test_search_finds_the_known_optimum():
    log, converged = search.search(GRID, bowl, 200, seed=7, batch=3)
    best = cost.best([entry.judged for entry in log])
    winner = next(entry for entry in log if entry.judged is best)
    assert [item.levels[index] for item, index in zip(GRID, winner.point)] == [1.3, 0.7]
    assert converged and len(log) < 200


VALLEY = [Coordinate(name, (name,), tuple(round(0.1 * k, 2) for k in range(31)), 10, 2) for name in ("x", "y")]


def valley(entries):
    """A narrow valley along x = y down to x = y = 1.5; no single coordinate's step leaves (1, 1) downhill."""
    found = []
    for entry in entries:
        x, y = (item.levels[index] for item, index in zip(VALLEY, entry.point))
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


def test_search_with_a_batch_of_one_runs_its_count():
    log_, converged = search.search(GRID, bowl, 9, seed=7, batch=1)
    assert len(log_) == 9 and not converged
    assert [entry.number for entry in log_] == list(range(9))


def test_search_repeats_with_its_seed():
    first, _ = search.search(GRID, bowl, 12, seed=3, batch=2)
    second, _ = search.search(GRID, bowl, 12, seed=3, batch=2)
    assert [entry.point for entry in first] == [entry.point for entry in second]


def test_search_never_evaluates_a_point_twice():
    log, _ = search.search(GRID, bowl, 200, seed=7, batch=3)
    points = [entry.point for entry in log]
    assert len(points) == len(set(points))


def test_search_with_a_rejected_start_fails():
    def rejected(entries):
        found = bowl(entries)
        found[0].reason = "lvs: no match"
        return found
    with pytest.raises(LoopError, match="start cannot be judged"):
        search.search(GRID, rejected, 10, seed=1, batch=2)


def test_search_of_no_evaluation_fails():
    with pytest.raises(LoopError, match="0 evaluations"):
        search.search(GRID, bowl, 0, seed=1, batch=2)


# ------------------------------------------------------------------------------
# Log and resume
# ------------------------------------------------------------------------------

class Bowl:
    """The bowl as an evaluator, judging against its own start as the loop's evaluator does."""

    def __init__(self):
        self.start = None
        self.ran = []

    def judge(self, number, item):
        ranked(item, self.start)
        if number == 0:
            self.start = item
        return item

    def evaluate(self, entries):
        self.ran += [entry.number for entry in entries]
        return [self.judge(entry.number, bowl_point(entry.point)) for entry in entries]


HEAD = ["python -m plumbdelay.loop pd_dlys_1 --evaluations 20 --seed 7 --jobs 6 --batch 3, at commit x."]


def whole_run(evaluations=20):
    bowl_ = Bowl()
    entries, _ = search.search(GRID, log.Replay(bowl_, {}), evaluations, seed=7, batch=3)
    return entries, bowl_


def test_log_reads_back_what_it_wrote(tmp_path):
    entries, _ = whole_run()
    path = tmp_path / "log.csv"
    path.write_text(log.text(entries, GRID, 4, HEAD))
    found = log.read(path, GRID)
    assert found.run == log.Run("pd_dlys_1", 7, 3) and found.columns == log.names(GRID)
    assert sorted(found.evaluations) == list(range(20))
    for entry in entries:
        again = found.evaluations[entry.number]
        assert again.point == entry.point and again.round == entry.round
        assert again.figures["ss"]["energy.energy_fj"] == entry.judged.figures["ss"]["energy.energy_fj"]


def test_appended_rows_read_as_the_whole_log(tmp_path):
    entries, _ = whole_run()
    path = tmp_path / "log.csv"
    path.write_text("# " + HEAD[0] + "\n" + log.lines([log.names(GRID)]))
    for entry in reversed(entries):
        log.append(path, entry, GRID)
    assert sorted(log.read(path, GRID).evaluations) == list(range(20))


@pytest.mark.parametrize("kept", [list(range(10)), [0, 1, 2, 3, 4, 5, 6, 7, 9]])
def test_resumed_run_equals_one_that_never_stopped(tmp_path, kept):
    # Stopped after ten evaluations, and in the second case with evaluation 8 of a batch lost
    entries, _ = whole_run()
    path = tmp_path / "log.csv"
    path.write_text(log.text([entries[number] for number in kept], GRID, None, HEAD))
    found = log.read(path, GRID)
    log.check_run(found, "pd_dlys_1", 7, 3, GRID, path)

    bowl_ = Bowl()
    replay = log.Replay(bowl_, found.evaluations)
    again, _ = search.search(GRID, replay, 20, seed=7, batch=3)
    assert [entry.point for entry in again] == [entry.point for entry in entries]
    assert [entry.judged.key for entry in again] == [entry.judged.key for entry in entries]
    assert replay.replayed == len(kept) and sorted(bowl_.ran) == sorted(set(range(20)) - set(kept))
    assert log.text(again, GRID, 4, HEAD) == log.text(entries, GRID, 4, HEAD)


def test_log_that_leaves_the_search_fails(tmp_path):
    entries, _ = whole_run()
    moved = search.Evaluation(5, entries[5].round, entries[6].point, entries[6].judged)
    path = tmp_path / "log.csv"
    path.write_text(log.text(entries[:5] + [moved], GRID, None, HEAD))
    replay = log.Replay(Bowl(), log.read(path, GRID).evaluations)
    with pytest.raises(LoopError, match="does not follow this search at evaluation 5"):
        search.search(GRID, replay, 20, seed=7, batch=3)


@pytest.mark.parametrize("cell, seed, batch, message", [
    ("pd_nokit_1", 7, 3, "cell pd_dlys_1, not pd_nokit_1"),
    ("pd_dlys_1", 8, 3, "seed 7, not 8"),
    ("pd_dlys_1", 7, 2, "batch 3, not 2"),
])
def test_log_of_another_run_is_refused(tmp_path, cell, seed, batch, message):
    entries, _ = whole_run(4)
    path = tmp_path / "log.csv"
    path.write_text(log.text(entries, GRID, None, HEAD))
    with pytest.raises(LoopError, match=message):
        log.check_run(log.read(path, GRID), cell, seed, batch, GRID, path)


def test_log_of_another_start_is_refused(tmp_path):
    entries, _ = whole_run(4)
    path = tmp_path / "log.csv"
    path.write_text(log.text(entries, GRID, None, HEAD))
    other = [GRID[0], Coordinate("y", ("y",), GRID[1].levels, 24, 2)]
    with pytest.raises(LoopError, match="start is not this sizes file's start"):
        log.check_run(log.read(path, other), "pd_dlys_1", 7, 3, other, path)


def test_log_of_another_format_is_refused(tmp_path):
    coordinates, _ = space.read(start_data(), "pd_dlys_1")
    path = ROOT / "runs" / "loop" / "pd_dlys_1.csv"
    with pytest.raises(LoopError, match="columns are not those that this loop writes"):
        log.check_run(log.read(path, coordinates), "pd_dlys_1", 1, 3, coordinates, path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("# python -m", "# python3 -m"), "names no loop command"),
    (lambda text: text.replace(",energy.energy_fj_tt,", ",energy_tt,"), "no column energy.energy_fj_tt"),
    (lambda text: text.replace(",x,y,", ",y,x,"), "are not this cell's loop sizes"),
    (lambda text: text.replace(",1,kept,", ",1,rejected,", 1), "does not fit its reason"),
    (lambda text: text.replace("\n2,", "\n1,", 1), "logged twice"),
    (lambda text: text.replace("\n0,0,", "\n9,0,", 1), "without the start"),
    (lambda text: re.sub(r"\n1,1,kept,,[^,]*,", "\n1,1,kept,,0.15,", text, count=1), "is none of its levels"),
    (lambda text: text.replace("550.2800", "550.28OO", 1), "is not a number"),
    (lambda text: text.rstrip("\n") + ",\n", "fields for"),
    (lambda text: "# " + HEAD[0] + "\n", "no column names"),
])
def test_garbled_log_fails(tmp_path, edit, message):
    entries, _ = whole_run(4)
    path = tmp_path / "log.csv"
    path.write_text(edit(log.text(entries, GRID, None, HEAD)))
    with pytest.raises(LoopError, match=message):
        found = log.read(path, GRID)
        log.check_run(found, "pd_dlys_1", 7, 3, GRID, path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(LoopError, match="no log"):
        log.read(tmp_path / "none.csv", GRID)


def test_committed_full_run_judged_again():
    # The full run of runs/loop/pd_dlys_1.csv was ranked with a floor on every figure and kept its
    # start. With rows as the floor and energy and VBN per ps, 28 candidates meet every row, and
    # evaluation 28 (first slow PMOS 0.29 um long, 568.7 ps) ranks first, evaluation 5 next.
    coordinates, settings = space.read(start_data(), "pd_dlys_1")
    found = log.read(ROOT / "runs" / "loop" / "pd_dlys_1.csv", coordinates)
    assert len(found.evaluations) == 60
    start = cost.judge(found.evaluations[0].judged(), ROWS, settings, None)
    judged_ = {0: start} | {number: cost.judge(item.judged(), ROWS, settings, start)
                            for number, item in found.evaluations.items() if number}
    order = sorted((item.key, number) for number, item in judged_.items() if item.kept)
    assert [number for _, number in order[:2]] == [28, 5]
    assert sum(1 for item in judged_.values() if item.kept and not item.lost) == 28
    assert cost.best(list(judged_.values())) is judged_[28]
    assert cost.best(list(reversed(judged_.values()))) is judged_[28]

    # The winner keeps every row that the start meets and has the least weighted sum of those that do
    keeping = [item for item in judged_.values() if item.kept and not item.lost]
    assert judged_[28] in keeping and not judged_[28].misses
    assert judged_[28].weighted == min(item.weighted for item in keeping)


def test_progress_line_names_the_evaluation():
    item = ranked(judged(pattern__spread_ps_ss=2.5), START_JUDGED)
    line = command.progress(search.Evaluation(7, 2, (0,), item), 60, ROWS, 5)
    assert line.startswith("loop: evaluation 7 of 60, round 2, kept: weighted ")
    assert "closest row pattern_spread_dlys at ss 2.500 ps, rows missed 1" in line
    assert "ranks after the start for pattern_spread_dlys at ss" in line and line.endswith("best so far 5")
    rejected = judged()
    rejected.reason = "drc: M1.b"
    assert command.progress(search.Evaluation(8, 2, (0,), rejected), 60, ROWS, 5).endswith(
        "rejected: drc: M1.b; best so far 5")


@pytest.mark.parametrize("corner", cost.CORNERS)
def test_closest_row_takes_the_least_margin_at_either_corner(corner):
    # The loaded mismatch at 1.95 of 2 ps is 2.5% inside; the supply row's -1.96 of -2.0 is 2% inside
    item = ranked(judged(**{f"pair_load__loaded_mismatch_ps_{corner}": 1.95}), START_JUDGED)
    assert cost.closest(item, ROWS) == (cost.row_of(ROWS, "pair_load.loaded_mismatch_ps"), corner, 1.95)
    other = "ss" if corner == "tt" else "tt"
    item = ranked(judged(**{f"pair_load__loaded_mismatch_ps_{corner}": 1.95,
                            f"sens__vdd_sens_pct_{other}": -1.96}), START_JUDGED)
    assert cost.closest(item, ROWS) == (cost.row_of(ROWS, "sens.vdd_sens_pct"), other, -1.96)


def test_margin_by_hand():
    supply, spread, trim = (cost.row_of(ROWS, name) for name in ("sens.vdd_sens_pct", "pattern.spread_ps",
                                                                 "sens.trim_pct"))
    assert supply.margin(-1.5) == pytest.approx(0.25) and supply.margin(1.9) == pytest.approx(0.05)
    assert spread.margin(2.5) == pytest.approx(-0.25) and trim.margin(12.0) == pytest.approx(0.2)


def command_lines(capsys):
    return capsys.readouterr().err.strip().splitlines()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:text.rindex(",")], "fields for"),
    (lambda text: text.replace("kept", "kpet"), "does not fit its reason"),
])
def test_resume_from_a_truncated_or_garbled_log_fails_with_one_line(tmp_path, capsys, edit, message):
    coordinates, _ = space.read(start_data(), "pd_dlys_1")
    entries = [search.Evaluation(0, 0, space.start(coordinates), ranked(judged(), None))]
    path = tmp_path / "log.csv"
    path.write_text(edit(log.text(entries, coordinates, None, [HEAD[0].replace("--seed 7", "--seed 1")])))
    assert command.main(["pd_dlys_1", "--evaluations", "2", "--seed", "1", "--batch", "3", "--resume", str(path),
                         "--out", str(tmp_path / "out"), "--winner", str(tmp_path / "w.toml")]) == 1
    lines = command_lines(capsys)
    assert len(lines) == 1 and message in lines[0]
    assert not (tmp_path / "w.toml").exists()


# ------------------------------------------------------------------------------
# Space and sizes files
# ------------------------------------------------------------------------------

def start_data():
    return tomllib.loads(SIZES.read_text())


def test_space_of_pd_dlys_1_starts_at_its_sizes():
    coordinates, settings = space.read(start_data(), "pd_dlys_1")
    moved = space.changes(coordinates, space.start(coordinates))
    assert moved["starved.stage.2.n.w"] == 0.6 and moved["starved.degeneration.bars"] == 1
    assert settings.band_ps == (500.0, 600.0)


def test_rewrite_moves_only_the_named_values():
    text = SIZES.read_text()
    after = space.rewrite(text, {"starved.stage.1.n.w": 0.55, "output.1.wp": 2.5, "starved.degeneration.bars": 3,
                                 "vbn_forward": 0.5})
    data = tomllib.loads(after)
    assert data["starved"]["stage"][1]["n"]["w"] == 0.55
    assert data["starved"]["stage"][0]["n"]["w"] == 0.6
    assert data["output"][1]["wp"] == 2.5 and data["starved"]["degeneration"]["bars"] == 3
    assert [line for line in after.splitlines() if line.startswith("#")] == \
           [line for line in text.splitlines() if line.startswith("#")]


def test_rewrite_of_a_missing_key_fails():
    with pytest.raises(LoopError):
        space.rewrite(SIZES.read_text(), {"output.0.l": 0.2})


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


def test_loop_key_holding_text_fails():
    data = start_data()
    data["loop"]["size"][0]["keys"] = ["about"]
    with pytest.raises(LoopError, match="about holds '.*', not a number"):
        space.read(data, "pd_dlys_1")


def test_one_level_fails():
    data = start_data()
    data["loop"]["size"][-1]["levels"] = [1]
    with pytest.raises(LoopError, match="1 level leaves nothing to move"):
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


def test_bar_of_no_width_is_rejected():
    with pytest.raises(evaluate.Rejected, match="degeneration: rsil 0 by 0.5 um"):
        evaluate.Evaluator.degeneration({"starved": {"degeneration": {"w": 0, "l": 0.5, "bars": 1}}})


def test_missing_driver_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(evaluate, "tools", lambda: {name: name for name in evaluate.TOOLS})
    monkeypatch.setattr(evaluate, "DRIVER", ROOT / "build" / "extracted" / "pd_nokit_1.spice")
    with pytest.raises(LoopError, match="build/extracted/pd_nokit_1.spice: no driver netlist"):
        evaluate.Evaluator("pd_dlys_1", SIZES, tmp_path, 1)


def test_candidate_folder_goes_to_signoff_relative_to_the_project(monkeypatch):
    commands = []

    def signoff(command, log_):
        commands.append(command)
        raise evaluate.Rejected("stopped after the first command")
    monkeypatch.setattr(evaluate, "signoff", signoff)
    evaluator = evaluate.Evaluator.__new__(evaluate.Evaluator)
    evaluator.paths, evaluator.cell = {"signoff": "signoff"}, "pd_dlys_1"
    item = evaluate.Candidate(3, ROOT / "build" / "loop" / "pd_dlys_1" / "0003")
    with pytest.raises(evaluate.Rejected, match="stopped"):
        evaluator.check(item)
    assert commands[0][commands[0].index("-D") + 1] == "candidate=build/loop/pd_dlys_1/0003"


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


def test_garbled_sizes_file_without_out_fails_with_one_line(tmp_path, capsys):
    assert command.main(["pd_dlys_1", "--evaluations", "2", "--seed", "1", "--sizes", str(CASES / "garbled.toml"),
                         "--log", str(tmp_path / "log.csv"), "--winner", str(tmp_path / "w.toml")]) == 1
    lines = command_lines(capsys)
    assert len(lines) == 1 and "garbled TOML" in lines[0]


@pytest.mark.parametrize("case, message", [("garbled.toml", "garbled TOML"), ("none.toml", "no sizes file")])
def test_garbled_or_missing_sizes_file_fails(tmp_path, capsys, case, message):
    assert command.main(["pd_dlys_1", "--evaluations", "2", "--seed", "1", "--sizes", str(CASES / case),
                         "--out", str(tmp_path / "out"), "--log", str(tmp_path / "log.csv"),
                         "--winner", str(tmp_path / "w.toml")]) == 1
    assert message in capsys.readouterr().err
