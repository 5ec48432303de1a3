# ------------------------------------------------------------------------------
# test_delay_pairs.py   driven-and-loaded pair mismatch from its log
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from plumbdelay.delay import pairs
from plumbdelay.delay.decks import LOADS, RAMPS, TRIMS
from plumbdelay.delay.pairs import PairError, Worst
from tests.cases import edited_log

CASES = Path(__file__).resolve().parent / "cases" / "delay"

# The log is kept as .txt because the repository ignores *.log files.
GOOD_LOG = CASES / "pair_load_good.txt"

PS     = 1e-12
POINTS = [f"{ramp}_{load}_{trim}" for ramp in RAMPS for load in LOADS for trim in TRIMS]
CHAINS = [f"{ramp}_{trim}" for ramp in RAMPS for trim in TRIMS]


def delays(point_rise=40.0, point_fall=40.0, chain_rise=30.0, chain_fall=30.0):
    """Every point and chain with the same delays, in seconds."""
    values = {}
    for tag in POINTS:
        values[f"rise_{tag}"] = point_rise * PS
        values[f"fall_{tag}"] = point_fall * PS
    for tag in CHAINS:
        values[f"rise_chain_{tag}"] = chain_rise * PS
        values[f"fall_chain_{tag}"] = chain_fall * PS
    return values


def broken_log(tmp_path, name, new):
    return edited_log(GOOD_LOG, tmp_path, name, new)


# ------------------------------------------------------------------------------
# Greatest
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ({"a": 1.0, "b": 2.0},  Worst(2.0, "b")),
    ({"a": 2.0, "b": 1.0},  Worst(2.0, "a")),
    ({"a": 1.0, "b": -3.0}, Worst(-3.0, "b")),
    ({"a": -3.0, "b": 1.0}, Worst(-3.0, "a")),
    ({"a": 2.0, "b": -2.0}, Worst(2.0, "a")),
    ({"a": -2.0, "b": 2.0}, Worst(-2.0, "a")),
], ids=["second", "first", "negative_second", "negative_first", "tie", "tie_negative"])
def test_greatest(values, expected):
    assert pairs.greatest(values) == expected


def test_greatest_empty():
    with pytest.raises(PairError, match="no values"):
        pairs.greatest({})


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def test_equal_points():
    found = pairs.reduce(delays())
    assert found["loaded_mismatch_ps"].value == 0
    assert found["in_chain_mismatch_ps"].value == 0
    assert found["driver_term_ps"].value == 0
    assert found["load_term_ps"].value == 0
    assert found["delay_ps"] == Worst(pytest.approx(30.0), "chain_r20_v0")


@pytest.mark.parametrize("tag", ["r20_c0_vm", "r20_c3_v0", "r80_c10_vf"])
def test_one_raised_point_is_worst(tag):
    values = delays()
    values[f"rise_{tag}"] += 1.5 * PS
    found = pairs.reduce(values)["loaded_mismatch_ps"]
    assert found.where == tag
    assert found.value == pytest.approx(1.5)


@pytest.mark.parametrize("bigger, smaller", [
    ("r20_c1_vm", "r80_c3_vf"),
    ("r80_c3_vf", "r20_c1_vm"),
], ids=["earlier", "later"])
def test_worst_of_two_raised_points(bigger, smaller):
    values = delays()
    values[f"rise_{bigger}"] += 2.0 * PS
    values[f"rise_{smaller}"] += 1.9 * PS
    found = pairs.reduce(values)["loaded_mismatch_ps"]
    assert found.where == bigger
    assert found.value == pytest.approx(2.0)


def test_fall_slower_than_rise():
    values = delays()
    values["fall_r80_c0_v0"] += 2.0 * PS
    values["rise_r20_c3_vm"] += 1.0 * PS
    found = pairs.reduce(values)
    assert found["loaded_mismatch_ps"] == Worst(pytest.approx(2.0), "r80_c0_v0")
    assert found["driver_term_ps"] == Worst(pytest.approx(-2.0), "r80_v0")
    assert found["load_term_ps"] == Worst(pytest.approx(2.0), "r80_v0")


@pytest.mark.parametrize("bigger, smaller", [
    ("r20_vm", "r80_vf"),
    ("r80_vf", "r20_vm"),
], ids=["earlier", "later"])
def test_worst_chain(bigger, smaller):
    values = delays()
    values[f"fall_chain_{bigger}"] += 0.8 * PS
    values[f"rise_chain_{smaller}"] += 0.7 * PS
    found = pairs.reduce(values)["in_chain_mismatch_ps"]
    assert found == Worst(pytest.approx(0.8), bigger)


def test_driver_and_load_terms():
    values = delays()
    values["rise_r20_c0_vm"] = 41.3 * PS
    values["fall_r20_c0_vm"] = 40.1 * PS
    values["rise_chain_r20_vm"] = 30.45 * PS
    values["fall_chain_r20_vm"] = 30.2 * PS
    values["rise_r20_c10_vm"] = 43.0 * PS
    values["fall_r20_c10_vm"] = 40.6 * PS
    found = pairs.reduce(values)

    # (41.3 - 40.1) - (30.45 - 30.2) and (43.0 - 40.6) - (41.3 - 40.1)
    assert found["driver_term_ps"].where == "r20_vm"
    assert found["driver_term_ps"].value == pytest.approx(0.95, abs=1e-9)
    assert found["load_term_ps"].where == "r20_vm"
    assert found["load_term_ps"].value == pytest.approx(1.2, abs=1e-9)
    assert found["loaded_mismatch_ps"] == Worst(pytest.approx(2.4, abs=1e-9), "r20_c10_vm")


@pytest.mark.parametrize("name", ["rise_r20_c0_vm", "fall_r80_c10_vf", "rise_chain_r20_v0", "fall_chain_r80_vm"])
def test_missing_measure(name):
    values = delays()
    del values[name]
    with pytest.raises(PairError, match=f"no measure {name}"):
        pairs.reduce(values)


@pytest.mark.parametrize("value", [0.0, -1 * PS, math.nan, math.inf], ids=["zero", "negative", "nan", "inf"])
@pytest.mark.parametrize("name", ["fall_r80_c3_v0", "rise_chain_r80_vf"])
def test_no_delay(name, value):
    values = delays()
    values[name] = value
    with pytest.raises(PairError, match=f"measure {name} = .* is no delay"):
        pairs.reduce(values)


def test_least_positive_delay_accepted():
    values = delays()
    values["rise_r20_c0_vm"] = 1e-18
    assert pairs.reduce(values)["loaded_mismatch_ps"].where == "r20_c0_vm"


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_good_log():
    found = pairs.read(GOOD_LOG)
    assert found["loaded_mismatch_ps"] == Worst(pytest.approx(3.5), "r80_c10_vf")
    assert found["in_chain_mismatch_ps"] == Worst(pytest.approx(0.5), "r20_vm")
    assert found["driver_term_ps"] == Worst(pytest.approx(0.5), "r20_vm")
    assert found["load_term_ps"] == Worst(pytest.approx(2.5), "r80_vf")
    assert found["delay_ps"] == Worst(pytest.approx(30.25), "chain_r20_v0")


def test_missing_log(tmp_path):
    with pytest.raises(PairError, match="no log"):
        pairs.read(tmp_path / "run.log")


FAILED_LINES = [
    "rise_r20_c0_vm          =   failed",
    "Error: measure  rise_r20_c0_vm  : out of interval",
    " .meas tran rise_r20_c0_vm trig v(p_r20_c0_vm) val=0.6 rise=1 targ v(q_r20_c0_vm) val=0.6 rise=1 failed!",
]


@pytest.mark.parametrize("line", FAILED_LINES, ids=["value", "error", "meas"])
def test_failed_measure_in_log(tmp_path, line):
    path = broken_log(tmp_path, "rise_r20_c0_vm", line)
    with pytest.raises(PairError, match="rise_r20_c0_vm"):
        pairs.read(path)


def test_garbled_value_in_log(tmp_path):
    path = broken_log(tmp_path, "fall_r20_c0_vm", "fall_r20_c0_vm          =  4.4O0000000e-11")
    with pytest.raises(PairError, match="not a number"):
        pairs.read(path)


def test_log_missing_measure(tmp_path):
    path = broken_log(tmp_path, "fall_chain_r80_vf", None)
    with pytest.raises(PairError, match="no measure fall_chain_r80_vf"):
        pairs.read(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_main_good_log(capsys):
    assert pairs.main([str(GOOD_LOG)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "loaded_mismatch_ps = 3.5000" in lines
    assert "delay_ps = 30.2500" in lines
    assert "* loaded_mismatch_ps at r80_c10_vf" in lines


def test_main_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(GOOD_LOG.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pairs.main([]) == 0
    assert "loaded_mismatch_ps = 3.5000" in capsys.readouterr().out.splitlines()


def test_main_failed_measure(tmp_path, capsys):
    path = broken_log(tmp_path, "rise_r20_c0_vm", FAILED_LINES[0])
    assert pairs.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "loaded_mismatch_ps" not in captured.out
    assert "rise_r20_c0_vm" in captured.err


def test_main_missing_log(tmp_path, capsys):
    assert pairs.main([str(tmp_path / "run.log")]) == 1
    assert "no log" in capsys.readouterr().err


def test_main_without_log(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pairs.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
