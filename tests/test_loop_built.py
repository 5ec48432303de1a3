# ------------------------------------------------------------------------------
# test_loop_built.py   loop candidates through signoff's drc and extract
# ------------------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from plumbdelay import bench, extracted
from plumbdelay import sizes as toml
from plumbdelay.loop import evaluate, log, space

pytestmark = pytest.mark.built

ROOT  = Path(__file__).parents[1]
SIZES = ROOT / "cells" / "pd_dlys_1.toml"
RUN   = ROOT / "runs" / "loop" / "pd_dlys_1.csv"
RULE  = re.compile(r"\b[A-Za-z]+\d*\.[a-z]\d*\b")


def full_run():
    """The full run's logged evaluations, by number."""
    coordinates, _ = space.read(toml.load(SIZES, space.LoopError), str(SIZES))
    return log.read(RUN, coordinates).evaluations


FULL_RUN  = full_run()
REJECTED  = {number: item.point for number, item in FULL_RUN.items() if item.reason}
RUN_START = FULL_RUN[0].point


@pytest.fixture(scope="module")
def evaluator():
    return evaluate.Evaluator("pd_dlys_1", SIZES, ROOT / "build" / "loop" / "test", jobs=2)


def moved(evaluator, start=None, **levels):
    """A point, the sizes file's start unless given, with some coordinates moved by a number of levels."""
    point = list(start or space.start(evaluator.coordinates))
    names = [item.name for item in evaluator.coordinates]
    for name, shift in levels.items():
        point[names.index(name)] += shift
    return tuple(point)


def width(evaluator, shift):
    """The slow NMOS width as the extracted netlist writes it, some levels from the start."""
    item = next(item for item in evaluator.coordinates if item.name == "slow_n_w")
    return f"w={item.levels[item.start + shift]:g}u"


def drawn(evaluator, number, point):
    item = evaluate.Candidate(number, evaluator.folder / f"{number:04d}")
    evaluator.write(item, point)
    evaluator.check(item)
    return item


def verdict(evaluator, number, point) -> str:
    try:
        drawn(evaluator, number, point)
    except evaluate.Rejected as error:
        return str(error)
    return "clean"


@pytest.fixture(scope="module")
def outcomes(evaluator):
    """Point and verdict of each rejected evaluation of the full run, two at a time."""
    with ThreadPoolExecutor(2) as threads:
        found = list(threads.map(lambda number: verdict(evaluator, 100 + number, REJECTED[number]), REJECTED))
    return {number: (REJECTED[number], text) for number, text in zip(REJECTED, found)}


def devices(netlist: Path):
    lines = bench.statements(netlist.read_text())
    widths = sorted(word for line in lines if "sg13_lv_nmos" in line for word in line.split() if word.startswith("w="))
    return widths, extracted.rsil_sizes(lines, str(netlist))


def test_moved_candidate_passes_drc_and_lvs(evaluator):
    item = drawn(evaluator, 1, moved(evaluator, slow_n_w=1, degeneration_bars=1))
    widths, bars = devices(item.netlists[0])
    assert len(bars) == 9 and all((w, l) == (0.5, 0.5) for _, w, l in bars)
    assert widths.count(width(evaluator, 1)) == 3
    assert item.judged.area > 34 * 0.48 * 6.72


def test_parallel_candidates_keep_their_own_netlists(evaluator):
    points = [moved(evaluator, slow_n_w=1), moved(evaluator, slow_n_w=-1)]
    with ThreadPoolExecutor(2) as threads:
        items = list(threads.map(lambda args: drawn(evaluator, *args), [(2, points[0]), (3, points[1])]))
    netlists = [item.netlists[0] for item in items]
    assert netlists[0] != netlists[1]
    assert netlists[0].read_text() != netlists[1].read_text()
    assert devices(netlists[0])[0].count(width(evaluator, 1)) == 3
    assert devices(netlists[1])[0].count(width(evaluator, -1)) == 3
    assert (ROOT / "build" / "extracted" / "pd_dlys_1.spice").read_text().count(width(evaluator, 0)) >= 3


# Sizes inside the loop's bounds that signoff's drc check refused in the full
# loop run, moved from that run's start. Each is one of the run's rejected
# points, so its verdict is taken from those when they hold it.
@pytest.mark.parametrize("levels", [
    pytest.param({"slow_n_w": -2}, id="slow_n_w_0.40"),
    pytest.param({"first_p_l": 2}, id="first_p_l_0.33"),
    pytest.param({"slow_n_l": 2}, id="slow_n_l_0.45"),
])
def test_generator_draws_clean_layouts_in_the_loop_bounds(evaluator, outcomes, levels):
    point = moved(evaluator, RUN_START, **levels)
    known = {logged: text for logged, text in outcomes.values()}
    assert (known[point] if point in known else verdict(evaluator, 10, point)) == "clean"


def test_full_run_logged_eleven_rejections():
    assert len(REJECTED) == 11


@pytest.mark.parametrize("number", list(REJECTED), ids="evaluation_{}".format)
def test_rejected_points_of_the_full_run_are_drawn_clean_or_refused(outcomes, number):
    point, text = outcomes[number]
    if text.startswith("layout: "):
        assert RULE.search(text), f"refused without a kit rule: {text}"
    else:
        assert text == "clean", f"evaluation {number} at {point}: {text}"
