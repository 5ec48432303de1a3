# ------------------------------------------------------------------------------
# test_flexcell.py   flexcell cells moved onto the template
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from plumbdelay import template as tpl
from plumbdelay.cells import flexcell
from tests.cases import run_module

ROOT = Path(__file__).resolve().parents[1]


def um(value):
    return int(round(value / tpl.DBU))


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*tpl.LAYERS[name]))).merged()


# ------------------------------------------------------------------------------
# Sizes files
# ------------------------------------------------------------------------------

def test_committed_sizes_read():
    for name in ("pd_inv_1", "pd_tap_1", "pd_fill_1"):
        assert flexcell.read_spec(ROOT / "cells" / f"{name}.toml")["name"] == name


def test_missing_sizes_fails(tmp_path):
    with pytest.raises(flexcell.CellSpecError, match="no sizes file"):
        flexcell.read_spec(tmp_path / "absent.toml")


def test_garbled_sizes_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text('name = "pd_x"\nplacement_rail = = 1.12\n')
    with pytest.raises(flexcell.CellSpecError):
        flexcell.read_spec(path)


BAD_SPECS = [
    ('path = "flexcell"\nfunction = "inv"\n', "placement_rail"),
    ('path = "flexcell"\nfunction = "inv"\nplacement_rail = 1.12\nplacement_rail_vdd = 3.4\n', "out of range"),
    ('path = "flexcell"\nfunction = "inv"\nplacement_rail = "wide"\n', "out of range"),
    ('path = "flexcell"\nfunction = "inv"\nplacement_rail = 1.12\nwn = 1.26\n', "without its pair"),
    ('path = "flexcell"\nfunction = "inv"\nplacement_rail = 1.12\nwn = 1.26\nwp = 2.3\ndrive = 1\n', "not both"),
    ('path = "flexcell"\nfunction = "inv"\nplacement_rail = 1.12\nwn = 1.263\nwp = 2.3\n', "grid"),
    ('path = "flexcell"\nfunction = "inv"\nplacement_rail = 1.12\nwn = 0.145\nwp = 2.3\n', "under"),
    ('path = "flexcell"\nfunction = "inv"\nplacement_rail = 1.12\nwn = "1.26"\nwp = 2.3\n', "not a number"),
    ('path = "flexcell"\nfunction = "tie"\nplacement_rail = 1.12\nwn = 1.26\nwp = 2.3\n', "widths are given"),
    ('path = "flexcell"\nfunction = "inv"\nplacement_rail = 0.31\n', "out of range"),
    ('path = "flexcell"\nfunction = "inv"\nplacement_rail = 3.36\n', "out of range"),
    ('path = "klayout.db"\nfunction = "inv"\nplacement_rail = 1.12\n', "not flexcell"),
    ('path = "flexcell"\nfunction = "nand"\nplacement_rail = 1.12\n', "no flexcell generator"),
]


@pytest.mark.parametrize("body, message", BAD_SPECS)
def test_bad_sizes_fail(tmp_path, body, message):
    path = tmp_path / "bad.toml"
    path.write_text('name = "pd_x"\n' + body)
    with pytest.raises(flexcell.CellSpecError, match=message):
        flexcell.read_spec(path)


def test_sizes_without_path_exits_one(tmp_path):
    sizes = tmp_path / "pd_x.toml"
    sizes.write_text('name = "pd_x"\nfunction = "inv"\nplacement_rail = 1.12\n')
    found = run_module("plumbdelay.cells.flexcell", sizes, "--out", tmp_path / "pd_x.gds")
    assert found.returncode == 1
    assert found.stderr.splitlines() == [f"flexcell: {sizes}: 'path' is missing"]
    assert not (tmp_path / "pd_x.gds").exists()


# ------------------------------------------------------------------------------
# Rail retargeting
# ------------------------------------------------------------------------------

def test_rails_move_to_edges_and_keep_contacts():
    width, placement = 0.96, 1.12
    metal1 = kdb.Region()
    metal1.insert(kdb.Box(0, 0, um(width), um(placement)))
    metal1.insert(kdb.Box(0, um(6.72 - placement), um(width), um(6.72)))
    metal1.insert(kdb.Box(um(0.4), um(2.0), um(0.6), um(4.0)))
    contacts = kdb.Region(kdb.Box(um(0.3), um(0.8), um(0.46), um(0.96)))

    result = flexcell.retarget_rails(metal1, contacts, width, placement)

    assert result.interacting(kdb.Region(kdb.Box(um(0.5), um(-0.3), um(0.51), um(-0.29)))).count() == 1
    assert result.bbox().bottom == um(-0.31) and result.bbox().top == um(7.03)
    covered = kdb.Region(kdb.Box(um(0.25), um(0.75), um(0.51), um(1.01)))
    assert (covered - result).is_empty()
    assert (kdb.Region(kdb.Box(um(0.7), um(0.5), um(0.9), um(1.0))) & result).is_empty()
    assert (kdb.Region(kdb.Box(um(0.4), um(2.0), um(0.6), um(4.0))) - result).is_empty()


def two_stubs(gap):
    width, placement = 1.92, 1.12
    metal1 = kdb.Region()
    metal1.insert(kdb.Box(0, 0, um(width), um(placement)))
    metal1.insert(kdb.Box(0, um(6.72 - placement), um(width), um(6.72)))
    second = 0.51 + gap + 0.05
    contacts = kdb.Region()
    contacts.insert(kdb.Box(um(0.3), um(0.8), um(0.46), um(0.96)))
    contacts.insert(kdb.Box(um(second), um(0.8), um(second + 0.16), um(0.96)))

    result = flexcell.retarget_rails(metal1, contacts, width, placement)
    rail = result.interacting(kdb.Region(kdb.Box(um(0.1), um(-0.3), um(0.11), um(-0.29))))
    notch = kdb.Region(kdb.Box(um(0.51), um(0.31), um(0.51 + gap), um(1.01)))
    return result, rail, notch


def test_close_stubs_merge_with_rail():
    _, rail, notch = two_stubs(0.14)
    assert rail.count() == 1
    assert (kdb.Region(kdb.Box(um(0.25), um(0.31), um(0.91), um(1.01))) - rail).is_empty()
    assert (notch - rail).is_empty()


def test_distant_stubs_keep_notch():
    result, rail, notch = two_stubs(0.24)
    assert (kdb.Region(kdb.Box(um(0.25), um(0.31), um(0.51), um(1.01))) - rail).is_empty()
    assert (kdb.Region(kdb.Box(um(0.75), um(0.31), um(1.01), um(1.01))) - rail).is_empty()
    assert (notch & result).is_empty()


def test_least_width_passes(tmp_path):
    path = tmp_path / "least.toml"
    path.write_text('name = "pd_x"\npath = "flexcell"\nfunction = "inv"\nplacement_rail = 1.12\nwn = 0.15\nwp = 0.15\n')
    spec = flexcell.read_spec(path)
    assert (spec["wn"], spec["placement_rail_vdd"]) == (0.15, 1.12)


# ------------------------------------------------------------------------------
# Pin geometry
# ------------------------------------------------------------------------------

def test_input_column_cut_to_contact_and_least_area():
    column = kdb.Box(um(0.135), um(1.34), um(0.36), um(5.38))
    contacts = kdb.Region(kdb.Box(um(0.175), um(3.28), um(0.335), um(3.44)))
    pad = flexcell.via_pad(0.24, 3.36)
    trimmed = flexcell.trim_column(column, contacts, pad)
    area = trimmed.width() * trimmed.height() * tpl.DBU ** 2
    assert 0.09 <= area < 0.09 + 0.225 * 0.01
    assert trimmed.bottom <= um(3.23) and trimmed.top >= um(3.49)
    assert trimmed.bottom % um(0.005) == 0 and trimmed.top % um(0.005) == 0


def test_output_column_keeps_both_drains():
    column = kdb.Box(um(0.615), um(1.34), um(0.87), um(5.38))
    contacts = kdb.Region()
    contacts.insert(kdb.Box(um(0.685), um(1.405), um(0.845), um(1.565)))
    contacts.insert(kdb.Box(um(0.685), um(5.135), um(0.845), um(5.295)))
    contacts.insert(kdb.Box(um(1.2), um(0.1), um(1.36), um(0.26)))
    trimmed = flexcell.trim_column(column, contacts, flexcell.via_pad(0.72, 3.36))
    assert (trimmed.bottom, trimmed.top) == (um(1.355), um(5.345))


def test_pin_strip_meets_least_area():
    strip = flexcell.pin_strip(0.24, 3.36)
    assert strip.width() == um(0.20)
    assert strip.width() * strip.height() * tpl.DBU ** 2 >= 0.144 - 1e-9
    assert strip.height() == um(0.72)
    assert strip.center() == kdb.Point(um(0.24), um(3.36))


def test_wide_pmos_is_refused():
    spec = flexcell.read_spec(ROOT / "cells" / "pd_inv_1.toml")
    spec["wp"] = spec["wp"] + 0.10
    with pytest.raises(flexcell.CellSpecError, match="NWell"):
        flexcell.build(spec)


# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter():
    layout = flexcell.build(flexcell.read_spec(ROOT / "cells" / "pd_inv_1.toml"))
    return layout, layout.top_cell()


def test_inverter_boundary(inverter):
    layout, cell = inverter
    boundary = region(layout, cell, "prBoundary").bbox()
    assert (boundary.left, boundary.bottom, boundary.top) == (0, 0, um(6.72))
    tpl.check_width(boundary.width() * tpl.DBU)


def test_inverter_rails_are_template_rails(inverter):
    layout, cell = inverter
    pins = region(layout, cell, "Metal1.pin")
    boxes = sorted((p.bbox().bottom, p.bbox().top) for p in pins.each())
    assert boxes == [(um(-0.31), um(0.31)), (um(6.41), um(7.03))]


def test_inverter_pins_on_metal2_tracks(inverter):
    layout, cell = inverter
    width = region(layout, cell, "prBoundary").bbox().width() * tpl.DBU
    tracks = [um(x) for x in tpl.pin_tracks(width)]
    names = set()
    index = layout.layer(*tpl.LAYERS["Metal2.text"])
    for shape in cell.shapes(index).each():
        names.add(shape.text_string)
        assert shape.text.trans.disp.x in tracks
    assert names == {"A", "Y"}
    for pin in region(layout, cell, "Metal2.pin").each():
        assert pin.bbox().center().x in tracks
        assert pin.bbox().height() == um(0.72)


def test_inverter_input_metal1_is_short(inverter):
    layout, cell = inverter
    index = layout.layer(*tpl.LAYERS["Metal2.text"])
    where = {shape.text_string: shape.text.trans.disp for shape in cell.shapes(index).each()}
    probe = kdb.Region(kdb.Box(where["A"].x - 1, where["A"].y - 1, where["A"].x + 1, where["A"].y + 1))
    stub = region(layout, cell, "Metal1").interacting(probe)
    assert stub.count() == 1 and stub.bbox().height() < um(0.5)


def test_inverter_gate_sizes_match_schematic(inverter):
    layout, cell = inverter
    gates = region(layout, cell, "Activ") & region(layout, cell, "GatPoly")
    nwell = region(layout, cell, "NWell")
    sizes = sorted(
        (bool(kdb.Region(g) & nwell), round(g.bbox().height() * tpl.DBU, 3), round(g.bbox().width() * tpl.DBU, 3))
        for g in gates.each()
    )
    spec = flexcell.read_spec(ROOT / "cells" / "pd_inv_1.toml")
    schematic = (ROOT / "cells" / "pd_inv_1.spice").read_text()
    assert sizes == [(False, spec["wn"], 0.13), (True, spec["wp"], 0.13)]
    assert f"sg13_lv_nmos w={spec['wn']:.2f}u l=0.13u" in schematic
    assert f"sg13_lv_pmos w={spec['wp']:.2f}u l=0.13u" in schematic
