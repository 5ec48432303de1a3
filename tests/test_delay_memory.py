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
                      expect=["c_fall_ff", "i_down_0", "i_down_1", "i_down_2", "stage_fall"])
    return tt.vdd, found


# The second degenerated stage's fall carries the node's charge from VDD to
# half supply at the current that its NMOS and degeneration hold, taken at
# the start, middle and end of the half swing with the gate on VDD. Left out
# are the input's ramp, which turns the NMOS on late, and the kick of the
# gate-drain capacitance, which turns it on early.
def test_stage_delay_by_held_current(stage):
    vdd, found = stage
    assert found["c_fall_ff"] > 0
    currents = [abs(found[f"i_down_{point}"]) for point in range(3)]
    by_hand = half_swing(found["c_fall_ff"] * FF * vdd / 2, currents)
    assert found["stage_fall"] == pytest.approx(by_hand, rel=0.15)


def test_half_swing_reads_a_factor_of_two():
    # The hand figure must tell a halved current from the right one.
    assert half_swing(1e-13, [2e-5] * 3) == pytest.approx(half_swing(1e-13, [1e-5] * 3) / 2)
