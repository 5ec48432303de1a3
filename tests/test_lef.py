# ------------------------------------------------------------------------------
# test_lef.py   LEF writer on small test layouts
# ------------------------------------------------------------------------------

import re

import pytest

from plumbdelay.views import lef
from tests.cases import layouts


@pytest.fixture
def cell(tmp_path):
    gds = layouts.buffer_cell(tmp_path / "tc_buf.gds")
    model = layouts.buffer_model(tmp_path / "tc_buf.v")
    return gds, model


def pin_block(text, net):
    match = re.search(rf"  PIN {net}\n(.*?)  END {net}\n", text, re.S)
    assert match, f"no PIN {net}"
    return match.group(1)


# ------------------------------------------------------------------------------
# Normal cell
# ------------------------------------------------------------------------------

def test_macro_size_site_and_class(cell):
    text = lef.macro(cell[0], "tc_buf", cell[1])
    assert "SIZE 0.96 BY 6.72 ;" in text
    assert "SITE plumb_site ;" in text
    assert "CLASS CORE ;" in text


def test_pins_and_directions(cell):
    text = lef.macro(cell[0], "tc_buf", cell[1])
    assert "DIRECTION INPUT ;" in pin_block(text, "A")
    assert "DIRECTION OUTPUT ;" in pin_block(text, "X")
    assert "RECT 0.14 1 0.34 5 ;" in pin_block(text, "A")
    assert "LAYER Metal2 ;" in pin_block(text, "X")


def test_rails_are_abutment_pins(cell):
    text = lef.macro(cell[0], "tc_buf", cell[1])
    vss = pin_block(text, "VSS")
    assert "USE GROUND ;" in vss and "SHAPE ABUTMENT ;" in vss
    assert "RECT 0 -0.31 0.96 0.31 ;" in vss
    assert "RECT 0 6.41 0.96 7.03 ;" in pin_block(text, "VDD")


def test_other_metal_is_obstruction(cell):
    text = lef.macro(cell[0], "tc_buf", cell[1])
    obs = text.split("  OBS\n")[1]
    assert "LAYER Metal1 ;" in obs
    assert "RECT 0.3 2 0.7 2.3 ;" in obs


def test_function_sets_class(cell):
    assert "CLASS CORE SPACER ;" in lef.macro(cell[0], "tc_buf", cell[1], "fill")
    assert "CLASS CORE WELLTAP ;" in lef.macro(cell[0], "tc_buf", cell[1], "tie")


def test_site_lef():
    text = lef.site()
    assert "SITE plumb_site" in text
    assert "SIZE 0.48 BY 6.72 ;" in text
    assert "SYMMETRY Y ;" in text


def test_write_cell_file(cell, tmp_path):
    out = tmp_path / "lef" / "tc_buf.lef"
    lef.write_cell(cell[0], "tc_buf", cell[1], "", out)
    text = out.read_text()
    assert text.startswith("VERSION 5.8 ;")
    assert text.rstrip().endswith("END LIBRARY")


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, cell):
    with pytest.raises(lef.LefError, match="no layout"):
        lef.macro(tmp_path / "absent.gds", "tc_buf", cell[1])


def test_lef_error_is_value_error(tmp_path, cell):
    assert issubclass(lef.LefError, ValueError)
    with pytest.raises(ValueError):
        lef.macro(tmp_path / "absent.gds", "tc_buf", cell[1])


def test_garbled_gds_fails(tmp_path, cell):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    with pytest.raises(lef.LefError):
        lef.macro(garbled, "tc_buf", cell[1])


def test_missing_cell_fails(cell):
    with pytest.raises(lef.LefError, match="no cell"):
        lef.macro(cell[0], "other", cell[1])


def test_missing_model_fails(tmp_path, cell):
    with pytest.raises(lef.LefError, match="no Verilog model"):
        lef.macro(cell[0], "tc_buf", tmp_path / "absent.v")


def test_garbled_model_fails(tmp_path, cell):
    model = tmp_path / "garbled.v"
    model.write_text("input A;\noutput X;\n")
    with pytest.raises(lef.LefError, match="no module"):
        lef.macro(cell[0], "tc_buf", model)


def test_label_off_metal_fails(tmp_path):
    gds = layouts.buffer_cell(tmp_path / "c.gds", label_a_on_metal=False)
    model = layouts.buffer_model(tmp_path / "c.v")
    with pytest.raises(lef.LefError, match="label 'A' is on no Metal2"):
        lef.macro(gds, "tc_buf", model)


def test_width_just_off_grid_fails(tmp_path):
    gds = layouts.buffer_cell(tmp_path / "c.gds", width=0.965)
    model = layouts.buffer_model(tmp_path / "c.v")
    with pytest.raises(ValueError, match="site"):
        lef.macro(gds, "tc_buf", model)


def test_wrong_height_fails(tmp_path):
    gds = layouts.buffer_cell(tmp_path / "c.gds", height=6.30)
    model = layouts.buffer_model(tmp_path / "c.v")
    with pytest.raises(lef.LefError, match="height"):
        lef.macro(gds, "tc_buf", model)


def test_missing_boundary_fails(tmp_path):
    gds = layouts.buffer_cell(tmp_path / "c.gds", with_boundary=False)
    model = layouts.buffer_model(tmp_path / "c.v")
    with pytest.raises(lef.LefError, match="prBoundary"):
        lef.macro(gds, "tc_buf", model)


def test_model_port_without_label_fails(tmp_path, cell):
    model = tmp_path / "extra.v"
    model.write_text("module tc_buf (A, B, X);\n  input A, B;\n  output X;\nendmodule\n")
    with pytest.raises(lef.LefError, match="port 'B'"):
        lef.macro(cell[0], "tc_buf", model)
