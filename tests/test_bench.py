# ------------------------------------------------------------------------------
# test_bench.py   ngspice runner on corners and an RC stage
# ------------------------------------------------------------------------------

import math
import os
from pathlib import Path

import pytest

from plumbdelay import bench
from plumbdelay.bench import BenchError, Corner

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "plumb.limits.toml"
CASES  = Path(__file__).resolve().parent / "cases" / "bench"
RC     = CASES / "rc_cell.spice"
TT     = Corner(name="tt", process="tt", vdd=1.2, temp=25)
SS     = Corner(name="ss", process="ss", vdd=1.08, temp=125, res="wcs", cap="wcs")

# 1 kohm and 1 pF reach half the step after R C ln2.
RC_DELAY = 1e3 * 1e-12 * math.log(2)


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def test_corners_from_limits():
    found = bench.corners(LIMITS)
    assert found["tt"] == TT
    assert found["ss"] == SS


def test_corners_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no corner file"):
        bench.corners(tmp_path / "absent.toml")


def test_corners_garbled_file():
    with pytest.raises(BenchError, match="garbled"):
        bench.corners(CASES / "garbled.toml")


def test_corner_without_vdd():
    with pytest.raises(BenchError, match="lacks vdd"):
        bench.corners(CASES / "no_vdd.toml")


# TOML reads true as a bool, which Python takes for the integer 1.
@pytest.mark.parametrize("name, key", [
    ("vdd_string",  "vdd"),
    ("vdd_bool",    "vdd"),
    ("temp_string", "temp"),
    ("temp_bool",   "temp"),
])
def test_corner_value_not_a_number(name, key):
    with pytest.raises(BenchError, match=f"corner tt has a {key} that is not a number"):
        bench.corners(CASES / f"{name}.toml")


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def models():
    return f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"


def test_header_tt():
    lines = bench.header(TT).splitlines()
    assert lines == [
        f".lib {models()}/cornerMOSlv.lib mos_tt",
        f".lib {models()}/cornerMOShv.lib mos_tt",
        f".lib {models()}/cornerRES.lib res_typ",
        f".lib {models()}/cornerCAP.lib cap_typ",
        f".lib {models()}/cornerHBT.lib hbt_typ",
        f".lib {models()}/cornerDIO.lib dio_tt",
        ".temp 25",
        ".param vdd=1.2",
    ]


def test_header_ss():
    text = bench.header(SS)
    for line in ("cornerMOSlv.lib mos_ss", "cornerMOShv.lib mos_ss", "cornerRES.lib res_wcs",
                 "cornerCAP.lib cap_wcs", "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_ss",
                 ".temp 125", ".param vdd=1.08"):
        assert line in text


def test_header_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT"):
        bench.header(TT)


def test_header_without_models(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="no model folder"):
        bench.header(TT)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_plain_line():
    assert bench.figures("cin_ratio = 9.93835e-01\n") == {"cin_ratio": 0.993835}


def test_figures_meas_line():
    text = "PD_FO4_RISE         =  5.37860e-11 targ=  2.9e-10 trig=  2.4e-10\n"
    assert bench.figures(text) == {"pd_fo4_rise": 5.3786e-11}


def test_figures_last_value_wins():
    text = "Total elapsed time (seconds) = 0.279\nratio = 1\nStack = 0 bytes.\nratio = 2\n"
    assert bench.figures(text) == {"ratio": 2.0}


@pytest.mark.parametrize("text", [
    "pd_fo4_rise         =   failed\n",
    "Error: measure  pd_fo4_rise  trig(TARG) : out of interval\n",
    " .meas tran pd_fo4_rise trig v(a) val=0.6 rise=1 targ v(y) val=2.4 rise=1 failed!\n",
], ids=["value", "error", "meas"])
def test_figures_failed_measure(text):
    with pytest.raises(BenchError, match="pd_fo4_rise"):
        bench.figures(text)


def test_figures_not_a_number():
    with pytest.raises(BenchError, match="cin_ratio"):
        bench.figures("cin_ratio = garbage\n")


def test_figures_empty():
    assert bench.figures("") == {}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_run_rc_delay(tmp_path):
    found = bench.run(CASES / "rc_delay.sp", [RC], TT, tmp_path, expect=["rc_delay", "rc_delay_ps"])
    assert found["rc_delay"] == pytest.approx(RC_DELAY, rel=0.02)
    assert found["rc_delay_ps"] == pytest.approx(found["rc_delay"] * 1e12)
    assert (tmp_path / "run.log").is_file()
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1\n")


def test_run_params_override(tmp_path):
    found = bench.run(CASES / "rc_delay.sp", [RC], TT, tmp_path, params={"rload": "2k"})
    assert found["rc_delay"] == pytest.approx(2 * RC_DELAY, rel=0.02)
    assert (tmp_path / "run.sp").read_text().endswith(".param rload=2k\n.end\n")


def test_run_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="no netlist"):
        bench.run(CASES / "rc_delay.sp", [CASES / "absent.spice"], TT, tmp_path)


def test_run_garbled_netlist(tmp_path):
    with pytest.raises(BenchError, match="has no .ends"):
        bench.run(CASES / "rc_delay.sp", [CASES / "rc_open.spice"], TT, tmp_path)


def test_run_undefined_cell(tmp_path):
    with pytest.raises(BenchError, match="no netlist defines pd_nocell_1"):
        bench.run(CASES / "rc_stranger.sp", [RC], TT, tmp_path)


def test_run_measure_never_triggers(tmp_path):
    with pytest.raises(BenchError, match="rc_above"):
        bench.run(CASES / "rc_never.sp", [RC], TT, tmp_path)


def test_run_missing_figure(tmp_path):
    with pytest.raises(BenchError, match="no figure rc_slew"):
        bench.run(CASES / "rc_delay.sp", [RC], TT, tmp_path, expect=["rc_delay", "rc_slew"])
