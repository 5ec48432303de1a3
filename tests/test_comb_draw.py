# ------------------------------------------------------------------------------
# test_comb_draw.py   rsil comb layout
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from plumbdelay import rules
from plumbdelay import template as tpl
from plumbdelay.comb import draw
from plumbdelay.comb import geometry as geo
from plumbdelay.comb.geometry import Comb, CombError
from tests.cases import run_module


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*tpl.LAYERS[name])))


def polygon_area(points):
    return abs(sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))) / 2


@pytest.mark.parametrize("comb", [Comb(3, 1.0, 2.0, corner="chamfered"), Comb(4, 0.5, 2.0, corner="square")])
def test_drawn_film_is_the_outline(comb):
    layout = draw.standalone(comb, "comb")
    cell = layout.top_cell()
    res = region(layout, cell, "RES")
    assert res.area() * tpl.DBU ** 2 == pytest.approx(polygon_area(geo.film(comb)), abs=1e-6)
    assert region(layout, cell, "GatPoly").merged().count() == 1
    assert (res - region(layout, cell, "GatPoly")).is_empty()


def test_contacts_keep_off_the_film():
    comb = Comb(4, 1.0, 2.0)
    layout = draw.standalone(comb, "comb")
    cell = layout.top_cell()
    contacts = region(layout, cell, "Cont")
    res = region(layout, cell, "RES")
    assert contacts.count() == sum(len(points) for points in draw.contacts(comb).values())
    assert (contacts - region(layout, cell, "Metal1")).is_empty()
    assert contacts.separation_check(res, round(rules.RSIL_CNT_SPACE / tpl.DBU)).is_empty()
    assert contacts.separation_check(res, round(rules.RSIL_CNT_SPACE / tpl.DBU) + 1).count() > 0


@pytest.mark.parametrize("comb, words", [
    (Comb(2, 0.503, 2.0), "off the"),
    (Comb(2, 0.45, 2.0, corner="square"), "under the rsil width"),
    (Comb(2, 1.0, 2.0, wm=0.35), "leave no contact"),
])
def test_undrawable_comb_fails(comb, words):
    with pytest.raises(CombError, match=words):
        draw.check(comb)


def test_smallest_drawable_comb_passes():
    draw.check(Comb(2, 0.5, 0.5, wm=0.4, wend=0.4))


def test_command_refuses_a_narrow_gap(tmp_path):
    done = run_module("plumbdelay.comb.draw", "--n", 2, "--s", 0.45, "--l", 2, "--out", tmp_path / "c.gds")
    assert done.returncode == 1
    assert done.stderr.count("\n") == 1 and "Traceback" not in done.stderr
