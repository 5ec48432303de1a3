# ------------------------------------------------------------------------------
# test_stacked.py   delay cells in mirrored rows at every offset
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from plumbdelay import template as tpl
from plumbdelay.cells import stacked

CASES  = Path(__file__).parent / "cases" / "stacked"
SITE   = round(tpl.SITE_WIDTH / tpl.DBU)
HEIGHT = round(tpl.CELL_HEIGHT / tpl.DBU)


def cell_gds(path: Path, name: str, sites: int) -> Path:
    """A bare cell: its prBoundary and a Metal1 box at its lower left."""
    layout = kdb.Layout()
    layout.dbu = tpl.DBU
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*tpl.LAYERS["prBoundary"])).insert(kdb.Box(0, 0, sites * SITE, HEIGHT))
    cell.shapes(layout.layer(*tpl.LAYERS["Metal1"])).insert(kdb.Box(0, 0, 200, 200))
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Pairs and rows
# ------------------------------------------------------------------------------

def test_pairs_cover_every_overlapping_offset():
    found = stacked.pairs(3)
    assert len(found) == 2 * 4 * 5
    assert {p.offset for p in found} == {-2, -1, 0, 1, 2}
    assert {p.rail for p in found} == {"VDD", "VSS"}
    assert {(p.flip_lower, p.flip_upper) for p in found} == {(False, False), (False, True), (True, False), (True, True)}


def test_pairs_of_no_width_fail():
    with pytest.raises(stacked.StackError):
        stacked.pairs(0)


def test_width_off_the_site_fails():
    assert stacked.sites(16.32) == 34
    with pytest.raises(stacked.StackError):
        stacked.sites(16.32 + 0.01)


@pytest.mark.parametrize("mirrored, flip, mirror_y, expect", [
    (False, False, 0, (100, 0, 300, HEIGHT)),
    (False, True, 0, (100, 0, 300, HEIGHT)),
    (True, False, 2 * HEIGHT, (100, HEIGHT, 300, 2 * HEIGHT)),
    (True, True, 2 * HEIGHT, (100, HEIGHT, 300, 2 * HEIGHT)),
    (True, False, 0, (100, -HEIGHT, 300, 0)),
])
def test_rows_land_on_their_rail(mirrored, flip, mirror_y, expect):
    box = kdb.Box(0, 0, 200, HEIGHT)
    placed = box.transformed(stacked.orient(mirrored, flip, 100, 200, mirror_y))
    assert (placed.left, placed.bottom, placed.right, placed.top) == expect


def test_flip_moves_the_lower_left_corner():
    corner = kdb.Box(0, 0, 10, 10)
    plain = corner.transformed(stacked.orient(True, False, 0, 200, 2 * HEIGHT))
    flipped = corner.transformed(stacked.orient(True, True, 0, 200, 2 * HEIGHT))
    assert plain.left == 0 and plain.top == 2 * HEIGHT
    assert flipped.right == 200 and flipped.top == 2 * HEIGHT


def test_place_keeps_both_copies_in_their_column(tmp_path):
    delay = cell_gds(tmp_path / "d.gds", "d", 3)
    fill = cell_gds(tmp_path / "f.gds", "f", 1)
    layout, placed = stacked.place(delay, fill)
    top = layout.cell(stacked.TOP)
    assert len(placed) == 40
    columns = [column for _, column in placed]
    for left, right in zip(columns, columns[1:]):
        assert left.right < right.left
    index = layout.cell_by_name("d")
    for pair, column in placed:
        copies = [inst.bbox() for inst in top.each_inst() if inst.cell_index == index
                  and column.contains(inst.bbox().center())]
        assert len(copies) == 2, pair
        assert all(column.contains(c.p1) and column.contains(c.p2) for c in copies), pair
        lower, upper = sorted(copies, key=lambda c: c.bottom)
        assert upper.left - lower.left == pair.offset * SITE
        assert upper.bottom == lower.top


def test_fill_holds_every_other_site_of_each_row(tmp_path):
    # Both rows of a column tile it edge to edge: fill on every site but the
    # delay cell's, so that both sides of each copy abut.
    delay = cell_gds(tmp_path / "d.gds", "d", 3)
    fill = cell_gds(tmp_path / "f.gds", "f", 1)
    layout, placed = stacked.place(delay, fill)
    top = layout.cell(stacked.TOP)
    fill_index = layout.cell_by_name("f")
    row = 2 * stacked.MARGIN + 3 * 3
    for pair, column in placed:
        boxes = [(inst.bbox(), inst.cell_index == fill_index) for inst in top.each_inst()
                 if column.contains(inst.bbox().center())]
        bottoms = sorted({box.bottom for box, _ in boxes})
        assert len(bottoms) == 2, pair
        for bottom in bottoms:
            line = sorted((box for box in boxes if box[0].bottom == bottom), key=lambda item: item[0].left)
            assert sum(is_fill for _, is_fill in line) == row - 3, pair
            assert line[0][0].left == column.left and line[-1][0].right == column.right, pair
            for (left, _), (right, _) in zip(line, line[1:]):
                assert left.right == right.left, pair


def test_place_without_a_gds_fails(tmp_path):
    fill = cell_gds(tmp_path / "f.gds", "f", 1)
    with pytest.raises(stacked.StackError, match="missing"):
        stacked.place(tmp_path / "none.gds", fill)


def test_place_with_a_wide_fill_fails(tmp_path):
    delay = cell_gds(tmp_path / "d.gds", "d", 3)
    fill = cell_gds(tmp_path / "f.gds", "f", 2)
    with pytest.raises(stacked.StackError, match="one site"):
        stacked.place(delay, fill)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_clean_report_has_no_violation():
    assert stacked.violations(CASES / "clean.lyrdb") == []


def test_report_items_keep_their_rules():
    found = stacked.violations(CASES / "two_items.lyrdb")
    assert [rule for rule, _ in found] == ["NBL.b", "NBL.c"]
    assert found[0][1].left == pytest.approx(60.73)


@pytest.mark.parametrize("name", ["truncated.lyrdb", "no_rules.lyrdb", "none.lyrdb"])
def test_unread_report_fails(name):
    with pytest.raises(stacked.StackError):
        stacked.violations(CASES / name)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_violations_named_by_their_column(order):
    pairs = [stacked.Pair("VDD", -2, False, True), stacked.Pair("VSS", 1, True, False)]
    columns = [kdb.Box(0, -HEIGHT, 50_000, 2 * HEIGHT), kdb.Box(60_000, -HEIGHT, 110_000, 2 * HEIGHT)]
    placed = [(pairs[k], columns[k]) for k in order]
    found = [("NBL.b", kdb.DBox(70.0, 6.4, 71.0, 7.0)), ("NBL.c", kdb.DBox(10.0, -1.0, 11.0, 1.0))]
    lines = stacked.attribute(found, placed)
    assert "across VSS offset +1 flips 10" in lines[0]
    assert "across VDD offset -2 flips 01" in lines[1]


def test_violation_outside_every_column_is_named():
    placed = [(stacked.Pair("VDD", 0, False, False), kdb.Box(0, -HEIGHT, 50_000, 2 * HEIGHT))]
    lines = stacked.attribute([("Cnt.b", kdb.DBox(90.0, 1.0, 91.0, 2.0))], placed)
    assert "outside every column" in lines[0]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_missing_deck_fails(tmp_path, capsys):
    delay = cell_gds(tmp_path / "d.gds", "d", 3)
    fill = cell_gds(tmp_path / "f.gds", "f", 1)
    code = stacked.main(["--cell", str(delay), "--fill", str(fill), "--out", str(tmp_path / "out"),
                         "--pdk-root", str(tmp_path / "nokit")])
    assert code == 1
    assert capsys.readouterr().out.splitlines()[-1] == stacked.FAIL


def test_missing_cell_fails(tmp_path, capsys):
    fill = cell_gds(tmp_path / "f.gds", "f", 1)
    code = stacked.main(["--cell", str(tmp_path / "none.gds"), "--fill", str(fill),
                         "--out", str(tmp_path / "out"), "--pdk-root", str(tmp_path)])
    assert code == 1
    assert "missing" in capsys.readouterr().out


@pytest.mark.parametrize("report, code", [("two_items.lyrdb", 1), ("clean.lyrdb", 0)])
def test_markers_decide_the_verdict(tmp_path, capsys, monkeypatch, report, code):
    delay = cell_gds(tmp_path / "d.gds", "d", 3)
    fill = cell_gds(tmp_path / "f.gds", "f", 1)

    def deck(gds, out, pdk_root):
        out.write_text((CASES / report).read_text())

    monkeypatch.setattr(stacked, "run_deck", deck)
    assert stacked.main(["--cell", str(delay), "--fill", str(fill), "--out", str(tmp_path / "out"),
                         "--pdk-root", str(tmp_path)]) == code
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == (stacked.FAIL if code else stacked.PASS)
    assert sum(line.startswith("NBL.") for line in lines) == (2 if code else 0)
