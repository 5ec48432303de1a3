# ------------------------------------------------------------------------------
# test_delaycell.py   delay cell layout generator
# ------------------------------------------------------------------------------

import copy
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from plumbdelay import rules
from plumbdelay import template as tpl
from plumbdelay.cells import delaycell

ROOT  = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "pd_dlys_1.toml"


@pytest.fixture(scope="module")
def spec():
    return delaycell.read_sizes(SIZES)


@pytest.fixture(scope="module")
def drawn(spec):
    return delaycell.draw(copy.deepcopy(spec))


def region(canvas, name):
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(name))).merged()


def dbox(reg):
    return reg.bbox().to_dtype(tpl.DBU)


def boxes(canvas, name):
    return [p.bbox().to_dtype(tpl.DBU) for p in region(canvas, name).each()]


# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "cell.toml"
    path.write_text(text)
    return path


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(delaycell.LayoutError, match="no sizes file"):
        delaycell.read_sizes(tmp_path / "none.toml")


def test_garbled_sizes_file_fails(tmp_path):
    with pytest.raises(delaycell.LayoutError):
        delaycell.read_sizes(write(tmp_path, "name = \n[starved"))


def sizes_text(**change):
    text = SIZES.read_text()
    for old, new in change.items():
        assert old in text
        text = text.replace(old, new)
    return text


@pytest.mark.parametrize("old, new, message", [
    ('path     = "klayout.db"', 'path     = "flexcell"', "not klayout.db"),
    ('kind         = "mirror"', 'kind         = "plain"', "mirror-starved"),
    ("bias_n       = { w = 0.64, l = 3.0 }\n", "", "bias_n is missing"),
    ("starve_n     = { w = 2.56, l = 3.0 }", "starve_n     = { w = 2.56 }", "starve_n.l is missing"),
    ("starve_n     = { w = 2.56, l = 3.0 }", "starve_n     = { w = 2.563, l = 3.0 }", "off the"),
    ("starve_n     = { w = 2.56, l = 3.0 }", "starve_n     = { w = -2.56, l = 3.0 }", "positive"),
    ("wn = 2.0", "wn = 2.003", "off the"),
])
def test_bad_sizes_fail(tmp_path, old, new, message):
    with pytest.raises(delaycell.LayoutError, match=message):
        delaycell.read_sizes(write(tmp_path, sizes_text(**{old: new})))


def test_switch_length_defaults_to_the_least(tmp_path):
    spec = delaycell.read_sizes(SIZES)
    assert spec["starved"]["switch_n"]["l"] == pytest.approx(0.13)


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

def test_finger_at_the_limit_stays_one():
    assert delaycell.fingers(1.315, 1.315, "m") == (1, 1.315)


def test_finger_just_past_the_limit_splits():
    assert delaycell.fingers(1.32, 1.315, "m") == (2, 0.66)


def test_finger_split_stays_on_grid():
    # 2.63 / 2 = 1.315 on the grid; 2.635 / 2 and / 3 are off it, 4 fingers fit
    assert delaycell.fingers(2.63, 1.315, "m") == (2, 1.315)
    assert delaycell.fingers(2.64, 1.315, "m") == (3, 0.88)


def test_finger_with_no_grid_split_fails():
    with pytest.raises(delaycell.LayoutError, match="no finger count"):
        delaycell.fingers(0.605, 0.3, "m")


# ------------------------------------------------------------------------------
# Tap strips
# ------------------------------------------------------------------------------

# Two contact pitches between the end contacts. At some places the span
# divides to just under 2.0 in floating point.
STRIP = 2 * delaycell.CNT_PITCH + 2 * (rules.CNT_ACT_ENC + rules.CNT_SIZE / 2)


def strip_contacts(start, length, horizontal):
    canvas = delaycell.Canvas("strip")
    if horizontal:
        canvas.tap_strip(start, 0.0, start + length, 0.30)
    else:
        canvas.tap_strip(0.0, start, 0.30, start + length)
    found = boxes(canvas, "Cont")
    return sorted((box.left, box.right) if horizontal else (box.bottom, box.top) for box in found)


@pytest.mark.parametrize("horizontal", [True, False])
@pytest.mark.parametrize("start", [0.0, 3.05, 10.37])
def test_two_pitch_strip_gets_three_contacts(start, horizontal):
    assert STRIP == pytest.approx(0.98)
    found = strip_contacts(start, 0.98, horizontal)
    assert len(found) == 3
    assert found[0][0] == pytest.approx(start + rules.CNT_ACT_ENC)
    assert found[-1][1] == pytest.approx(start + 0.98 - rules.CNT_ACT_ENC)


@pytest.mark.parametrize("horizontal", [True, False])
def test_strip_just_short_of_two_pitches_gets_two_contacts(horizontal):
    found = strip_contacts(3.05, 0.975, horizontal)
    assert len(found) == 2
    assert found[-1][0] - found[0][0] == pytest.approx(delaycell.CNT_PITCH)


# ------------------------------------------------------------------------------
# Output inverters
# ------------------------------------------------------------------------------

def test_output_pmos_under_the_tie_limit_stays_one_finger():
    inverter = delaycell.inverter({"wn": 1.15, "wp": 2.3}, "x")
    assert inverter["count"] == 1
    assert (inverter["n"].w, inverter["p"].w) == (1.15, 2.3)


def test_output_pmos_past_the_tie_limit_splits():
    # The one-finger limit ends the PMOS pSD short of the VDD tie.
    assert delaycell.C_FINGER_P_MAX == pytest.approx(2.315)
    inverter = delaycell.inverter({"wn": 1.2, "wp": 2.4}, "x")
    assert inverter["count"] == 2
    assert inverter["p"].fingers == inverter["n"].fingers == 2
    assert (inverter["n"].w, inverter["p"].w) == (0.6, 1.2)


def test_drawn_output_pmos_stays_under_the_vdd_tie(spec):
    moved = copy.deepcopy(spec)
    moved["output"][1] |= {"wn": 1.2, "wp": 2.4}
    canvas = delaycell.draw(moved)
    gates = region(canvas, "GatPoly") & region(canvas, "Activ") & region(canvas, "pSD")
    upper = [box for box in (p.bbox().to_dtype(tpl.DBU) for p in gates.each())
             if box.bottom == pytest.approx(delaycell.P_BOTTOM)]
    assert max(box.top for box in upper) <= delaycell.VDD_TAP[0] - rules.PSD_NW_N_SPACE - rules.PSD_PGATE_ENC + 1e-6
    assert [round(box.height(), 3) for box in upper].count(1.2) == 2


# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------

def test_boundary_on_site_grid(drawn):
    box = dbox(region(drawn, "prBoundary"))
    assert (box.left, box.bottom, box.top) == (0, 0, pytest.approx(tpl.CELL_HEIGHT))
    assert tpl.check_width(round(box.width(), 3)) == 64


def test_vbn_strap_on_metal3_short_of_the_sides(drawn):
    width = dbox(region(drawn, "prBoundary")).width()
    pins = boxes(drawn, "Metal3.pin")
    assert len(pins) == 1
    left, bottom, right, top = tpl.vbn_strap(round(width, 3))
    assert (pins[0].left, pins[0].bottom, pins[0].right, pins[0].top) == pytest.approx((left, bottom, right, top))
    metal3 = region(drawn, "Metal3")
    assert dbox(metal3).left >= tpl.VBN_SIDE_GAP - 1e-9
    assert dbox(metal3).right <= width - tpl.VBN_SIDE_GAP + 1e-9


def test_signal_pins_on_tracks(drawn):
    texts = {}
    index = drawn.layer("Metal2.text")
    for shape in drawn.cell.shapes(index).each():
        texts[shape.text_string] = shape.dtext.x
    assert set(texts) == {"A", "Y"}
    for x in texts.values():
        assert (x - tpl.PIN_TRACK_OFFSET) / tpl.PIN_TRACK_PITCH == pytest.approx(round((x - tpl.PIN_TRACK_OFFSET) / tpl.PIN_TRACK_PITCH))


def test_nwell_edge_at_both_sides(drawn):
    width = dbox(region(drawn, "prBoundary")).width()
    nwell = region(drawn, "NWell")
    for x in (0.05, width - 0.05):
        column = nwell & kdb.Region(kdb.DBox(x - 0.01, -1, x + 0.01, 8).to_itype(tpl.DBU))
        assert dbox(column).bottom == pytest.approx(tpl.NWELL_EDGE)


def test_isolation_margins_to_the_vss_edge(drawn):
    assert dbox(region(drawn, "nBuLay")).bottom == pytest.approx(rules.NBL_SPACE_OTHER / 2)
    assert dbox(region(drawn, "NWell")).bottom == pytest.approx(rules.NW_SPACE_OTHER / 2)


def test_isolated_devices_inside_the_nbulay(drawn):
    # Gate regions inside the drawn nBuLay but outside NWell are the isolated
    # NMOS: the switch, two starving fingers and the bias device.
    gates = region(drawn, "GatPoly") & region(drawn, "Activ")
    isolated = gates & (region(drawn, "nBuLay") - region(drawn, "NWell"))
    assert isolated.count() == 4
    enclosed = region(drawn, "nBuLay").sized(-round(rules.NBL_ISO_ENC / tpl.DBU))
    assert (isolated - enclosed).is_empty()


def test_moved_sizes_move_the_devices(spec):
    moved = copy.deepcopy(spec)
    moved["starved"]["starve_n"]["w"] = 2.4
    canvas = delaycell.draw(moved)
    gates = region(canvas, "GatPoly") & region(canvas, "Activ") & (region(canvas, "nBuLay") - region(canvas, "NWell"))
    heights = sorted(round(p.bbox().to_dtype(tpl.DBU).height(), 3) for p in gates.each())
    assert heights == [0.64, 0.8, 1.2, 1.2]


def test_empty_isolation_has_no_gates(spec):
    canvas = delaycell.draw(copy.deepcopy(spec), empty=True)
    assert region(canvas, "GatPoly").is_empty()
    assert not region(canvas, "nBuLay").is_empty()
    assert canvas.cell.name == "pd_dlys_1_iso"


def test_too_wide_isolated_switch_fails(spec):
    moved = copy.deepcopy(spec)
    moved["starved"]["switch_n"]["w"] = 1.4
    with pytest.raises(delaycell.LayoutError, match="one finger"):
        delaycell.draw(moved)


def test_short_rsil_fails(spec):
    moved = copy.deepcopy(spec)
    moved["starved"]["degeneration"]["l"] = 0.45
    with pytest.raises(delaycell.LayoutError, match="under the kit's least"):
        delaycell.draw(moved)
