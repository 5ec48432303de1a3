# ------------------------------------------------------------------------------
# test_characterise_built.py   built Liberty against a second simulation
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

from plumbdelay import bench
from plumbdelay import characterise as ch
from plumbdelay.views import liberty

pytestmark = pytest.mark.built

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).resolve().parent / "cases" / "characterise"
LIB    = ROOT / "build" / "lib" / "plumb_tt.lib"
START  = 0.2e-9

# The second simulation runs ngspice's own .meas with its default integration,
# so the two agree within 2% or 0.5 ps.
SHARE = 0.02
FLOOR = 0.5e-12


@pytest.fixture(scope="module")
def tt():
    return bench.corners(ROOT / "signoff" / "plumb.limits.toml")["tt"]


def second(cell: str, deck: str, tt, folder: Path, input_rising: bool, transition: float, load: float):
    first, last = (0.0, tt.vdd) if input_rising else (tt.vdd, 0.0)
    params = {
        "level0": f"{first:g}", "level1": f"{last:g}", "start": f"{START:g}",
        "stop": f"{START + ch.ramp_seconds(transition):.6g}", "load": f"{load * 1e-12:g}",
    }
    found = bench.run(CASES / deck, [ROOT / "build" / "extracted" / f"{cell}.spice"], tt, folder,
                      params, expect=["t_in", "t_out", "t_low", "t_high"])
    return found["t_out"] - found["t_in"], abs(found["t_high"] - found["t_low"])


def tables(cell: str, kind: str):
    timing = liberty.read(LIB).one("cell", cell).one("pin", "Y").one("timing")
    names = ("cell_rise", "cell_fall") if kind == "delay" else ("rise_transition", "fall_transition")
    return [timing.one(name) for name in names]


def close(table: float, simulated: float) -> bool:
    return abs(table - simulated) <= max(SHARE * abs(simulated), FLOOR)


# At each point the table's rise and fall differ by far more than the
# tolerance, so a swapped edge or a factor of 2 fails.
@pytest.mark.parametrize("cell, deck, kind, transition, load", [
    ("pd_inv_1",  "arc_inv.sp",  "delay", 0.8,  0.0005),
    ("pd_inv_1",  "arc_inv.sp",  "slew",  0.02, 0.05),
    ("pd_dlys_1", "arc_dlys.sp", "delay", 0.8,  0.0005),
])
def test_arc_against_second_simulation(tt, tmp_path, cell, deck, kind, transition, load):
    rise_table, fall_table = (liberty.entry(group, transition, load) * 1e-9 for group in tables(cell, kind))
    assert abs(rise_table - fall_table) > 4 * max(SHARE * rise_table, FLOOR)

    # The cells invert, so the output rises on a falling input.
    column = 0 if kind == "delay" else 1
    rise = second(cell, deck, tt, tmp_path / "rise", False, transition, load)[column]
    fall = second(cell, deck, tt, tmp_path / "fall", True, transition, load)[column]
    assert close(rise_table, rise), f"{cell} {kind} rise: table {rise_table:.4g} s, ngspice {rise:.4g} s"
    assert close(fall_table, fall), f"{cell} {kind} fall: table {fall_table:.4g} s, ngspice {fall:.4g} s"


# Signoff does not simulate a bias pin, so the transient charge of a 10 mV
# step is checked against the small-signal capacitance from an AC run.
def test_bias_capacitance_against_ac(tt, tmp_path):
    pin = liberty.read(LIB).one("cell", "pd_dlys_1").one("pin", "VBN")
    table = float(pin.value("capacitance")) * 1e3
    found = bench.run(CASES / "vbn_ac.sp", [ROOT / "build" / "extracted" / "pd_dlys_1.spice"], tt,
                      tmp_path, expect=["vbn_cap_ff"])
    assert table == pytest.approx(found["vbn_cap_ff"], rel=0.03)


def test_opensta_power_reads_tables():
    # OpenSTA reads any table axes, and complains only once power is asked for
    for lib in (LIB, LIB.with_name("plumb_ss.lib")):
        run = subprocess.run(["sta", "-no_init", "-exit", str(CASES / "power_chain.tcl")],
                             env={**os.environ, "PLUMB_LIB": str(lib), "PLUMB_CASES": str(CASES)},
                             capture_output=True, text=True)
        output = run.stdout + run.stderr
        assert run.returncode == 0, output
        assert "Critical" not in output and "Error" not in output, output
        assert "power_chain done" in output, output
        assert "Combinational" in output, output
