# ------------------------------------------------------------------------------
# test_loop_built.py   loop candidates through signoff's drc and extract
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from plumbdelay import bench, extracted
from plumbdelay.loop import evaluate, space

pytestmark = pytest.mark.built

ROOT  = Path(__file__).parents[1]
SIZES = ROOT / "cells" / "pd_dlys_1.toml"


@pytest.fixture(scope="module")
def evaluator():
    return evaluate.Evaluator("pd_dlys_1", SIZES, ROOT / "build" / "loop" / "test", jobs=2)


def moved(evaluator, **levels):
    """The start point with some coordinates moved by a number of levels."""
    point = list(space.start(evaluator.coordinates))
    names = [item.name for item in evaluator.coordinates]
    for name, shift in levels.items():
        point[names.index(name)] += shift
    return tuple(point)


def drawn(evaluator, number, point):
    item = evaluate.Candidate(number, evaluator.folder / f"{number:04d}")
    evaluator.write(item, point)
    evaluator.check(item)
    return item


def devices(netlist: Path):
    lines = bench.statements(netlist.read_text())
    widths = sorted(word for line in lines if "sg13_lv_nmos" in line for word in line.split() if word.startswith("w="))
    return widths, extracted.rsil_sizes(lines, str(netlist))


def test_moved_candidate_passes_drc_and_lvs(evaluator):
    item = drawn(evaluator, 1, moved(evaluator, slow_n_w=1, degeneration_bars=1))
    widths, bars = devices(item.netlists[0])
    assert len(bars) == 9 and all((w, l) == (0.5, 0.5) for _, w, l in bars)
    assert widths.count("w=0.55u") == 3
    assert item.judged.area > 34 * 0.48 * 6.72


def test_parallel_candidates_keep_their_own_netlists(evaluator):
    points = [moved(evaluator, slow_n_w=1), moved(evaluator, slow_n_w=-1)]
    with ThreadPoolExecutor(2) as threads:
        items = list(threads.map(lambda args: drawn(evaluator, *args), [(2, points[0]), (3, points[1])]))
    netlists = [item.netlists[0] for item in items]
    assert netlists[0] != netlists[1]
    assert netlists[0].read_text() != netlists[1].read_text()
    assert devices(netlists[0])[0].count("w=0.55u") == 3
    assert devices(netlists[1])[0].count("w=0.45u") == 3
    assert (ROOT / "build" / "extracted" / "pd_dlys_1.spice").read_text().count("w=0.5u") >= 3


# Sizes inside the loop's bounds that the generator draws but signoff's drc
# check refuses, seen as rejected evaluations of the full loop run.
@pytest.mark.parametrize("levels", [
    pytest.param({"slow_n_w": -2}, id="slow_n_w_0.40", marks=pytest.mark.xfail(
        strict=True, reason="M1.b between a slow NMOS's gate contact and its drain column at W = 0.4 um")),
    pytest.param({"first_p_l": 2}, id="first_p_l_0.33", marks=pytest.mark.xfail(
        strict=True, reason="pSD.b between the last slow PMOS's pSD, which ends 0.1 to 0.2 um inside the right side, and the next cell's pSD")),
    pytest.param({"slow_n_l": 2}, id="slow_n_l_0.45", marks=pytest.mark.xfail(
        strict=True, reason="pSD.b between the last slow PMOS's pSD, which ends 0.1 to 0.2 um inside the right side, and the next cell's pSD")),
])
def test_generator_draws_clean_layouts_in_the_loop_bounds(evaluator, levels):
    drawn(evaluator, 10, moved(evaluator, **levels))
