# ------------------------------------------------------------------------------
# test_flexcell.py   flexcell cells moved onto the template
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from plumbdelay import template as tpl
from plumbdelay.cells import flexcell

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


def test_inverter_gate_sizes_match_schematic(inverter):
    layout, cell = inverter
    gates = region(layout, cell, "Activ") & region(layout, cell, "GatPoly")
    nwell = region(layout, cell, "NWell")
    sizes = sorted(
        (bool(kdb.Region(g) & nwell), round(g.bbox().height() * tpl.DBU, 3), round(g.bbox().width() * tpl.DBU, 3))
        for g in gates.each()
    )
    schematic = (ROOT / "cells" / "pd_inv_1.spice").read_text()
    assert sizes == [(False, 2.16, 0.13), (True, 2.16, 0.13)]
    assert "sg13_lv_nmos w=2.16u l=0.13u" in schematic
    assert "sg13_lv_pmos w=2.16u l=0.13u" in schematic
