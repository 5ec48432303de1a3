# ------------------------------------------------------------------------------
# test_delay_pair_hand.py   mirror-starved pair delay by hand
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from plumbdelay import bench
from tests.cases import dlys_netlist

ROOT      = Path(__file__).resolve().parents[1]
CASES     = Path(__file__).parent / "cases" / "delay"
PAIR      = ROOT / "benches" / "pair_dlys.sp"
LIMITS    = ROOT / "signoff" / "plumb.limits.toml"
FF        = 1e-15
CARRIERS  = {"starving": "i_", "sharing": "i_share_"}


# ------------------------------------------------------------------------------
# Calculation
# ------------------------------------------------------------------------------

def half_swing(charge: float, currents: list[float]) -> float:
    """Time to carry a charge at currents taken at the start, middle and end (Simpson)."""
    return charge / 6 * (1 / currents[0] + 4 / currents[1] + 1 / currents[2])


def shift(c_starved: float, c_reservoir: float, vdd: float) -> float:
    """How far the foot or head moves when it takes half the starved node's swing."""
    return c_starved * vdd / 2 / c_reservoir


def runs(netlists: list[Path], folder: Path) -> dict:
    tt = bench.corners(LIMITS)["tt"]
    charge = bench.run(CASES / "starved_charge.sp", netlists, tt, folder / "charge",
                       expect=["c_fall_ff", "c_rise_ff", "c_foot_ff", "c_head_ff", "out_fall", "out_rise"])
    for name in ("c_fall_ff", "c_rise_ff", "c_foot_ff", "c_head_ff"):
        assert charge[name] > 0, name

    levels = {"dv_foot": shift(charge["c_fall_ff"], charge["c_foot_ff"], tt.vdd),
              "dv_head": shift(charge["c_rise_ff"], charge["c_head_ff"], tt.vdd)}
    currents = bench.run(CASES / "starved_currents.sp", netlists, tt, folder / "currents",
                         {name: f"{value:.6g}" for name, value in levels.items()},
                         [f"{prefix}{edge}_{point}" for prefix in CARRIERS.values()
                          for edge in ("down", "up") for point in range(3)])
    pair = bench.run(PAIR, netlists, tt, folder / "pair", expect=["delay_ps"])
    return {"vdd": tt.vdd, "charge": charge, "currents": currents, "pair": pair["delay_ps"]}


def pair_by_hand(found: dict, carrier: str) -> float:
    """Mean pair delay in ps, with the starved node's half swings carried by the given currents.

    Each pair edge passes one falling and one rising starved node, so the mean
    of the two is one of each plus the output inverters behind each. The
    inverters' delays, from the starved node's 50% point to Y's, come from one
    cell driven by pd_inv_1 and loaded by another. They are set by the starved
    node's slow tail, which C V / I of the inverters' own nodes does not give.
    """
    vdd, charge, currents = found["vdd"], found["charge"], found["currents"]
    prefix = CARRIERS[carrier]
    fall = half_swing(charge["c_fall_ff"] * FF * vdd / 2,
                      [abs(currents[f"{prefix}down_{point}"]) for point in range(3)])
    rise = half_swing(charge["c_rise_ff"] * FF * vdd / 2,
                      [abs(currents[f"{prefix}up_{point}"]) for point in range(3)])
    return (fall + rise + charge["out_fall"] + charge["out_rise"]) * 1e12


def test_half_swing_by_hand():
    assert half_swing(1e-13, [1e-5, 1e-5, 1e-5]) == pytest.approx(1e-8)
    assert half_swing(1e-13, [2e-5, 1e-5, 2e-5]) == pytest.approx(1e-13 / 6 * (1 / 2e-5 + 4 / 1e-5 + 1 / 2e-5))


def test_shift_by_charge():
    assert shift(10e-15, 40e-15, 1.2) == pytest.approx(0.15)
    assert shift(40e-15, 10e-15, 1.2) == pytest.approx(2.4)


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

# The first pd_dlys_1 (E3.10) is the mirror-starved stage that these cases
# probe, and pair_dlys runs on it as on the drawn cell.
@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_hand")
    return runs([dlys_netlist(folder, ROOT / "study" / "memory" / "e3_10.toml")], folder)


# The foot and head hold about three times the starved node's capacitance.
# When the switch turns on, the starved node shares its charge with them, so
# its first half swing is carried by the switch into the foot or head, which
# moves by the charge it takes. Left out are the input's ramp and its kick
# through the switches' gate-drain capacitance. Both slow the real edge, so
# the estimate reads about 13% low at tt.
def test_pair_delay_by_hand(schematic):
    assert schematic["pair"] == pytest.approx(pair_by_hand(schematic, "sharing"), rel=0.25)


# Carried by the starving currents alone, with the foot and head left to
# follow, the starved node's two half swings take 231 ps at tt, and the
# estimate reads 387 ps against the bench's 252 ps.
@pytest.mark.xfail(strict=True, reason="the switch shares the starved charge with the foot and head, so the starving currents do not carry the first half swing")
def test_pair_delay_by_starving_currents(schematic):
    assert schematic["pair"] == pytest.approx(pair_by_hand(schematic, "starving"), rel=0.25)
