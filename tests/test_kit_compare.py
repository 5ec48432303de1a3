# ------------------------------------------------------------------------------
# test_kit_compare.py   kit comparison bench on the extracted cells
# ------------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

from plumbdelay import bench, extracted

pytestmark = pytest.mark.built

ROOT     = Path(__file__).resolve().parents[1]
DECK     = ROOT / "benches" / "kit_compare.sp"
CASES    = Path(__file__).parent / "cases" / "kit"
CURRENTS = CASES / "drive_current.sp"
GATES    = CASES / "delay_gates_10f.sp"
CELLS    = ("pd_inv_1", "sg13g2_inv_2", "pd_dlys_1", "sg13g2_dlygate4sd1_1")
NETLISTS = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in CELLS]
NETLIST  = dict(zip(CELLS, NETLISTS))
LOAD     = 10e-15

RATIOS = ["cin_ratio", "fo4_delay_ratio", "fo4_tran_ratio", "c10f_delay_ratio", "c10f_tran_ratio",
          "fo4_energy_ratio", "c10f_energy_ratio", "leak_ratio"]
PER_CELL = ["cin_ff", "fo4_rise_ps", "fo4_fall_ps", "fo4_rise_tran_ps", "fo4_fall_tran_ps",
            "10f_rise_ps", "10f_fall_ps", "10f_rise_tran_ps", "10f_fall_tran_ps",
            "leak_nw", "fo4_energy_fj", "10f_energy_fj", "fo4_balance_pct"]
DELAY_RATIOS  = ["dlys_delay_ratio", "dlys_fo4_delay_ratio", "dlys_energy_ratio"]
PER_DELAY     = ["fo4_rise_ps", "fo4_fall_ps", "10f_rise_ps", "10f_fall_ps", "leak_nw", "10f_energy_fj"]
DELAY_FIGURES = DELAY_RATIOS + [f"{cell}_{name}" for cell in ("pd_pair", "kit_gate") for name in PER_DELAY]
FIGURES = RATIOS + [f"{cell}_{name}" for cell in ("pd", "kit") for name in PER_CELL] + DELAY_FIGURES


@pytest.fixture(scope="module")
def tt():
    return bench.corners(ROOT / "signoff" / "plumb.limits.toml")["tt"]


@pytest.fixture(scope="module")
def normal(tt, tmp_path_factory):
    return bench.run(DECK, NETLISTS, tt, tmp_path_factory.mktemp("normal"), expect=FIGURES)


def replaced(cell: str, netlist: Path) -> list[Path]:
    return [netlist if name == cell else path for name, path in NETLIST.items()]


def without(cell: str) -> list[Path]:
    return [path for name, path in NETLIST.items() if name != cell]


# ------------------------------------------------------------------------------
# Normal run
# ------------------------------------------------------------------------------

def test_every_figure_printed(normal):
    for name in FIGURES:
        assert math.isfinite(normal[name]) and normal[name] >= 0, name
    assert normal["cin_ratio"] == pytest.approx(normal["pd_cin_ff"] / normal["kit_cin_ff"], rel=1e-4)


def test_delay_figures_printed(normal):
    for name in DELAY_FIGURES:
        assert math.isfinite(normal[name]) and normal[name] > 0, name

    pair = normal["pd_pair_10f_rise_ps"] + normal["pd_pair_10f_fall_ps"]
    gate = normal["kit_gate_10f_rise_ps"] + normal["kit_gate_10f_fall_ps"]
    assert normal["dlys_delay_ratio"] == pytest.approx(pair / gate, rel=1e-4)
    assert normal["dlys_energy_ratio"] == pytest.approx(
        normal["pd_pair_10f_energy_fj"] / normal["kit_gate_10f_energy_fj"], rel=1e-4)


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
# Delay cells against their own deck
# ------------------------------------------------------------------------------

def test_delay_gates_against_own_deck(normal, tt, tmp_path):
    """The pair and the kit gate into 10 fF agree with a deck built apart.

    That deck drives both from one pulse with 3 ns in each state, ties VBN to
    ground, reads edge times with WHEN at a 1 ps step, and takes the pair's
    high-state leakage from a second pair held there. Delays and energies are
    worked out here. The two decks agree within 1%, the rest of the pair's slow
    recovery falling outside the bench's shorter window, so the 2% and 3%
    bounds still fail a factor of 2 or leakage taken over the wrong time. A
    swapped rise and fall shows on the kit gate, whose edges differ by about
    10%, while the pair's are matched by design.
    """
    times = ["t_a_rise", "t_a_fall", "t_y_rise", "t_y_fall", "t_g_rise", "t_g_fall"]
    charges = ["q_pair", "q_gate", "i_pair_low", "i_pair_high", "i_gate_low", "i_gate_high"]
    own = bench.run(GATES, [NETLIST["pd_dlys_1"], NETLIST["sg13g2_dlygate4sd1_1"]], tt, tmp_path,
                    expect=times + charges)

    delays = {
        "pd_pair_10f_rise_ps":  own["t_y_rise"] - own["t_a_rise"],
        "pd_pair_10f_fall_ps":  own["t_y_fall"] - own["t_a_fall"],
        "kit_gate_10f_rise_ps": own["t_g_rise"] - own["t_a_rise"],
        "kit_gate_10f_fall_ps": own["t_g_fall"] - own["t_a_fall"],
    }
    for name, delay in delays.items():
        assert normal[name] == pytest.approx(delay * 1e12, rel=0.02), name

    pair = (delays["pd_pair_10f_rise_ps"] + delays["pd_pair_10f_fall_ps"]) / 2
    assert (normal["pd_pair_10f_rise_ps"] + normal["pd_pair_10f_fall_ps"]) / 2 == pytest.approx(pair * 1e12, rel=0.02)

    # Energy by hand
    window = 3e-9
    energies = {}
    for cell, name in (("pair", "pd_pair_10f_energy_fj"), ("gate", "kit_gate_10f_energy_fj")):
        leakage = (own[f"i_{cell}_low"] + own[f"i_{cell}_high"]) * window
        energies[name] = (-(own[f"q_{cell}"] - leakage) * tt.vdd - LOAD * tt.vdd ** 2) / 2 * 1e15
        assert normal[name] == pytest.approx(energies[name], rel=0.03), name

    assert normal["dlys_energy_ratio"] == pytest.approx(
        energies["pd_pair_10f_energy_fj"] / energies["kit_gate_10f_energy_fj"], rel=0.03)


# ------------------------------------------------------------------------------
# Netlists that must fail
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tt, tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run(DECK, replaced("sg13g2_inv_2", tmp_path / "sg13g2_inv_2.spice"), tt, tmp_path)


@pytest.mark.parametrize("cell", ["sg13g2_inv_2", "sg13g2_dlygate4sd1_1"])
def test_kit_cell_left_out_fails(tt, tmp_path, cell):
    with pytest.raises(bench.BenchError, match=cell):
        bench.run(DECK, without(cell), tt, tmp_path)


def test_garbled_netlist_fails(tt, tmp_path):
    garbled = tmp_path / "pd_inv_1.spice"
    garbled.write_text(NETLIST["pd_inv_1"].read_text().replace(".ends pd_inv_1", ""))
    with pytest.raises(bench.BenchError):
        bench.run(DECK, replaced("pd_inv_1", garbled), tt, tmp_path / "run")


def test_swapped_ports_fail(tt, tmp_path):
    swapped = tmp_path / "sg13g2_inv_2.spice"
    swapped.write_text(NETLIST["sg13g2_inv_2"].read_text().replace(".subckt sg13g2_inv_2 Y A", ".subckt sg13g2_inv_2 A Y"))
    with pytest.raises(bench.BenchError):
        bench.run(DECK, replaced("sg13g2_inv_2", swapped), tt, tmp_path / "run")


# VBN and VSS are both at 0 V in the deck, so a swap of those two is not seen.
@pytest.mark.parametrize("ports", ["A Y VDD VSS", "Y A VBN VDD VSS"], ids=["vbn_missing", "a_y_swapped"])
def test_delay_cell_ports_fail(tt, tmp_path, ports):
    header = ".subckt pd_dlys_1 A Y VBN VDD VSS"
    text = NETLIST["pd_dlys_1"].read_text()
    assert header in text
    wrong = tmp_path / "pd_dlys_1.spice"
    wrong.write_text(text.replace(header, f".subckt pd_dlys_1 {ports}"))
    with pytest.raises(bench.BenchError):
        bench.run(DECK, replaced("pd_dlys_1", wrong), tt, tmp_path / "run")
