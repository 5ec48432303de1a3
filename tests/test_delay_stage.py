# ------------------------------------------------------------------------------
# test_delay_stage.py   starved stage delay by hand, schematic agreement
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from plumbdelay import bench
from plumbdelay.delay import candidate

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "delay"


# ------------------------------------------------------------------------------
# Stage delay by hand
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def slope(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage")
    netlist = folder / "stage.spice"
    netlist.write_text(candidate.netlist(candidate.read(CASES / "stage.toml")))
    tt = bench.corners(ROOT / "signoff" / "plumb.limits.toml")["tt"]
    return tt, bench.run(CASES / "stage_slope.sp", [netlist], tt, folder / "run")


def half_swing(charge: float, currents: list[float]) -> float:
    """Time to carry a charge at currents taken at the start, middle and end (Simpson)."""
    return charge / 6 * (1 / currents[0] + 4 / currents[1] + 1 / currents[2])


def edge_by_hand(slope, edge: str, probe: str):
    # The extra 200 fF is carried through the first half of the swing, so the
    # edge's delay grows by C dV / I summed over that half.
    tt, found = slope
    charge = 200e-15 * tt.vdd / 2
    currents = [abs(found[f"i_{probe}_{point}"]) for point in range(3)]
    measured = found[f"{edge}_large"] - found[f"{edge}_small"]
    assert measured == pytest.approx(half_swing(charge, currents), rel=0.05)


def test_fall_delay_by_hand(slope):
    edge_by_hand(slope, "fall", "down")


# The head node's fall pulls the mirror's gate down through the starving
# PMOS's gate-drain capacitance (0.31 V to 0.20 V at tt), and the diode
# restores it over nanoseconds, so the rise runs about 19% faster than the
# held currents give.
@pytest.mark.xfail(strict=True, reason="the mirror gate is kicked by the head node, so held currents overstate the rise")
def test_rise_delay_by_hand(slope):
    edge_by_hand(slope, "rise", "up")


def test_half_swing_by_hand():
    assert half_swing(1e-13, [1e-5, 1e-5, 1e-5]) == pytest.approx(1e-8)
    assert half_swing(1e-13, [2e-5, 1e-5, 2e-5]) == pytest.approx(1e-13 / 6 * (1 / 2e-5 + 4 / 1e-5 + 1 / 2e-5))


def test_stage_currents_tell_edges_apart(slope):
    # A swapped edge must fail the check above, so the two edges' currents
    # must differ by more than twice its tolerance.
    _, found = slope
    down, up = (abs(found[f"i_{probe}_1"]) for probe in ("down", "up"))
    assert abs(down - up) / min(down, up) > 0.10


# ------------------------------------------------------------------------------
# Schematic against sizes
# ------------------------------------------------------------------------------

def devices(text: str) -> list[tuple]:
    found = []
    for line in bench.statements(text):
        words = line.split()
        if words[0][0].upper() in "MX":
            found.append((words[0][1:].lower(), *[word.lower() for word in words[1:]]))
    return sorted(found)


def test_schematic_follows_sizes():
    written = (ROOT / "cells" / "pd_dlys_1.spice").read_text()
    generated = candidate.netlist(candidate.read(ROOT / "cells" / "pd_dlys_1.toml"), "schematic")
    assert devices(written) == devices(generated)
    assert ".subckt pd_dlys_1 A Y VBN VDD VSS" in written
