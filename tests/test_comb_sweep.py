# ------------------------------------------------------------------------------
# test_comb_sweep.py   comb model error against the solver
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from plumbdelay import extracted
from plumbdelay.comb import corner, model, sweep
from plumbdelay.comb.geometry import Comb

COMB   = Comb(2, 1.0, 2.0)
CASES  = Path(__file__).parent / "cases" / "comb"
LIMITS = Path(__file__).parents[1] / "signoff" / "plumb.limits.toml"


def point(solved, modelled, estimate=None):
    return sweep.Point(COMB, solved, modelled, modelled if estimate is None else estimate)


def test_error_sign_follows_the_model():
    assert point(1.0, 1.03).error_pct == pytest.approx(3.0)
    assert point(1.0, 0.96).error_pct == pytest.approx(-4.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_takes_the_largest_size_in_any_order(order):
    points = [point(1.0, 1.01), point(1.0, 0.94), point(1.0, 1.05)]
    chosen = sweep.worst([points[k] for k in order], lambda p: p.error_pct)
    assert chosen.error_pct == pytest.approx(-6.0)


def test_worst_of_nothing_fails():
    with pytest.raises(sweep.SweepError):
        sweep.worst([], lambda p: p.error_pct)


def test_report_prints_the_worst_and_the_estimate_band():
    lines = sweep.report([point(1.0, 1.02, 0.8), point(2.0, 1.9, 1.8)])
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("*"))
    assert float(figures["max_error_pct"]) == pytest.approx(5.0)
    assert float(figures["estimate_low_pct"]) == pytest.approx(20.0)
    assert float(figures["estimate_least_low_pct"]) == pytest.approx(10.0)


def test_sweep_grid_is_fixed():
    combs = sweep.combs("square")
    assert len(combs) == 64
    assert {c.n for c in combs} == {2, 4, 6, 8}
    assert min(c.s for c in combs) == 0.5 and max(c.s for c in combs) == 2.0
    assert min(c.l for c in combs) == 1.0 and max(c.l for c in combs) == 6.0


def test_bad_value_fails(monkeypatch):
    monkeypatch.setattr(sweep.solver, "comb_squares", lambda comb: float("nan"))
    with pytest.raises(sweep.SweepError):
        sweep.evaluate(COMB)
    assert sweep.main(["--corner", "square"]) == 1


def test_one_point_against_the_solver():
    found = sweep.evaluate(Comb(4, 1.0, 2.0, corner="chamfered"))
    assert abs(found.error_pct) < 5
    assert found.estimate_pct < -10


# ------------------------------------------------------------------------------
# Bars of the cell
# ------------------------------------------------------------------------------

def bar(modelled, solved=10.0):
    return sweep.Bar("X1", 0.5, 0.5, solved, modelled)


def test_cell_bars_are_read_with_their_sizes():
    assert sweep.cell_bars(CASES / "bars.spice", "cell") == [("X2", pytest.approx(0.5), pytest.approx(0.5)),
                                                             ("X3", pytest.approx(1.0), pytest.approx(2.0))]


@pytest.mark.parametrize("case, cell, words", [
    ("bar_without_w.spice", "cell", "no number for w="),
    ("bar_garbled.spice",   "cell", "no number for l="),
    ("no_bar.spice",        "cell", "holds no rsil"),
    ("bars.spice",          "none", "no subcircuit none"),
    ("missing.spice",       "cell", "no netlist"),
])
def test_unusable_bars_fail(case, cell, words):
    with pytest.raises((sweep.SweepError, extracted.NetlistError), match=words):
        sweep.cell_bars(CASES / case, cell)
    assert sweep.main(["--netlist", str(CASES / case), "--cell", cell]) == 1


@pytest.mark.parametrize("w, l", [(-0.5, 0.5), (0.5, 0.0)])
def test_bar_without_size_fails(w, l):
    with pytest.raises(sweep.SweepError, match="rsil of"):
        sweep.evaluate_bar("X2", w, l)


def test_netlist_needs_its_cell():
    assert sweep.main(["--netlist", str(CASES / "bars.spice")]) == 1


def test_bar_against_hand_figure():
    # (7 x 0.5 + 2 x 4.5) / (0.5 + 0.01) ohm
    found = sweep.evaluate_bar("X2", 0.5, 0.5)
    assert found.modelled == pytest.approx(12.5 / 0.51, rel=1e-9)
    assert found.solved == pytest.approx(12.5 / 0.51, rel=0.005)
    assert found.solved == pytest.approx(model.SHEET * 0.5 / 0.51 + 2 * model.HEAD / 0.51, rel=0.005)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_bar_in_either_order(order):
    bars = [bar(9.8), bar(10.4)]
    lines = sweep.report([point(1.0, 1.03)], [bars[k] for k in order])
    assert "max_error_pct = 4.000" in lines
    assert "* max_error_pct at bar X1 w 0.5 l 0.5" in lines


def test_worse_comb_beats_the_bars():
    lines = sweep.report([point(1.0, 0.95)], [bar(10.3), bar(9.9)])
    assert "max_error_pct = 5.000" in lines
    assert "* max_error_pct at n 2 s 1 l 2 chamfered" in lines


# ------------------------------------------------------------------------------
# Corner values
# ------------------------------------------------------------------------------

def test_corner_bench_prints_both_values(capsys):
    assert corner.main([]) == 0
    out = capsys.readouterr().out
    assert "square_sq = 1.789" in out
    assert "chamfered_sq = 1.92" in out


def test_corner_values_hold_their_rows(capsys):
    assert corner.main(["--limits", str(LIMITS)]) == 0
    out = capsys.readouterr().out
    assert "* comb_corner_square holds" in out
    assert "* comb_corner_chamfered holds" in out


# just past each bound of the locked rows
@pytest.mark.parametrize("kind, value, passes", [
    ("square",    1.7719, False), ("square",    1.7721, True),
    ("square",    1.8081, False), ("square",    1.8079, True),
    ("chamfered", 1.8899, False), ("chamfered", 1.8901, True),
    ("chamfered", 2.0001, False), ("chamfered", 1.9999, True),
])
def test_corner_value_just_past_a_limit(monkeypatch, kind, value, passes):
    real = corner.solver.corner_squares
    monkeypatch.setattr(corner.solver, "corner_squares", lambda k: value if k == kind else real(k))
    assert corner.main(["--limits", str(LIMITS)]) == (0 if passes else 1)


@pytest.mark.parametrize("case, words", [
    ("garbled.limits.toml",    "garbled.limits.toml"),
    ("other_rows.limits.toml", "no row on a comb_corner figure"),
    ("text_limit.limits.toml", "not both numbers"),
    ("unprinted.limits.toml",  "prints no round_sq"),
    ("missing.limits.toml",    "missing.limits.toml"),
])
def test_unusable_corner_limits_fail(case, words):
    values = {"square_sq": 1.79, "chamfered_sq": 1.93}
    with pytest.raises(corner.LimitError, match=words):
        corner.judge(values, CASES / case)
    assert corner.main(["--limits", str(CASES / case)]) == 1
