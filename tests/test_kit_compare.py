# ------------------------------------------------------------------------------
# test_kit_compare.py   kit comparison bench on the extracted cells
# ------------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

from plumbdelay import bench, extracted

pytestmark = pytest.mark.built

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "kit_compare.sp"
CURRENTS = Path(__file__).parent / "cases" / "kit" / "drive_current.sp"
NETLISTS = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("pd_inv_1", "sg13g2_inv_2")]

RATIOS = ["cin_ratio", "fo4_delay_ratio", "fo4_tran_ratio", "c10f_delay_ratio", "c10f_tran_ratio",
          "fo4_energy_ratio", "c10f_energy_ratio", "leak_ratio"]
PER_CELL = ["cin_ff", "fo4_rise_ps", "fo4_fall_ps", "fo4_rise_tran_ps", "fo4_fall_tran_ps",
            "10f_rise_ps", "10f_fall_ps", "10f_rise_tran_ps", "10f_fall_tran_ps",
            "leak_nw", "fo4_energy_fj", "10f_energy_fj", "fo4_balance_pct"]
FIGURES = RATIOS + [f"{cell}_{name}" for cell in ("pd", "kit") for name in PER_CELL]


@pytest.fixture(scope="module")
def tt():
    return bench.corners(ROOT / "signoff" / "plumb.limits.toml")["tt"]


# ------------------------------------------------------------------------------
# Normal run
# ------------------------------------------------------------------------------

def test_every_figure_printed(tt, tmp_path):
    found = bench.run(DECK, NETLISTS, tt, tmp_path, expect=FIGURES)
    for name in FIGURES:
        assert math.isfinite(found[name]) and found[name] >= 0, name
    assert found["cin_ratio"] == pytest.approx(found["pd_cin_ff"] / found["kit_cin_ff"], rel=1e-4)


def test_input_coupling_under_limit():
    extracted.check_coupling(NETLISTS[0], "pd_inv_1", "A", "Y", 0.3)


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def test_delay_slope_by_hand(tt, tmp_path):
    """Added delay per added load is half the swing over the drive current.

    The slope between 100 fF and 200 fF leaves out the input ramp and the
    cell's own capacitance. The two currents differ by about 10%, so a swapped
    edge fails the 5% bound too.
    """
    currents = bench.run(CURRENTS, NETLISTS[:1], tt, tmp_path / "currents", expect=["i_down_ua", "i_up_ua"])
    delays = {}
    for load in (100, 200):
        delays[load] = bench.run(DECK, NETLISTS, tt, tmp_path / f"load_{load}", params={"cfix": f"{load}f"},
                                 expect=["pd_10f_fall_ps", "pd_10f_rise_ps"])

    step = 100e-15 * tt.vdd / 2
    for edge, current in (("fall", "i_down_ua"), ("rise", "i_up_ua")):
        slope = delays[200][f"pd_10f_{edge}_ps"] - delays[100][f"pd_10f_{edge}_ps"]
        assert slope == pytest.approx(step / (currents[current] * 1e-6) * 1e12, rel=0.05), edge


# ------------------------------------------------------------------------------
# Netlists that must fail
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tt, tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run(DECK, [NETLISTS[0], tmp_path / "sg13g2_inv_2.spice"], tt, tmp_path)


def test_kit_cell_left_out_fails(tt, tmp_path):
    with pytest.raises(bench.BenchError, match="sg13g2_inv_2"):
        bench.run(DECK, NETLISTS[:1], tt, tmp_path)


def test_garbled_netlist_fails(tt, tmp_path):
    garbled = tmp_path / "pd_inv_1.spice"
    garbled.write_text(NETLISTS[0].read_text().replace(".ends pd_inv_1", ""))
    with pytest.raises(bench.BenchError):
        bench.run(DECK, [garbled, NETLISTS[1]], tt, tmp_path / "run")


def test_swapped_ports_fail(tt, tmp_path):
    swapped = tmp_path / "sg13g2_inv_2.spice"
    swapped.write_text(NETLISTS[1].read_text().replace(".subckt sg13g2_inv_2 Y A", ".subckt sg13g2_inv_2 A Y"))
    with pytest.raises(bench.BenchError):
        bench.run(DECK, [NETLISTS[0], swapped], tt, tmp_path / "run")
