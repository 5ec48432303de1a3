# ------------------------------------------------------------------------------
# test_delay_figures.py   delay-cell figures against second simulations
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from plumbdelay import bench
from plumbdelay.delay import decks
from plumbdelay.delay import sens as supply
from tests.cases import dlys_netlist

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES   = Path(__file__).parent / "cases" / "delay"
STEP    = 0.02


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("figures")
    netlist = dlys_netlist(folder)
    tt = bench.corners(ROOT / "signoff" / "plumb.limits.toml")["tt"]
    return folder, netlist, tt


def pair(setup, tag: str, params: dict) -> dict[str, float]:
    folder, netlist, tt = setup
    return bench.run(BENCHES / "pair_dlys.sp", [netlist], tt, folder / tag, params)


@pytest.fixture(scope="module")
def sens(setup):
    folder, netlist, tt = setup
    return bench.run(BENCHES / "sens_dlys.sp", [netlist], tt, folder / "sens")


# ------------------------------------------------------------------------------
# Sensitivities and trim
# ------------------------------------------------------------------------------

def test_vdd_sensitivity_by_separate_runs(setup, sens):
    # Two pair runs at VDD -+ 20 mV, each with its own supply, input swing and threshold
    _, _, tt = setup
    low = pair(setup, "vdd_low", {"vdd": f"{tt.vdd - STEP:g}"})["delay_ps"]
    high = pair(setup, "vdd_high", {"vdd": f"{tt.vdd + STEP:g}"})["delay_ps"]
    per_10mv = (high - low) / (2 * STEP / 0.01)
    assert per_10mv < 0
    assert sens["vdd_sens_ps"] == pytest.approx(per_10mv, rel=0.05)


def test_vdd_sensitivity_at_the_reverse_end_by_separate_runs(setup, sens):
    # The reverse end of the trim span, where the slow NMOS have least overdrive
    _, _, tt = setup
    low = pair(setup, "reverse_vdd_low", {"vdd": f"{tt.vdd - STEP:g}", "vbn": "-0.4"})["delay_ps"]
    high = pair(setup, "reverse_vdd_high", {"vdd": f"{tt.vdd + STEP:g}", "vbn": "-0.4"})["delay_ps"]
    middle = pair(setup, "reverse_vdd", {"vbn": "-0.4"})["delay_ps"]
    per_share = (high - low) / (2 * STEP) * tt.vdd / middle
    assert per_share < 0
    assert sens["vdd_sens_pct_vm"] == pytest.approx(per_share, rel=0.05)

    # At tt the reverse end is the worst of the three points.
    found = supply.figures(sens)
    assert sens["vdd_sens_pct_vm"] < sens["vdd_sens_pct_v0"] < sens["vdd_sens_pct_vf"] < 0
    assert found["vdd_sens_pct"] == sens["vdd_sens_pct_vm"]


def test_trim_and_back_gate_by_separate_runs(setup, sens):
    reverse = pair(setup, "trim_reverse", {"vbn": "-0.4"})["delay_ps"]
    forward = pair(setup, "trim_forward", {"vbn": f"{decks.forward('pd_dlys_1'):g}"})["delay_ps"]
    middle = pair(setup, "trim_middle", {"vbn": "0"})["delay_ps"]
    assert reverse > middle > forward
    assert sens["trim_pct"] == pytest.approx((reverse - forward) / middle * 100, rel=0.02)

    below = pair(setup, "vbn_low", {"vbn": f"{-STEP:g}"})["delay_ps"]
    above = pair(setup, "vbn_high", {"vbn": f"{STEP:g}"})["delay_ps"]
    assert sens["vbn_sens_ps"] == pytest.approx((above - below) / (2 * STEP / 0.01), rel=0.05)


# ------------------------------------------------------------------------------
# Degeneration
# ------------------------------------------------------------------------------

def test_gm_r_by_operating_point(setup, sens, tmp_path):
    # The device's own gm times the resistor's voltage over current
    _, netlist, tt = setup
    held = bench.run(CASES / "slow_op.sp", [netlist], tt, tmp_path / "op", expect=["gm_r", "ids_a"])
    assert held["gm_r"] > 0
    assert sens["gm_r"] == pytest.approx(held["gm_r"], rel=0.05)
    assert sens["starved_ua"] == pytest.approx(held["ids_a"] * 1e6, rel=0.01)


def test_gm_r_needs_inner_nets(setup, tmp_path):
    # A netlist whose inner nets lost their names must stop the run.
    _, netlist, tt = setup
    text = netlist.read_text()
    for index, net in enumerate(("slow_1", "slow_2", "starved", "tail_1", "tail_2", "tail_3", "out_1"), 1):
        text = re.sub(rf"\b{net}\b", f"net_{index}", text)
    unnamed = tmp_path / "unnamed.spice"
    unnamed.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.run(BENCHES / "sens_dlys.sp", [unnamed], tt, tmp_path / "run")


# ------------------------------------------------------------------------------
# Currents and energy
# ------------------------------------------------------------------------------

def test_held_currents_by_operating_point(setup, tmp_path):
    # The body current is taken at ss, where it is large enough to compare.
    folder, netlist, tt = setup
    ss = bench.corners(ROOT / "signoff" / "plumb.limits.toml")["ss"]
    forward = {"vbn_forward": f"{decks.forward('pd_dlys_1'):g}"}
    slow = bench.run(BENCHES / "sens_dlys.sp", [netlist], ss, folder / "sens_ss")
    held = bench.run(CASES / "body_op.sp", [netlist], ss, tmp_path / "op_ss", forward)
    body = max(abs(held["body_lo_a"]), abs(held["body_hi_a"])) * 1e6
    assert body > 0.1
    assert slow["body_ua"] == pytest.approx(body, rel=0.05)

    # The static current is the mean of both input states.
    held = bench.run(CASES / "body_op.sp", [netlist], tt, tmp_path / "op_tt", forward)
    energy = bench.run(BENCHES / "energy_dlys.sp", [netlist], tt, folder / "energy")
    mean = (abs(held["cell_a"]) + abs(held["cell_hi_a"])) / 2 * 1e6
    assert energy["static_ua"] == pytest.approx(mean, rel=0.05)


def test_energy_leaves_out_the_load(setup):
    # With the load's C V^2 taken out, doubling the load moves the cell's own
    # energy by far less than the 7.2 fJ that half of 10 fF times VDD^2 is.
    folder, netlist, tt = setup
    small = bench.run(BENCHES / "energy_dlys.sp", [netlist], tt, folder / "energy_10f", {"cload": "10f"})
    large = bench.run(BENCHES / "energy_dlys.sp", [netlist], tt, folder / "energy_20f", {"cload": "20f"})
    assert small["energy_fj"] > 0
    assert abs(large["energy_fj"] - small["energy_fj"]) < 1.5
