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
from tests.cases import run_module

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
        text = text.replace(old, new, 1)
    return text


STAGE_2 = "[[starved.stage]]\nn = { w = 0.6, l = 0.35, fingers = 1 }\np = { w = 3.0, l = 0.19, fingers = 2 }\n\n"


@pytest.mark.parametrize("old, new, message", [
    ('path     = "klayout.db"', 'path     = "flexcell"', "not klayout.db"),
    ('kind         = "degenerated"', 'kind         = "mirror"', "only the degenerated stage"),
    ("degeneration = { w = 0.5, l = 0.5, bars = 1 }\n", "", "degeneration is missing"),
    ("l = 0.5, bars = 1 }", "l = 0.5, bars = 2 }", "bars = 2 is not an odd whole number"),
    ("l = 0.5, bars = 1 }", "l = 0.5, bars = 0 }", "bars = 0 is not an odd whole number"),
    ("n = { w = 0.6, l = 0.35, fingers = 1 }", "n = { w = 0.6, l = 0.35 }", "slow_n_1.fingers is missing"),
    ("p = { w = 3.0, l = 0.19, fingers = 2 }", "p = { l = 0.19, fingers = 2 }", "slow_p_2.w is missing"),
    ("p = { w = 3.0, l = 0.19, fingers = 2 }", "p = { w = 3.0, l = 0.19, fingers = 0 }", "slow_p_2.fingers is not a whole"),
    ("p = { w = 3.0, l = 0.19, fingers = 2 }", 'p = { w = 3.0, l = 0.19, fingers = "2" }', "slow_p_2.fingers is not a whole"),
    ("n = { w = 0.6, l = 0.35, fingers = 1 }", "n = { w = 0.603, l = 0.35, fingers = 1 }", "off the"),
    ("n = { w = 0.6, l = 0.35, fingers = 1 }", "n = { w = -0.6, l = 0.35, fingers = 1 }", "positive"),
    ("wn      = 1.0", "wn      = 1.003", "out_1.wn = 1.003 um is off the"),
    ("fingers = 2\n\n[[output]]", "\n[[output]]", "out_1.fingers is missing"),
    (STAGE_2, "", "2 slow stages"),
])
def test_bad_sizes_fail(tmp_path, old, new, message):
    with pytest.raises(delaycell.LayoutError, match=message):
        delaycell.read_sizes(write(tmp_path, sizes_text(**{old: new})))


def test_sizes_without_path_exits_one(tmp_path):
    text = SIZES.read_text()
    assert text.count('"klayout.db"') == 1
    sizes = write(tmp_path, "\n".join(line for line in text.splitlines() if not line.startswith("path ")))
    found = run_module("plumbdelay.cells.delaycell", sizes, "--out", tmp_path / "cell.gds")
    assert found.returncode == 1
    assert found.stderr.splitlines() == [f"delaycell: {sizes}: 'path' is missing"]
    assert not (tmp_path / "cell.gds").exists()


def test_pmos_length_defaults_to_the_least(tmp_path):
    text = sizes_text(**{"p = { w = 3.0, l = 0.19, fingers = 2 }": "p = { w = 3.0, fingers = 2 }"})
    spec = delaycell.read_sizes(write(tmp_path, text))
    assert spec["starved"]["stage"][1]["p"]["l"] == pytest.approx(0.13)
    assert spec["starved"]["stage"][2]["p"]["l"] == pytest.approx(0.19)
    assert spec["starved"]["stage"][0]["p"]["l"] == pytest.approx(0.29)


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

def test_finger_at_the_limit_is_drawn():
    assert delaycell.split(2.63, 2, 1.315, "m") == 1.315


def test_finger_just_past_the_limit_fails_by_name():
    with pytest.raises(delaycell.LayoutError, match="m: 2 fingers of 1.320 um are over"):
        delaycell.split(2.64, 2, 1.315, "m")


def test_finger_split_off_the_grid_fails():
    # 0.61 / 2 = 0.305 is on the 0.005 um grid, 0.61 / 4 is not
    assert delaycell.split(0.61, 2, 1.0, "m") == 0.305
    with pytest.raises(delaycell.LayoutError, match="off the"):
        delaycell.split(0.61, 4, 1.0, "m")


def test_finger_under_the_least_active_fails():
    assert delaycell.split(0.30, 2, 1.0, "m") == 0.15
    with pytest.raises(delaycell.LayoutError, match="under Act.a"):
        delaycell.split(0.28, 2, 1.0, "m")


@pytest.mark.parametrize("count", [0, 1.0, True, "1"])
def test_finger_count_not_a_whole_number_fails(count):
    with pytest.raises(delaycell.LayoutError, match="not a whole number"):
        delaycell.split(1.0, count, 1.0, "m")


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

def test_output_inverter_in_one_finger():
    inverter = delaycell.inverter({"wn": 1.15, "wp": 2.25, "fingers": 1}, "x")
    assert inverter["count"] == 1
    assert (inverter["n"].w, inverter["p"].w) == (1.15, 2.25)


def test_output_inverter_in_two_fingers():
    assert delaycell.C_FINGER_P_MAX == pytest.approx(2.26)
    inverter = delaycell.inverter({"wn": 1.2, "wp": 2.4, "fingers": 2}, "x")
    assert inverter["p"].fingers == inverter["n"].fingers == 2
    assert (inverter["n"].w, inverter["p"].w) == (0.6, 1.2)


def test_output_pmos_past_the_band_limit_fails():
    # One finger over C_FINGER_P_MAX would come within PNP_CLEAR of the nBuLay band.
    delaycell.inverter({"wn": 1.2, "wp": 2.26, "fingers": 1}, "x")
    with pytest.raises(delaycell.LayoutError, match="x PMOS: 1 fingers of 2.265"):
        delaycell.inverter({"wn": 1.2, "wp": 2.265, "fingers": 1}, "x")


def test_output_inverter_in_three_fingers_fails():
    with pytest.raises(delaycell.LayoutError, match="out_2: 3 fingers"):
        delaycell.inverter({"wn": 1.2, "wp": 2.4, "fingers": 3}, "out_2")


def test_drawn_output_pmos_stays_under_the_band(spec):
    moved = copy.deepcopy(spec)
    moved["output"][1] |= {"wn": 1.15, "wp": 2.26, "fingers": 1}
    canvas = delaycell.draw(moved)
    gates = region(canvas, "GatPoly") & region(canvas, "Activ") & region(canvas, "pSD")
    upper = [box for box in (p.bbox().to_dtype(tpl.DBU) for p in gates.each())
             if box.bottom == pytest.approx(delaycell.P_BOTTOM)]
    assert max(box.top for box in upper) <= delaycell.NBL_BAND - delaycell.PNP_CLEAR + 1e-6
    assert max(box.top for box in upper) <= delaycell.VDD_TAP[0] - rules.PSD_NW_N_SPACE - rules.PSD_PGATE_ENC + 1e-6
    assert [round(box.height(), 3) for box in upper].count(2.26) == 1


# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------

def test_boundary_on_site_grid_within_forty_sites(drawn):
    box = dbox(region(drawn, "prBoundary"))
    assert (box.left, box.bottom, box.top) == (0, 0, pytest.approx(tpl.CELL_HEIGHT))
    assert tpl.check_width(round(box.width(), 3)) == 34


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


def test_signal_pins_meet_the_metal2_area(drawn):
    for box in boxes(drawn, "Metal2.pin"):
        assert box.width() * box.height() >= rules.M2_AREA - 1e-9


def test_nwell_edge_at_both_sides(drawn):
    width = dbox(region(drawn, "prBoundary")).width()
    nwell = region(drawn, "NWell")
    for x in (0.05, width - 0.05):
        column = nwell & kdb.Region(kdb.DBox(x - 0.01, -1, x + 0.01, 8).to_itype(tpl.DBU))
        assert dbox(column).bottom == pytest.approx(tpl.NWELL_EDGE)


def test_isolation_margins_to_the_vss_edge(drawn):
    assert dbox(region(drawn, "nBuLay")).bottom == pytest.approx(rules.NBL_SPACE_OTHER / 2)
    assert dbox(region(drawn, "NWell")).bottom == pytest.approx(rules.NW_SPACE_OTHER / 2)


def isolated_nbulay(canvas):
    """The nBuLay under the isolated well, without its band under VDD."""
    below = kdb.Region(kdb.DBox(-1, -1, 100, delaycell.NBL_BAND - 0.01).to_itype(tpl.DBU))
    return dbox(region(canvas, "nBuLay") & below)


def test_nbulay_band_spans_the_cell_under_vdd(drawn):
    width = dbox(region(drawn, "prBoundary")).width()
    band = region(drawn, "nBuLay") & kdb.Region(kdb.DBox(-1, delaycell.NBL_BAND, 100, 8).to_itype(tpl.DBU))
    assert band.count() == 1
    box = dbox(band)
    assert (box.left, box.right) == (0, pytest.approx(width))
    assert (box.bottom, box.top) == (pytest.approx(delaycell.NBL_BAND), pytest.approx(tpl.rails()[1].top))
    assert region(drawn, "nBuLay").count() == 1


def isolated_gates(canvas):
    gates = region(canvas, "GatPoly") & region(canvas, "Activ")
    return gates & (region(canvas, "nBuLay") - region(canvas, "NWell"))


def test_isolated_devices_inside_the_nbulay(drawn):
    # Gate regions inside the drawn nBuLay but outside NWell are the slow NMOS.
    isolated = isolated_gates(drawn)
    assert isolated.count() == 3
    enclosed = region(drawn, "nBuLay").sized(-round(rules.NBL_ISO_ENC / tpl.DBU))
    assert (isolated - enclosed).is_empty()


def test_pmos_keep_off_the_drawn_nbulay(drawn):
    # Magic reads P+ diffusion over a narrow drawn nBuLay in NWell as a pnpMPA.
    pdiff = region(drawn, "Activ") & region(drawn, "pSD") & region(drawn, "NWell")
    clear = round(delaycell.PNP_CLEAR / tpl.DBU) - 1
    assert (pdiff.sized(clear) & region(drawn, "nBuLay")).is_empty()
    assert pdiff.count() == 5


def test_moved_sizes_move_the_devices(spec):
    moved = copy.deepcopy(spec)
    moved["starved"]["stage"][1]["n"]["w"] = 0.8
    moved["starved"]["stage"][2]["p"] |= {"w": 3.3, "fingers": 3}
    canvas = delaycell.draw(moved)
    heights = sorted(round(p.bbox().to_dtype(tpl.DBU).height(), 3) for p in isolated_gates(canvas).each())
    width = spec["starved"]["stage"][0]["n"]["w"]
    assert heights == [width, width, 0.8]
    gates = region(canvas, "GatPoly") & region(canvas, "Activ") & region(canvas, "pSD")
    slow = [p.bbox().to_dtype(tpl.DBU) for p in gates.each()]
    assert sorted(round(box.height(), 3) for box in slow if box.bottom == pytest.approx(delaycell.P_BOTTOM)
                  and box.left > isolated_nbulay(canvas).right).count(1.1) == 3


@pytest.mark.parametrize("stage, key, value, match", [
    (0, "fingers", 2, "slow_n_1: 2 fingers"),
    (1, "l", 0.12, "slow_n_2: L = 0.12 um is under Gat.a"),
])
def test_undrawable_isolated_nmos_fails_by_name(spec, stage, key, value, match):
    moved = copy.deepcopy(spec)
    moved["starved"]["stage"][stage]["n"][key] = value
    with pytest.raises(delaycell.LayoutError, match=match):
        delaycell.draw(moved)


def test_isolated_nmos_just_past_its_height_fails_by_name(spec):
    moved = copy.deepcopy(spec)
    moved["starved"]["stage"][2]["n"]["w"] = 1.44
    with pytest.raises(delaycell.LayoutError, match="slow_n_3: 1 fingers of 1.440 um are over"):
        delaycell.draw(moved)


def test_tall_isolated_nmos_leaves_no_room_for_the_a_via(spec):
    # Every slow NMOS takes the gate contact row of the tallest, and the A via
    # sits over the first one.
    moved = copy.deepcopy(spec)
    moved["starved"]["stage"][2]["n"]["w"] = 1.05
    delaycell.draw(moved)
    moved["starved"]["stage"][2]["n"]["w"] = 1.43
    with pytest.raises(delaycell.LayoutError, match="slow_n_1: .* no room for the A via under the ptap ring by M1.b"):
        delaycell.draw(moved)


def test_empty_isolation_has_no_gates(spec):
    canvas = delaycell.draw(copy.deepcopy(spec), empty=True)
    assert region(canvas, "GatPoly").is_empty()
    assert not region(canvas, "nBuLay").is_empty()
    assert canvas.cell.name == "pd_dlys_1_iso"


def test_short_rsil_fails(spec):
    moved = copy.deepcopy(spec)
    moved["starved"]["degeneration"]["l"] = 0.45
    with pytest.raises(delaycell.LayoutError, match="under the kit's least"):
        delaycell.draw(moved)


def test_series_bars_widen_the_cell(spec):
    moved = copy.deepcopy(spec)
    moved["starved"]["degeneration"] |= {"l": 1.05, "bars": 5}
    canvas = delaycell.draw(moved)
    assert len(list(region(canvas, "RES").each())) == 15
    assert canvas.cell.dbbox().width() > delaycell.draw(copy.deepcopy(spec)).cell.dbbox().width()
    moved["starved"]["degeneration"]["l"] = 1.10
    with pytest.raises(delaycell.LayoutError, match="does not fit below the well edge"):
        delaycell.draw(moved)


# ------------------------------------------------------------------------------
# Loop bounds
# ------------------------------------------------------------------------------

PSD_SPACE = 0.31                   # pSD.b


def loop_point(spec, **values):
    """The sizes with some of the [loop] table's sizes set, by their names there."""
    moved = copy.deepcopy(spec)
    keys = {item["name"]: item["keys"] for item in moved["loop"]["size"]}
    for name, value in values.items():
        for key in keys[name]:
            *path, last = key.split(".")
            table = moved
            for part in path:
                table = table[int(part)] if part.isdigit() else table[part]
            table[last] = value
    return moved


def right_neighbour_psd(canvas):
    """The cell's pSD with a row cell's pSD overhang abutted on its right side."""
    width = dbox(region(canvas, "prBoundary")).width()
    overhang = kdb.DBox(width - tpl.TIE_PSD_OVERHANG, tpl.NWELL_EDGE, width + 1, tpl.CELL_HEIGHT)
    return (region(canvas, "pSD") + kdb.Region(overhang.to_itype(tpl.DBU))).merged()


@pytest.mark.parametrize("values", [
    {"first_p_l": 0.33},
    {"slow_n_l": 0.45},
    {"slow_n_l": 0.40},
    {"slow_n_l": 0.40, "first_p_w": 1.1},
], ids=str)
def test_last_pmos_psd_keeps_its_space_to_the_next_cell(spec, values):
    canvas = delaycell.draw(loop_point(spec, **values))
    width = dbox(region(canvas, "prBoundary")).width()
    upper = region(canvas, "pSD") & kdb.Region(kdb.DBox(0, tpl.NWELL_EDGE, width + 1, 6).to_itype(tpl.DBU))
    right = max(p.bbox().to_dtype(tpl.DBU).right for p in upper.each())
    inside = width - PSD_SPACE - tpl.TIE_PSD_OVERHANG
    assert right == pytest.approx(width + tpl.TIE_PSD_OVERHANG) or right <= inside + 1e-6
    assert right_neighbour_psd(canvas).space_check(round(PSD_SPACE / tpl.DBU)).is_empty()


def metal1_faults(canvas):
    metal1 = region(canvas, "Metal1")
    close = metal1.space_check(round(rules.M1_SPACE / tpl.DBU))
    small = [p for p in metal1.each() if p.area() * tpl.DBU ** 2 < rules.M1_AREA - 1e-9]
    return [edge.first.to_dtype(tpl.DBU) for edge in close.each()], [p.bbox().to_dtype(tpl.DBU) for p in small]


@pytest.mark.parametrize("values", [
    {"slow_n_w": 0.40},
    {"slow_n_w": 0.30},
    {"slow_n_w": 0.65},
    {"slow_n_w": 1.00},
    {"slow_n_l": 0.30},
    {"slow_n_l": 0.20, "slow_n_w": 0.30},
    {"first_p_w": 0.50},
], ids=str)
def test_loop_sizes_keep_metal1_space_and_area(spec, values):
    assert metal1_faults(delaycell.draw(loop_point(spec, **values))) == ([], [])


def isolated_gate_contacts(canvas):
    contacts = region(canvas, "Cont")
    isolated = region(canvas, "nBuLay") - region(canvas, "NWell")
    return (contacts & region(canvas, "GatPoly")) & isolated, (contacts & region(canvas, "Activ")) & isolated


@pytest.mark.parametrize("slow_n_l", [0.13, 0.20, 0.25, 0.30])
def test_drain_column_keeps_metal1_space_from_the_gate_contact(spec, slow_n_l):
    # Along the gate contact row, the first Metal1 right of the contact's own
    # is the drain column with the wire to the next gate.
    canvas = delaycell.draw(loop_point(spec, slow_n_l=slow_n_l, slow_n_w=0.40))
    gate_contacts, _ = isolated_gate_contacts(canvas)
    metal1 = region(canvas, "Metal1")
    gaps = []
    for contact in gate_contacts.each():
        box = contact.bbox()
        row = kdb.Region(kdb.Box(box.left - 200, box.bottom, box.right + 1000, box.top))
        pieces = sorted((p.bbox() for p in (metal1 & row).each()), key=lambda piece: piece.left)
        gaps.append((pieces[1].left - pieces[0].right) * tpl.DBU)
    assert len(gaps) == 3
    assert min(gaps) >= rules.M1_SPACE - 1e-9


@pytest.mark.parametrize("stage, w", [(1, 0.8), (2, 1.05)])
def test_each_drain_meets_the_next_gate_at_uneven_widths(spec, stage, w):
    moved = copy.deepcopy(spec)
    moved["starved"]["stage"][stage]["n"]["w"] = w
    canvas = delaycell.draw(moved)
    gate_contacts, columns = isolated_gate_contacts(canvas)
    joined = [kdb.Region(p) for p in region(canvas, "Metal1").interacting(gate_contacts).each()]
    assert [gate_contacts.interacting(piece).count() for piece in joined] == [1, 1, 1]

    # The first gate is on A, and each other one on one drain column alone
    drains = [{round(c.bbox().center().x) for c in columns.interacting(piece).each()} for piece in joined]
    assert sorted(len(xs) for xs in drains) == [0, 1, 1]


def test_long_degeneration_tail_keeps_metal2_space_from_the_pmos_gates(spec):
    moved = loop_point(spec, slow_n_w=0.7, slow_n_l=0.3, first_p_w=2.0, first_p_l=0.13, slow_p_w=4.4,
                       degeneration_l=1.05)
    canvas = delaycell.draw(moved)
    assert region(canvas, "Metal2").space_check(round(rules.M2_SPACE / tpl.DBU)).is_empty()


# ------------------------------------------------------------------------------
# Metal2 spacing
# ------------------------------------------------------------------------------

def spaced(first, second):
    canvas = delaycell.Canvas("m2")
    canvas.metal2_box(first[0], *first[1])
    canvas.metal2_box(second[0], *second[1])
    canvas.check_metal2()


def test_metal2_at_the_space_passes():
    spaced(("a", (0, 0, 0.2, 1)), ("b", (0.41, 0, 0.61, 1)))


@pytest.mark.parametrize("order", [0, 1])
def test_metal2_just_under_the_space_fails(order):
    pair = [("a", (0, 0, 0.2, 1)), ("b", (0.405, 0, 0.605, 1))]
    with pytest.raises(delaycell.LayoutError, match="under M2.b"):
        spaced(*pair[order:] + pair[:order])


def test_metal2_corners_measure_straight():
    # 0.15 um across and 0.15 um up is 0.212 um corner to corner
    spaced(("a", (0, 0, 0.2, 1)), ("b", (0.35, 1.15, 0.55, 2)))
    with pytest.raises(delaycell.LayoutError, match="under M2.b"):
        spaced(("a", (0, 0, 0.2, 1)), ("b", (0.34, 1.14, 0.54, 2)))


def test_metal2_of_one_net_may_touch():
    spaced(("a", (0, 0, 0.2, 1)), ("a", (0.1, 0.5, 0.3, 2)))


def test_stacked_via_meets_the_metal2_area():
    canvas = delaycell.Canvas("stack")
    canvas.riser("a", 1.0, 2.0, 2.0)
    box = dbox(region(canvas, "Metal2"))
    assert box.height() == pytest.approx(delaycell.M2_LEAST)
    assert box.width() * box.height() >= rules.M2_AREA - 1e-9


def test_drawn_cell_keeps_metal2_spacing(drawn):
    metal2 = region(drawn, "Metal2")
    assert metal2.space_check(round(rules.M2_SPACE / tpl.DBU)).is_empty()
