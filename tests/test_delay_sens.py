# ------------------------------------------------------------------------------
# test_delay_sens.py   VDD sensitivity over the trim span from its log
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from plumbdelay.delay import sens
from plumbdelay.delay.pairs import Worst
from plumbdelay.delay.sens import SensError
from tests.cases import edited_log

CASES    = Path(__file__).resolve().parent / "cases" / "delay"
GOOD_LOG = CASES / "sens_good.txt"


def points(vm: float, v0: float, vf: float) -> dict[str, float]:
    return {"vdd_sens_pct_vm": vm, "vdd_sens_pct_v0": v0, "vdd_sens_pct_vf": vf, "delay_ps": 917.0}


def broken_log(tmp_path, name, new):
    return edited_log(GOOD_LOG, tmp_path, name, new)


# ------------------------------------------------------------------------------
# Worst point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    (points(-2.06, -1.96, -1.81), Worst(-2.06, "vm")),
    (points(-1.81, -1.96, -2.06), Worst(-2.06, "vf")),
    (points(-1.81, -2.06, -1.96), Worst(-2.06, "v0")),
    (points(1.90, -1.80, 1.70),   Worst(1.90, "vm")),
    (points(-1.80, 1.70, 1.90),   Worst(1.90, "vf")),
    (points(1.95, -1.95, 0.0),    Worst(1.95, "vm")),
], ids=["reverse", "forward", "middle", "positive_first", "positive_last", "tie"])
def test_worst_point(values, expected):
    assert sens.reduce(values)["vdd_sens_pct"] == expected


def test_figures_keep_the_deck_figures():
    found = sens.figures(points(-1.5, -2.01, -1.7))
    assert found["vdd_sens_pct"] == -2.01
    assert found["delay_ps"] == 917.0


def test_just_past_the_limit_is_reported():
    # The row's limit is 2.0 %/% either way; the reduction must not clip.
    assert sens.reduce(points(-2.001, -1.9, -1.8))["vdd_sens_pct"].value == -2.001
    assert sens.reduce(points(1.8, 2.001, 1.9))["vdd_sens_pct"].value == 2.001


@pytest.mark.parametrize("missing", ["vdd_sens_pct_vm", "vdd_sens_pct_v0", "vdd_sens_pct_vf"])
def test_missing_point_fails(missing):
    values = points(-2.0, -1.9, -1.8)
    del values[missing]
    with pytest.raises(SensError, match=f"no measure {missing}"):
        sens.reduce(values)


@pytest.mark.parametrize("value", [float("nan"), float("inf")], ids=["nan", "inf"])
def test_non_finite_point_fails(value):
    with pytest.raises(SensError, match="vdd_sens_pct_v0"):
        sens.reduce(points(-1.9, value, -1.8))


# ------------------------------------------------------------------------------
# Logs and command line
# ------------------------------------------------------------------------------

def test_good_log():
    assert sens.read(GOOD_LOG)["vdd_sens_pct"] == Worst(pytest.approx(-2.0643), "vm")


def test_missing_log(tmp_path):
    with pytest.raises(SensError, match="no log"):
        sens.read(tmp_path / "run.log")


def test_failed_measure_in_log(tmp_path):
    path = broken_log(tmp_path, "vdd_sens_pct_vf", "vdd_sens_pct_vf     =   failed")
    with pytest.raises(SensError, match="vdd_sens_pct_vf"):
        sens.read(path)


def test_garbled_value_in_log(tmp_path):
    path = broken_log(tmp_path, "vdd_sens_pct_vm", "vdd_sens_pct_vm     = -2.O64300000e+00")
    with pytest.raises(SensError, match="not a number"):
        sens.read(path)


def test_log_missing_point(tmp_path):
    path = broken_log(tmp_path, "vdd_sens_pct_vm", None)
    with pytest.raises(SensError, match="no measure vdd_sens_pct_vm"):
        sens.read(path)


def test_main_good_log(capsys):
    assert sens.main([str(GOOD_LOG)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["vdd_sens_pct = -2.0643", "* vdd_sens_pct at vm"]


def test_main_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(GOOD_LOG.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sens.main([]) == 0
    assert "vdd_sens_pct = -2.0643" in capsys.readouterr().out.splitlines()


def test_main_missing_point(tmp_path, capsys):
    path = broken_log(tmp_path, "vdd_sens_pct_v0", None)
    assert sens.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "vdd_sens_pct =" not in captured.out
    assert "vdd_sens_pct_v0" in captured.err
