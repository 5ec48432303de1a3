# ------------------------------------------------------------------------------
# test_delay_pattern.py   pattern spread of a delay-cell pair from its log
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from plumbdelay import bench
from plumbdelay.delay import decks, pattern
from plumbdelay.delay.decks import READ_EDGES, SPACINGS, TRAINS
from plumbdelay.delay.pattern import PatternError
from tests.cases import dlys_netlist

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "delay"

# The log is kept as .txt because the repository ignores *.log files.
GOOD_LOG = CASES / "pattern_good.txt"

PS    = 1e-12
EDGES = [f"{spacing}_{train}_e{edge}" for spacing in SPACINGS for train in TRAINS for edge in READ_EDGES]


def delays(**shifts):
    """Lone rise 300 ps, lone fall 310 ps, and every edge at its lone delay plus a shift in ps."""
    values = {"lone_rise": 300 * PS, "lone_fall": 310 * PS}
    for tag in EDGES:
        spacing, train, edge = tag.split("_")
        way, _ = decks.edge_of(train, int(edge[1:]))
        values[f"d_{tag}"] = values[f"lone_{way}"] + shifts.get(tag, 0.0) * PS
    return values


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("train, edge, expected", [
    ("up", 1, ("rise", 1)), ("up", 2, ("fall", 1)), ("up", 3, ("rise", 2)), ("up", 4, ("fall", 2)),
    ("dn", 1, ("fall", 1)), ("dn", 2, ("rise", 1)), ("dn", 3, ("fall", 2)), ("dn", 4, ("rise", 2)),
])
def test_edge_direction_and_count(train, edge, expected):
    assert decks.edge_of(train, edge) == expected


def test_deck_reads_edges_two_to_four():
    text = decks.pattern("pd_dlys_1", decks.Stage("mirror", "starved"), 250)
    measures = [line.split()[2] for line in text.splitlines() if line.startswith(".meas tran d_")]
    assert sorted(measures) == sorted(f"d_{tag}" for tag in EDGES)
    assert "pair_tt = 250p" in text


def test_deck_spacings_in_ps_at_every_corner():
    text = decks.pattern("pd_dlys_1", decks.Stage("mirror", "starved"), 250)
    assert ".param space_s15 = {1.5 * pair_tt}" in text
    assert ".param space_s60 = {6 * pair_tt}" in text
    assert "{vdd" not in text.split(".param pair_tt")[1].split("\n")[0]


def test_non_inverting_cell_swaps_sources():
    inverting = decks.pattern("pd_dlys_1", decks.Stage("mirror", "starved"), 250)
    kit = decks.pattern("pd_dlys_1", decks.Stage("kit", "", False), 250)
    assert "vs15_up s15_up 0 pwl(0 0 " in inverting
    assert "vs15_up s15_up 0 pwl(0 {vdd} " in kit


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def test_no_shift_reads_zero():
    found = pattern.reduce(delays())
    assert found.value == pytest.approx(0.0, abs=1e-9)
    assert len(found.shifts) == len(EDGES) == 24


@pytest.mark.parametrize("tag", ["s15_up_e2", "s60_dn_e4", "s20_dn_e2", "s30_up_e4"])
def test_worst_on_edge_two_or_four(tag):
    found = pattern.reduce(delays(**{tag: -3.0}))
    assert found.value == pytest.approx(3.0)
    assert found.where == tag


@pytest.mark.parametrize("first, second, value, where", [
    (-2.5, 1.5, 2.5, "s15_up_e2"),
    (1.5, -2.5, 2.5, "s60_dn_e4"),
    (0.5, 2.1, 2.1, "s60_dn_e4"),
    (2.1, 0.5, 2.1, "s15_up_e2"),
], ids=["first_negative", "second_negative", "second_larger", "first_larger"])
def test_unequal_shifts_in_both_orders(first, second, value, where):
    found = pattern.reduce(delays(s15_up_e2=first, s60_dn_e4=second))
    assert found.value == pytest.approx(value)
    assert found.where == where


def test_shift_is_against_the_lone_edge_of_its_direction():
    # Edge 2 of an up train is a fall: 310 ps less its lone fall reads zero,
    # and against the lone rise it would read 10 ps.
    values = delays()
    values["d_s15_up_e2"] = 310 * PS
    assert pattern.reduce(values).value == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("shift, passes", [(1.99, True), (2.01, False)], ids=["under", "just_past"])
def test_spread_just_past_the_limit(shift, passes):
    assert (pattern.reduce(delays(s30_dn_e3=shift)).value <= 2.0) == passes


@pytest.mark.parametrize("name", ["d_s20_up_e3", "lone_fall", "d_s60_dn_e4"])
def test_missing_edge_fails(name):
    values = delays()
    del values[name]
    with pytest.raises(PatternError, match=name):
        pattern.reduce(values)


@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan, math.inf])
def test_no_delay_fails(value):
    values = delays()
    values["d_s15_dn_e3"] = value
    with pytest.raises(PatternError, match="no delay"):
        pattern.reduce(values)


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_good_log(capsys):
    assert pattern.main([str(GOOD_LOG)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("spread_ps = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(15.92, abs=0.01)
    assert lines[1] == "* spread_ps at s15_dn_e2"


def test_missing_log_fails(tmp_path, capsys):
    assert pattern.main([str(tmp_path / "run.log")]) == 1
    assert "no log" in capsys.readouterr().err


def test_log_without_edge_fails(tmp_path, capsys):
    lines = [line for line in GOOD_LOG.read_text().splitlines() if not line.startswith("d_s30_up_e3 ")]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert pattern.main([str(tmp_path / "run.log")]) == 1
    assert "d_s30_up_e3" in capsys.readouterr().err


def test_log_with_failed_measure_fails(tmp_path, capsys):
    text = GOOD_LOG.read_text() + "Error: measure  d_s15_up_e4  (TARG) : out of interval\n"
    (tmp_path / "run.log").write_text(text)
    assert pattern.main([str(tmp_path / "run.log")]) == 1
    assert "d_s15_up_e4" in capsys.readouterr().err


def test_garbled_log_fails(tmp_path, capsys):
    text = GOOD_LOG.read_text().replace("d_s20_dn_e2         =  ", "d_s20_dn_e2 = x")
    (tmp_path / "run.log").write_text(text)
    assert pattern.main([str(tmp_path / "run.log")]) == 1


def test_no_log_named_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pattern.main([]) == 2


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

SPACING_BASE = 550.0               # ps

# pattern_single.sp holds one lone falling edge and one up train at 1.5 times
# 267 ps, written by hand, and finds edge 2 by a time window, not by count.
# Its shift must agree with the bench's.
def test_spread_by_second_simulation(tmp_path):
    # The first pd_dlys_1 (E3.10) keeps charge between edges, so its shift is
    # 3.5 ps at a spacing base of 550 ps, well past the 0.1 ps of the
    # comparison; the committed cell's is under 0.1 ps. The deck is written
    # at that base, so the comparison does not follow the cell's delay.
    netlist = dlys_netlist(tmp_path, ROOT / "study" / "memory" / "e3_10.toml")
    tt = bench.corners(ROOT / "signoff" / "plumb.limits.toml")["tt"]
    deck = tmp_path / "pattern_dlys.sp"
    deck.write_text(decks.pattern("pd_dlys_1", pair_tt=SPACING_BASE))
    space = {"space": f"{1.5 * SPACING_BASE:g}p"}
    values = bench.run(deck, [netlist], tt, tmp_path / "bench")
    single = bench.run(CASES / "pattern_single.sp", [netlist], tt, tmp_path / "single", space,
                       expect=["shift_ps"])
    found = pattern.reduce(values)
    assert found.shifts["s15_up_e2"] == pytest.approx(single["shift_ps"], abs=0.1)
    assert abs(single["shift_ps"]) > 2
