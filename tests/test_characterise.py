# ------------------------------------------------------------------------------
# test_characterise.py   grid, measurement, Liberty and Verilog views
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from plumbdelay import characterise as ch
from plumbdelay.bench import Corner
from plumbdelay.characterise import CharacteriseError, MeasureError
from plumbdelay.views import liberty, verilog
from plumbdelay.views.liberty import LibertyError
from plumbdelay.views.verilog import VerilogError
from tests.cases import run_module

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "characterise"
BASE  = CASES / "library.toml"
TT    = Corner(name="tt", process="tt", vdd=1.2, temp=25)


def variant(tmp_path: Path, old: str, new: str) -> Path:
    text = BASE.read_text()
    assert old in text
    path = tmp_path / "library.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------------
# Library file
# ------------------------------------------------------------------------------

def test_project_library_reads():
    library = ch.read_library(ROOT / "cells" / "library.toml")
    assert [cell.name for cell in library.cells] == ["pd_inv_1", "pd_dlys_1", "pd_tap_1", "pd_fill_1"]
    assert library.cell("pd_dlys_1").bias == {"VBN": 0.0}
    assert library.reference in [(t, c) for t in library.transitions for c in library.loads]


def test_case_library_reads():
    library = ch.read_library(BASE)
    assert library.transitions == (0.02, 0.1, 0.4)
    assert library.cell("tc_inv").inverting
    assert not library.cell("tc_buf").inverting


def test_missing_library_file(tmp_path):
    with pytest.raises(CharacteriseError, match="no library file"):
        ch.read_library(tmp_path / "absent.toml")


def test_garbled_library_file():
    with pytest.raises(CharacteriseError, match="garbled TOML"):
        ch.read_library(CASES / "garbled.toml")


# Each limit of the grid, at the limit and just past it
@pytest.mark.parametrize("old, new, message", [
    ("[0.02, 0.1, 0.4]", "[0.001, 0.1, 0.4]", None),
    ("[0.02, 0.1, 0.4]", "[0.00099, 0.1, 0.4]", "outside 0.001 to 2.5 ns"),
    ("[0.02, 0.1, 0.4]", "[0.02, 0.1, 2.5]", None),
    ("[0.02, 0.1, 0.4]", "[0.02, 0.1, 2.501]", "outside 0.001 to 2.5 ns"),
    ("[0.001, 0.01]", "[0.0001, 0.01]", None),
    ("[0.001, 0.01]", "[0.000099, 0.01]", "outside 0.0001 to 1.0 pF"),
    ("[0.001, 0.01]", "[0.001, 0.01, 1.0]", None),
    ("[0.001, 0.01]", "[0.001, 0.01, 1.001]", "outside 0.0001 to 1.0 pF"),
    ("[0.02, 0.1, 0.4]", "[0.1]", "has 1 points"),
    ("[0.02, 0.1, 0.4]", "[0.1, 0.11, 0.12, 0.13, 0.14, 0.15, 0.16, 0.17, 0.18, 0.19]", None),
    ("[0.02, 0.1, 0.4]", "[0.1, 0.11, 0.12, 0.13, 0.14, 0.15, 0.16, 0.17, 0.18, 0.19, 0.2]", "has 11 points"),
    ("[0.02, 0.1, 0.4]", "[0.02, 0.1, 0.1]", "does not rise at 0.1, 0.1"),
    ("[0.02, 0.1, 0.4]", "[0.1, 0.02, 0.4]", "does not rise at 0.1, 0.02"),
    ("[0.02, 0.1, 0.4]", '[0.02, "0.1", 0.4]', "not a number"),
    ("settle   = 2.0", "settle   = 0.5", None),
    ("settle   = 2.0", "settle   = 0.49", "settle 0.49"),
    ("settle   = 2.0", "settle   = 50.1", "settle 50.1"),
])
def test_grid_limits(tmp_path, old, new, message):
    path = variant(tmp_path, old, new)
    if message is None:
        ch.read_library(path)
    else:
        with pytest.raises(CharacteriseError, match=re.escape(message)):
            ch.read_library(path)


@pytest.mark.parametrize("old, new, message", [
    ("transition = 0.1,", "transition = 0.05,", "reference transition 0.05 is no grid point"),
    ("load = 0.01 }", "load = 0.002 }", "reference load 0.002 is no grid point"),
    ('function = "!A"', 'function = "!(A&B)"', "only one-input cells"),
    ('function = "!A"', 'function = "!B"', "only one-input cells"),
    ("bias     = { VB = 0.2 }", "bias     = { VDD = 0.2 }", "bias VDD is a signal or supply port"),
    ("bias     = { VB = 0.2 }", 'bias     = { VB = "low" }', "bias VB is not a number"),
    ('kind = "tap"', 'kind = "well"', "kind 'well'"),
    ('kind = "fill"', 'kind = "fill"\nsettle = 1.0', "takes no settle"),
    ("settle   = 2.0\n", "", "lacks settle"),
    ("bias     = { VB = 0.2 }", "bais     = { VB = 0.2 }", "tc_buf has unknown keys bais"),
    ("settle   = 2.0", "setle    = 2.0", "has unknown keys setle"),
])
def test_cell_entries_refused(tmp_path, old, new, message):
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        ch.read_library(variant(tmp_path, old, new))


def test_cell_given_twice(tmp_path):
    with pytest.raises(CharacteriseError, match="cell tc_tap is given twice"):
        ch.read_library(variant(tmp_path, 'name = "tc_fill"', 'name = "tc_tap"'))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_ramp_spans_the_swing():
    # 20% to 80% in 60 ps is a full swing in 100 ps
    assert ch.ramp_seconds(0.06) == pytest.approx(100e-12)
    assert ch.pwl("fall", 0.06, 1.2).split()[:6] == ["0", "1.2", "1e-10", "1.2", "2e-10", "0"]


def test_deck_has_every_point_and_bias():
    library = ch.read_library(BASE)
    text = ch.deck(library.cell("tc_buf"), ["A", "X", "VB", "VDD", "VSS"], library, TT)
    assert text.count("\ntran ") == 2 * 3 * 2 + 1
    assert "vvb vb 0 pwl(0 0.2 1 0.2)" in text
    assert "wrdata bias_vb.txt" in text


def test_deck_port_without_source():
    library = ch.read_library(BASE)
    with pytest.raises(CharacteriseError, match="port EN has no source"):
        ch.deck(library.cell("tc_inv"), ["A", "Y", "EN", "VDD", "VSS"], library, TT)


def test_deck_bias_port_missing():
    library = ch.read_library(BASE)
    with pytest.raises(CharacteriseError, match="the netlist has no port VB"):
        ch.deck(library.cell("tc_buf"), ["A", "X", "VDD", "VSS"], library, TT)


def test_missing_netlist(tmp_path):
    library = ch.read_library(BASE)
    with pytest.raises(CharacteriseError, match="no netlist"):
        ch.characterise(library.cell("tc_inv"), library, TT, tmp_path / "absent.spice", tmp_path / "run")


def test_garbled_netlist(tmp_path):
    library = ch.read_library(BASE)
    with pytest.raises(CharacteriseError, match="has no .ends"):
        ch.characterise(library.cell("tc_inv"), library, TT, CASES / "tc_inv_open.spice", tmp_path / "run")


def test_garbled_netlist_past_the_cell(tmp_path):
    library = ch.read_library(BASE)
    with pytest.raises(CharacteriseError, match="subckt tc_rest has no .ends"):
        ch.characterise(library.cell("tc_inv"), library, TT, CASES / "tc_inv_trailing.spice", tmp_path / "run")


def test_netlist_with_stray_port(tmp_path):
    library = ch.read_library(BASE)
    with pytest.raises(CharacteriseError, match="port EN has no source"):
        ch.characterise(library.cell("tc_inv"), library, TT, CASES / "tc_inv_extra.spice", tmp_path / "run")


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

STEP = 1e-12


def ramp(time, start, stop, first, last):
    share = np.clip((time - start) / (stop - start), 0, 1)
    return first + share * (last - first)


def wave(input_rising=True, output_rising=False, static=1e-6, pulse=100e-6, gate=0.0):
    """Input ramp 0.1 to 0.2 ns, output ramp 0.2 to 0.3 ns, supply pulse 0.2 to 0.3 ns."""
    time = np.arange(0, 2e-9 + STEP / 2, STEP)
    vin = ramp(time, 0.1e-9, 0.2e-9, *((0, 1.2) if input_rising else (1.2, 0)))
    vout = ramp(time, 0.2e-9, 0.3e-9, *((0, 1.2) if output_rising else (1.2, 0)))
    iin = np.where((time > 0.1e-9) & (time < 0.2e-9), -50e-6, 0.0) - gate
    inside = (time >= 0.2e-9 - STEP / 2) & (time < 0.3e-9 - STEP / 2)
    ivdd = -(static + np.where(inside, pulse, 0.0))
    return np.column_stack([time, vin, vout, iin, ivdd])


def test_delay_and_slew_of_falling_output():
    found = ch.measure(wave(), 1.2, 1e-15, input_rising=True, output_rising=False)
    assert found.delay == pytest.approx(100e-12, abs=0.01e-12)
    assert found.slew == pytest.approx(60e-12, abs=0.01e-12)


def test_delay_and_slew_of_rising_output():
    found = ch.measure(wave(False, True), 1.2, 1e-15, input_rising=False, output_rising=True)
    assert found.delay == pytest.approx(100e-12, abs=0.01e-12)
    assert found.slew == pytest.approx(60e-12, abs=0.01e-12)


def test_wrong_sense_never_crosses():
    data = wave()
    with pytest.raises(MeasureError, match="never passes 0.6 V rising"):
        ch.crossing(data[:, 0], data[:, 2], 0.6, rising=True, after=0.1e-9)


def test_output_at_the_wrong_rail():
    with pytest.raises(MeasureError, match="ends at 0 V, not settled at 1.2 V"):
        ch.measure(wave(), 1.2, 1e-15, input_rising=True, output_rising=True)


def test_first_crossing_after_the_edge():
    data = wave()
    time = data[:, 0]
    # a glitch before the edge starts must not count
    data[:, 2] = np.where((time > 0.02e-9) & (time < 0.05e-9), 0.0, data[:, 2])
    found = ch.measure(data, 1.2, 1e-15, input_rising=True, output_rising=False)
    assert found.delay == pytest.approx(100e-12, abs=0.01e-12)


def test_unsettled_output():
    data = wave()
    data[-5:, 2] = 0.02
    with pytest.raises(MeasureError, match="not settled"):
        ch.measure(data, 1.2, 1e-15, input_rising=True, output_rising=False)


def test_energy_less_static_power():
    # 100 uA for 100 ps is 10 fC, so 12 fJ at 1.2 V
    found = ch.measure(wave(), 1.2, 1e-15, input_rising=True, output_rising=False)
    assert found.energy == pytest.approx(12e-15, rel=1e-3)


def test_energy_less_load_on_rising_output():
    # 1 fF at 1.2 V takes 1.44 fJ from VDD
    found = ch.measure(wave(False, True), 1.2, 1e-15, input_rising=False, output_rising=True)
    assert found.energy == pytest.approx(12e-15 - 1.44e-15, rel=1e-3)


def test_input_charge_and_gate_leakage():
    # 50 uA for 100 ps into the pin is 5 fC; the driver's 1 nA at 1.2 V adds to the leakage
    found = ch.measure(wave(False, True, gate=1e-9), 1.2, 1e-15, input_rising=False, output_rising=True)
    assert found.charge == pytest.approx(5e-15 + 2e-9 * 1e-9, rel=1e-3)
    assert found.leakage == pytest.approx(1e-6 * 1.2 + 1e-9 * 1.2, rel=1e-6)


def test_bias_capacitance():
    time = np.arange(0, 2e-9, STEP)
    volts = ramp(time, 0.1e-9, 0.11e-9, 0.0, 0.01)
    current = -(1e-9 + np.where((time >= 0.1e-9) & (time < 0.2e-9), 1e-6, 0.0))
    # 1 uA for 100 ps is 0.1 fC on 10 mV
    assert ch.bias_capacitance(np.column_stack([time, volts, current])) == pytest.approx(10e-15, rel=0.02)


def test_missing_waveform(tmp_path):
    with pytest.raises(MeasureError, match="no waveform"):
        ch.read_wave(tmp_path / "point000.txt", 4)


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 1\n", "garbled waveform"),
    ("\n".join(f"{index}e-12 0 0" for index in range(20)), "not 5 columns"),
    ("\n".join(f"{index % 5}e-12 0 0 0 0" for index in range(20)), "time does not rise"),
    ("\n".join(f"{index - (index > 10)}e-12 0 0 0 0" for index in range(20)), "time does not rise"),
    ("\n".join(f"{index}e-12 0 nan 0 0" for index in range(20)), "not finite"),
])
def test_garbled_waveform(tmp_path, text, message):
    path = tmp_path / "point000.txt"
    path.write_text(text + "\n")
    with pytest.raises(MeasureError, match=message):
        ch.read_wave(path, 4)


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def figures(library: ch.Library, name: str, offset: float) -> ch.Figures:
    cell = library.cell(name)
    shape = (len(library.transitions), len(library.loads))
    grid = np.arange(shape[0] * shape[1]).reshape(shape) / 1000
    return ch.Figures(
        cell=cell, corner=TT,
        delay={"rise": grid + offset, "fall": grid + offset + 0.5},
        slew={"rise": grid + offset + 0.1, "fall": grid + offset + 0.2},
        energy={"rise": grid + 0.003, "fall": grid + 0.004},
        capacitance={"rise": 0.004, "fall": 0.006},
        leakage={0: 80.0, 1: 100.0},
        bias={port: 0.02 for port in cell.bias},
    )


@pytest.fixture
def written(tmp_path):
    library = ch.read_library(BASE)
    found = {"tc_inv": figures(library, "tc_inv", 0.01), "tc_buf": figures(library, "tc_buf", 0.02)}
    areas = {name: ch.area_um2(CASES / "cells.lef", name) for name in ("tc_inv", "tc_buf", "tc_tap")}
    areas["tc_fill"] = 0.48 * 6.72
    path = tmp_path / "tc_tt.lib"
    path.write_text(ch.liberty(library, TT, found, areas))
    return path


def test_liberty_round_trip(written):
    top = liberty.read(written)
    assert top.args == ["tc_tt"]
    inv = top.one("cell", "tc_inv")
    assert float(inv.value("area")) == pytest.approx(9.6768)
    timing = inv.one("pin", "Y").one("timing")
    assert timing.value("timing_sense") == "negative_unate"
    # rise and fall tables keep their own values, 0.5 ns apart
    assert liberty.entry(timing.one("cell_rise"), 0.4, 0.001) == pytest.approx(0.014)
    assert liberty.entry(timing.one("cell_fall"), 0.4, 0.001) == pytest.approx(0.514)
    assert liberty.entry(timing.one("fall_transition"), 0.02, 0.01) == pytest.approx(0.211)
    assert float(inv.one("pin", "A").value("rise_capacitance")) == pytest.approx(0.004)
    assert float(inv.value("cell_leakage_power")) == pytest.approx(90.0)
    whens = {group.value("when"): float(group.value("value")) for group in inv.find("leakage_power")}
    assert whens == {"!A": 80.0, "A": 100.0}


def test_liberty_template_axes(written):
    # OpenSTA's power analysis refuses input_net_transition on a power table
    top = liberty.read(written)
    [delay] = top.find("lu_table_template")
    [energy] = top.find("power_lut_template")
    assert delay.value("variable_1") == "input_net_transition"
    assert energy.value("variable_1") == "input_transition_time"
    assert energy.value("variable_2") == delay.value("variable_2") == "total_output_net_capacitance"


def test_liberty_bias_pin_and_physical_cells(written):
    top = liberty.read(written)
    buf = top.one("cell", "tc_buf")
    assert buf.one("pin", "X").one("timing").value("timing_sense") == "positive_unate"
    assert float(buf.one("pin", "VB").value("capacitance")) == pytest.approx(0.02)
    assert buf.one("pin", "VB").find("timing") == []
    assert top.one("cell", "tc_fill").value("is_filler_cell") == "true"
    assert "is_filler_cell" not in top.one("cell", "tc_tap").attributes


def test_area_from_lef():
    assert ch.area_um2(CASES / "cells.lef", "tc_buf") == pytest.approx(16.128)


def test_area_without_size():
    with pytest.raises(CharacteriseError, match="no SIZE of macro tc_nosize"):
        ch.area_um2(CASES / "cells.lef", "tc_nosize")


# Each is refused with the file's name, never read on or left as an IndexError
GARBLED = [
    ("unclosed.lib", "braces do not balance or its last statement is cut short"),
    ("open_at_end.lib", "braces do not balance or its last statement is cut short"),
    ("no_close_paren.lib", "garbled Liberty at line 3, unexpected '{'"),
    ("bare_name.lib", "garbled Liberty at line 5, unexpected '}'"),
    ("two_libraries.lib", "exactly one library group and nothing beside it"),
    ("stray_attribute.lib", "exactly one library group and nothing beside it"),
    ("no_value.lib", "attribute area has no value"),
    ("area_twice.lib", "cell (tc_inv) gives area twice"),
    ("garbled_table.lib", "garbled number list '0.03, O.04'"),
    ("no_index.lib", "cell_rise (delay_2x2) has no index_1"),
]


@pytest.mark.parametrize("name, message", GARBLED)
def test_garbled_liberty(name, message):
    with pytest.raises(LibertyError, match=re.escape(f"{CASES / name}: ")) as error:
        liberty.read(CASES / name)
    assert message in str(error.value)


# liberty-parser takes the ';' after a simple attribute as optional, and so
# does OpenSTA, which reads this file without a word. Listed as a miss.
@pytest.mark.xfail(strict=True, reason="liberty-parser reads a simple attribute without its ';'")
def test_liberty_without_semicolon():
    with pytest.raises(LibertyError, match="no_semicolon.lib"):
        liberty.read(CASES / "no_semicolon.lib")


def test_liberty_not_text(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"library (tc_tt) {\n  area : \xff\xfe;\n}\n")
    with pytest.raises(LibertyError, match="binary.lib: garbled Liberty, not a text file"):
        liberty.read(path)


@pytest.mark.parametrize("body, message", [
    ("", "nothing beside it"),
    ("/* no library */\n", "nothing beside it"),
    ("library (tc_tt) {\n}\n}\n", "braces do not balance"),
    ("library (tc_tt) {\n  cell (tc_inv) {\n  }\n}\n}\n}\n", "braces do not balance"),
    ("library (tc_tt) {\n}\n}\ncell (tc_inv) {\n", "braces do not balance"),
    ("cell (tc_inv) {\n}\n", "nothing beside it"),
])
def test_liberty_without_one_library(tmp_path, body, message):
    path = tmp_path / "odd.lib"
    path.write_text(body)
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty.read(path)


# The garbled table case with its letter O put right, then spoilt again
@pytest.mark.parametrize("old, new, message", [
    ('"0.03, 0.04"', '"0.03, 0.04"', None),
    ('"0.03, 0.04"', '"0.03, nan"', "not a finite number"),
    ('"0.03, 0.04"', '"0.03"', "2 rows for 2 by 2 indices"),
    ('index_2 ("0.001, 0.01");', 'index_2 ("0.001, inf");', "not a finite number"),
])
def test_liberty_table_entries(tmp_path, old, new, message):
    path = tmp_path / "table.lib"
    text = (CASES / "garbled_table.lib").read_text().replace("O.04", "0.04")
    assert old in text
    path.write_text(text.replace(old, new))
    if message is None:
        timing = liberty.read(path).one("cell", "tc_inv").one("pin", "Y").one("timing")
        assert liberty.entry(timing.one("cell_rise"), 0.4, 0.01) == pytest.approx(0.04)
    else:
        with pytest.raises(LibertyError, match=f"table.lib: .*{re.escape(message)}"):
            liberty.read(path)


def test_missing_liberty(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file"):
        liberty.read(tmp_path / "absent.lib")


@pytest.mark.parametrize("transition, load, message", [
    (0.4, 0.01, None),
    (0.02, 0.001, None),
    (0.41, 0.01, "transition 0.41 lies past the table"),
    (0.019, 0.01, "transition 0.019 lies past the table"),
    (0.4, 0.0101, "load 0.0101 lies past the table"),
    (0.05, 0.01, "transition 0.05 is no grid point"),
])
def test_table_entry_limits(written, transition, load, message):
    timing = liberty.read(written).one("cell", "tc_inv").one("pin", "Y").one("timing")
    if message is None:
        liberty.entry(timing.one("cell_rise"), transition, load)
    else:
        with pytest.raises(LibertyError, match=message):
            liberty.entry(timing.one("cell_rise"), transition, load)


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

def test_verilog_carries_rise_and_fall(written, tmp_path):
    out = tmp_path / "tc_inv.v"
    verilog.write(CASES / "tc_inv.v", "tc_inv", written, BASE, out)
    text = out.read_text()
    # reference 0.1 ns into 0.01 pF is row 1, column 1 of the case tables
    assert "(A => Y) = (0.013, 0.513);" in text
    assert "`timescale 1ns/1ps" in text and "10ps" not in text
    assert text.index("endspecify") < text.index("endmodule")
    assert "Generated by plumbdelay.views.verilog" in text


def test_verilog_without_arcs(written, tmp_path):
    source = tmp_path / "tc_tap.v"
    source.write_text("// ---\n// tc_tap.v   tap\n// ---\n`timescale 1ns/1ps\nmodule tc_tap ();\nendmodule\n")
    out = tmp_path / "out.v"
    verilog.write(source, "tc_tap", written, BASE, out)
    assert "specify" not in out.read_text()
    assert "no timing arcs" in out.read_text()


def test_verilog_two_modules(written, tmp_path):
    with pytest.raises(VerilogError, match="not exactly tc_inv"):
        verilog.write(CASES / "tc_two.v", "tc_inv", written, BASE, tmp_path / "out.v")


def test_verilog_missing_model(written, tmp_path):
    with pytest.raises(VerilogError, match="no Verilog model"):
        verilog.write(tmp_path / "absent.v", "tc_inv", written, BASE, tmp_path / "out.v")


@pytest.mark.parametrize("name", [name for name, _ in GARBLED] + [
    pytest.param("no_semicolon.lib", marks=pytest.mark.xfail(
        strict=True, reason="liberty-parser reads a simple attribute without its ';'"))])
def test_verilog_refuses_garbled_liberty(name, tmp_path, capsys):
    out = tmp_path / "tc_inv.v"
    arguments = ["--cell", "tc_inv", "--model", str(CASES / "tc_inv.v"), "--liberty", str(CASES / name),
                 "--library", str(BASE), "--out", str(out)]
    assert verilog.main(arguments) == 1
    assert f"verilog: {CASES / name}: " in capsys.readouterr().err
    assert not out.exists()


def test_verilog_exit_status(tmp_path):
    found = run_module("plumbdelay.views.verilog", "--cell", "tc_inv", "--model", CASES / "tc_inv.v",
                       "--liberty", CASES / "stray_attribute.lib", "--library", BASE, "--out", tmp_path / "x.v")
    assert found.returncode == 1
    assert "stray_attribute.lib: a Liberty file holds exactly one library group" in found.stderr
    assert "Traceback" not in found.stderr


def test_verilog_timing_without_related_pin(tmp_path, capsys):
    # read whole, then refused where the arcs ask for the attribute
    assert "related_pin" not in liberty.read(CASES / "no_related_pin.lib").one("cell", "tc_inv").one(
        "pin", "Y").one("timing").attributes
    out = tmp_path / "tc_inv.v"
    arguments = ["--cell", "tc_inv", "--model", str(CASES / "tc_inv.v"), "--liberty",
                 str(CASES / "no_related_pin.lib"), "--library", str(BASE), "--out", str(out)]
    assert verilog.main(arguments) == 1
    assert f"verilog: {CASES / 'no_related_pin.lib'}: timing () has no related_pin" in capsys.readouterr().err
    assert not out.exists()


def test_verilog_cell_not_in_liberty(written, tmp_path):
    with pytest.raises(LibertyError, match="0 groups cell"):
        verilog.write(CASES / "tc_inv.v", "tc_other", written, BASE, tmp_path / "out.v")
