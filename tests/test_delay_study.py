# ------------------------------------------------------------------------------
# test_delay_study.py   study sweeps, forward end and tables
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from plumbdelay.delay import candidate, decks, study
from plumbdelay.delay.study import StudyError

CASES = Path(__file__).parent / "cases" / "delay"
SWEEP = CASES / "sweep"


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def test_sizes_file_is_one_candidate():
    [(found, source, base)] = study.load(CASES / "e3.toml")
    assert found.name == "E3" and source == CASES / "e3.toml"
    assert base == 335


@pytest.mark.parametrize("value", [None, 0, -250, "250", True])
def test_spacing_base_refused(tmp_path, value):
    text = (CASES / "e3.toml").read_text().replace("pair_delay_tt_ps = 335\n", "")
    if value is not None:
        text = f"pair_delay_tt_ps = {value!r}\n".replace("'", '"').replace("True", "true") + text
    (tmp_path / "e3.toml").write_text(text)
    with pytest.raises(StudyError, match="no pair_delay_tt_ps|no delay in ps"):
        study.load(tmp_path / "e3.toml")


@pytest.mark.parametrize("delay, missed", [(270.0, False), (228.0, False), (276.0, True), (224.0, True)],
                         ids=["under_high", "under_low", "just_past_high", "just_past_low"])
def test_spacing_base_off_the_delay(delay, missed):
    one = result("X", 1.0)
    one.pair_tt = 250.0
    one.figures["tt"]["delay_ps"] = delay
    assert study.base_misses([one]) == (["X"] if missed else [])


def test_sweep_variants():
    found = {one.name: one for one, _, _ in study.load(SWEEP / "good.toml")}
    assert set(found) == {"E3.a", "E3.b"}
    starve = {device.name: device for device in found["E3.a"].devices}["starve_n"]
    assert starve.l == 2.0
    pin = {device.name: device for device in found["E3.b"].devices}["p_out_2"]
    assert pin.w == 2.8
    base = {device.name: device for device in candidate.read(CASES / "e3.toml").devices}
    assert {device.name: device for device in found["E3.b"].devices}["starve_n"] == base["starve_n"]


def test_sweep_variants_start_from_base():
    # A variant's change must not leak into the next one.
    found = {one.name: one for one, _, _ in study.load(SWEEP / "good.toml")}
    starve = {device.name: device for device in found["E3.b"].devices}["starve_n"]
    assert starve.l != 2.0


@pytest.mark.parametrize("name, message", [
    ("no_base.toml",  "no base"),
    ("bad_key.toml",  "no entry starve_q"),
    ("unnamed.toml",  "has no name"),
    ("off_grid.toml", "off the 0.01 um grid"),
])
def test_bad_sweep_fails(name, message):
    with pytest.raises(StudyError, match=message):
        study.load(SWEEP / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(StudyError, match="no file"):
        study.load(tmp_path / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(StudyError, match="garbled"):
        study.load(CASES / "garbled.toml")


def test_set_path_needs_an_existing_size():
    data = {"output": [{"wn": 1.0}]}
    study.set_path(data, "output.0.wn", 2.0)
    assert data["output"][0]["wn"] == 2.0
    for key in ("output.1.wn", "output.0.wp", "input.0.wn"):
        with pytest.raises(StudyError):
            study.set_path(data, key, 2.0)


# ------------------------------------------------------------------------------
# Forward end
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("limit, end", [
    (0.545, 0.50),
    (0.5001, 0.50),
    (0.4999, 0.45),
    (0.50, 0.45),
    (0.0501, 0.05),
])
def test_forward_end_under_limit(limit, end):
    assert math.isclose(study.forward_end(limit), end)
    assert study.forward_end(limit) < limit


def test_forward_end_needs_one_step():
    with pytest.raises(StudyError, match="under one step"):
        study.forward_end(0.049)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def fill(one: study.Result, loaded: float = 1.0) -> study.Result:
    one.forward, one.forward_limit = 0.5, 0.545
    figures = {key: 1.0 for _, key, _ in study.COLUMNS} | {"loaded_mismatch_ps": loaded}
    one.figures = {corner: dict(figures) for corner in study.CORNERS}
    one.where = {corner: {"loaded_mismatch_ps": "r20_c0_vm", "driver_term_ps": "r20_vm", "load_term_ps": "r80_vm",
                          "pattern_spread_ps": "s15_dn_e2", "sens_vdd_sens_pct": "vm"} for corner in study.CORNERS}
    return one


def result(name: str, loaded: float) -> study.Result:
    one = study.Result(candidate.read(CASES / "e3.toml"), CASES / "e3.toml", 250.0)
    one.candidate.name = name
    return fill(one, loaded)


def test_table_keeps_candidate_order():
    lines = study.table([result("X", 3.0), result("Y", 1.0)], "tt")
    assert lines[2].startswith("| X |") and "3.00" in lines[2]
    assert lines[3].startswith("| Y |") and "1.00" in lines[3]


def test_table_missing_figure_fails():
    one = result("X", 1.0)
    del one.figures["ss"]["sens_trim_pct"]
    with pytest.raises(KeyError):
        study.table([one], "ss")


def test_report_names_command_and_step_check():
    text = study.report([result("X", 1.0)], "python -m plumbdelay.delay.study x.toml", ("X", 0.04))
    assert "python -m plumbdelay.delay.study x.toml" in text
    assert "largest change of any\npair delay in pair_load_dlys was 0.040 ps" in text


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class StubRunner:
    def __init__(self, folder, jobs):
        pass

    def study(self, results):
        for one in results:
            fill(one)


def test_main_names_files_inside_the_checkout_relative(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "Runner", StubRunner)
    monkeypatch.setattr(study, "commit", lambda: "abc1234")
    inside = study.ROOT / "tests" / "cases" / "delay" / ".." / "delay" / "e3.toml"
    (tmp_path / "sub").mkdir()
    (tmp_path / "odd.toml").write_text((CASES / "odd.toml").read_text())
    outside = tmp_path / "sub" / ".." / "odd.toml"
    report = tmp_path / "report.md"

    assert study.main([str(inside), str(outside), "--out", str(tmp_path / "runs"), "--report", str(report)]) == 0
    text = report.read_text()
    assert f"`python -m plumbdelay.delay.study tests/cases/delay/e3.toml {outside}` at commit abc1234" in text
    assert "| E3 | 3 | tests/cases/delay/e3.toml |" in text
    assert f"| ODD | 3 | {tmp_path / 'odd.toml'} |" in text


def test_main_names_a_relative_file_from_the_checkout(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "Runner", StubRunner)
    monkeypatch.setattr(study, "commit", lambda: "abc1234")
    monkeypatch.chdir(study.ROOT / "tests")
    report = tmp_path / "report.md"

    assert study.main(["cases/delay/e3.toml", "--out", str(tmp_path / "runs"), "--report", str(report)]) == 0
    assert "`python -m plumbdelay.delay.study tests/cases/delay/e3.toml` at commit abc1234" in report.read_text()


@pytest.mark.parametrize("form, value, text", [
    ("{:.1f}",  -0.04, "0.0"),
    ("{:.1f}",  -0.05, "-0.1"),
    ("{:+.2f}", 0.001, "0.00"),
    ("{:+.2f}", -1.5,  "-1.50"),
    ("{:+.2f}", 1.5,   "+1.50"),
])
def test_shown_drops_sign_of_zero(form, value, text):
    assert study.shown(form, value) == text


# ------------------------------------------------------------------------------
# Forward end of the decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("",                        "no vbn_forward"),
    ("vbn_forward = 0",         "no forward bias"),
    ("vbn_forward = 0.81",      "no forward bias"),
    ("vbn_forward = \"0.5\"",   "no forward bias"),
    ("vbn_forward = = 0.5",     "no vbn_forward"),
])
def test_deck_forward_end_refused(tmp_path, monkeypatch, text, message):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "pd_dlys_1.toml").write_text(text + "\n")
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    with pytest.raises(ValueError, match=message):
        decks.pair("pd_dlys_1")


def test_deck_forward_end_at_limit(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "pd_dlys_1.toml").write_text("vbn_forward = 0.8\n")
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    assert ".param vbn_forward = 0.8" in decks.pair("pd_dlys_1")


def test_deck_forward_end_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="no vbn_forward"):
        decks.pair("pd_dlys_1")


def test_lost_train_is_shown():
    assert study.shown("{:+.2f}", study.LOST) == "lost"
    one = result("X", 1.0)
    one.figures["tt"]["pattern_spread_ps"] = study.LOST
    assert "| lost |" in study.table([one], "tt")[2]


class FailingRunner(study.Runner):
    def __init__(self, message):
        self.message = message

    def deck(self, result, kind):
        return Path("benches") / f"{kind}_dlys.sp"

    def run(self, *args, **kwargs):
        raise study.bench.BenchError(self.message)


@pytest.mark.parametrize("message", [
    "Error: measure  d_s15_up_e3  (TARG) : out of interval, see run.log",
    "measure d_s60_dn_e2 failed: Error: measure d_s60_dn_e2 (TRIG) : out of interval",
], ids=["from_the_log", "from_the_figures"])
def test_swallowed_edge_is_lost(message):
    runner = FailingRunner(message)
    found = runner.pattern(None, "ss")
    assert found.value == study.LOST
    assert found.where == "a swallowed edge"


@pytest.mark.parametrize("message", [
    "measure lone_rise failed: Error: measure  lone_rise  (TARG) : out of interval",
    "Error: measure  shift_s15_up_e3_ps : out of interval, see run.log",
    "ngspice exited with 1, see run.log",
])
def test_other_pattern_failures_stop_the_study(message):
    with pytest.raises(study.bench.BenchError):
        FailingRunner(message).pattern(None, "ss")


# ------------------------------------------------------------------------------
# Step check
# ------------------------------------------------------------------------------

class StepRunner(study.Runner):
    """Hands back given loaded-pair figures: the 1 ps run, then the 0.1 ps run."""

    def __init__(self, coarse, fine):
        self.found = {"pair_load": coarse, "pair_load_fine": fine}
        self.steps = {}

    def deck(self, result, kind):
        return Path("benches") / f"{kind}_dlys.sp"

    def run(self, result, deck, corner, tag, params=None):
        self.steps[tag] = (params or {}).get("tmax")
        return dict(self.found[tag])


STEP_RESULT = study.Result(candidate=None, source=Path("x.toml"), forward=0.55)


# 21 fs on one delay and 5 fs on the other, each way round
@pytest.mark.parametrize("rise, fall", [(100.021e-12, 200.005e-12), (100.005e-12, 200.021e-12)],
                         ids=["worst_on_rise", "worst_on_fall"])
def test_step_check_in_ps(rise, fall):
    coarse = {"rise_r20_c0_v0": 100e-12, "fall_r20_c0_v0": 200e-12, "loaded_mismatch_ps": 1.9}
    fine = {"rise_r20_c0_v0": rise, "fall_r20_c0_v0": fall, "loaded_mismatch_ps": 0.4}
    runner = StepRunner(coarse, fine)
    assert runner.fine(STEP_RESULT) == pytest.approx(0.021, abs=1e-6)
    assert runner.steps == {"pair_load": None, "pair_load_fine": study.FINE_STEP}


def test_step_check_fine_run_lacks_a_delay():
    coarse = {"rise_r20_c0_v0": 100e-12, "fall_r20_c0_v0": 200e-12}
    with pytest.raises(StudyError, match="lacks delays"):
        StepRunner(coarse, {"rise_r20_c0_v0": 100e-12}).fine(STEP_RESULT)


def test_step_check_without_delays():
    with pytest.raises(StudyError, match="lacks delays"):
        StepRunner({"loaded_mismatch_ps": 1.0}, {"loaded_mismatch_ps": 1.0}).fine(STEP_RESULT)
