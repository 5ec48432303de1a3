# ------------------------------------------------------------------------------
# test_comb_draw.py   rsil comb layout
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from plumbdelay import rules
from plumbdelay import template as tpl
from plumbdelay.comb import draw, lvs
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


# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------

def drawn_contacts(comb):
    layout = draw.standalone(comb, "comb")
    shapes = layout.top_cell().shapes(layout.layer(*tpl.LAYERS["Cont"]))
    return [shape.dbox for shape in shapes.each()]


def inside(box, outline):
    left, bottom, right, top = outline
    centre = box.center()
    return left < centre.x < right and bottom < centre.y < top


# N 2, S 1, L 2 and N 4, S 0.5, L 2. A spine row holds
# floor((outer width - 0.3) / 0.34) + 1 contacts, and a finger column runs from
# 0.2 um inside its tip to one pitch short of its spine row (y = -S - 0.2 or
# L + S + 0.2).
@pytest.mark.parametrize("comb, spine, finger", [
    (Comb(2, 1.0, 2.0, corner="square"),    9,  8),
    (Comb(4, 0.5, 2.0, corner="chamfered"), 11, 7),
])
def test_contact_count_of_each_finger_and_spine(comb, spine, finger):
    boxes = drawn_contacts(comb)
    outlines = list(draw.spines(comb).values()) + [outline for _, outline in geo.fingers(comb)]
    counts = [sum(inside(box, outline) for box in boxes) for outline in outlines]
    assert counts == [spine] * 2 + [finger] * (comb.n + 1)
    assert len(boxes) == sum(counts)


def gap(first, second):
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return (dx ** 2 + dy ** 2) ** 0.5


@pytest.mark.parametrize("name", list(lvs.COMBS))
def test_contacts_keep_the_cont_spacing(name):
    boxes = drawn_contacts(lvs.COMBS[name])
    closest = min(gap(first, second) for index, first in enumerate(boxes) for second in boxes[index + 1:])
    assert closest >= rules.CNT_SPACE - 1e-6


def test_contact_row_by_hand():
    # 1.0 um of poly less 0.15 um at each end leaves 0.7 um, room for three
    # contacts on the 0.34 um pitch with 0.01 um over at each end.
    assert draw.row(-0.4, 0.6) == pytest.approx([-0.24, 0.10, 0.44])
