# ------------------------------------------------------------------------------
# test_comb_sweep.py   comb model error against the solver
# ------------------------------------------------------------------------------

import pytest

from plumbdelay.comb import corner, sweep
from plumbdelay.comb.geometry import Comb

COMB = Comb(2, 1.0, 2.0)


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


def test_corner_bench_prints_both_values(capsys):
    assert corner.main([]) == 0
    out = capsys.readouterr().out
    assert "square_sq = 1.789" in out
    assert "chamfered_sq = 1.92" in out
