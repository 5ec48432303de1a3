# ------------------------------------------------------------------------------
# test_delay_memory.py   the memory study's chosen stage
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from plumbdelay import bench
from plumbdelay.delay import candidate, study
from tests.test_delay_pair_hand import half_swing

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).parent / "cases" / "delay"
CHOSEN  = ROOT / "study" / "memory" / "chosen.toml"
LIMITS  = ROOT / "signoff" / "plumb.limits.toml"
FF      = 1e-15


def test_chosen_is_a_candidate():
    found = candidate.read(CHOSEN)
    assert found.kind == "degenerated"
    assert found.stages % 2 == 1
    assert [device.body for device in found.devices if device.name.startswith("slow_n_")] == ["VBN"] * 3
    assert not any(device.name.startswith("switch") for device in found.devices)


def test_chosen_loads_in_the_study():
    [(found, source, base)] = study.load(CHOSEN)
    assert source == CHOSEN
    assert base > 0


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slow_stage")
    netlist = folder / "cells.spice"
    netlist.write_text(candidate.netlist(candidate.read(CHOSEN))
                       + candidate.driver(ROOT / "cells" / "pd_inv_1.toml"))
    tt = bench.corners(LIMITS)["tt"]
    found = bench.run(CASES / "slow_stage.sp", [netlist], tt, folder / "run",
                      expect=["c_fall_ff", "i_down_0", "i_down_1", "i_down_2", "stage_fall", "step_fall"])
    return tt.vdd, found


def by_hand(stage) -> float:
    """The fall's half swing carried by the held currents, in seconds."""
    vdd, found = stage
    assert found["c_fall_ff"] > 0
    currents = [abs(found[f"i_down_{point}"]) for point in range(3)]
    return half_swing(found["c_fall_ff"] * FF * vdd / 2, currents)


# The last degenerated stage's fall carries the starved node's charge from
# VDD to half supply at the current that its NMOS and degeneration hold,
# taken at the start, middle and end of the half swing with the gate on VDD.
# On D3n at tt the estimate is 37.0 ps (8.32 fF, 125 to 142 uA) against
# 63.2 ps in the chain, whose input rises in 27.3 ps (20% to 80%), and against
# 56.4 ps when the input is forced up in 2 ps. The stage is not much slower
# than its input, and the kick of its gate-drain capacitance and the first
# output inverter's Miller charge, which the slow ramp of the charge
# measure leaves out, add about half as much again.
@pytest.mark.xfail(strict=True, reason="the input's ramp and the gate-drain kick take as long as the held current's half swing")
def test_stage_delay_by_held_current(stage):
    assert stage[1]["stage_fall"] == pytest.approx(by_hand(stage), rel=0.15)


@pytest.mark.xfail(strict=True, reason="the gate-drain kick and the Miller charge are outside the hand figure")
def test_stage_delay_from_step_by_held_current(stage):
    assert stage[1]["step_fall"] == pytest.approx(by_hand(stage), rel=0.15)


def test_stage_delay_is_of_the_held_current_order(stage):
    # Within a factor of two either way: a swapped edge or a lost factor of
    # the current would fall outside.
    assert 0.5 < stage[1]["step_fall"] / by_hand(stage) < 2.0


def test_half_swing_reads_a_factor_of_two():
    # The hand figure must tell a halved current from the right one.
    assert half_swing(1e-13, [2e-5] * 3) == pytest.approx(half_swing(1e-13, [1e-5] * 3) / 2)
