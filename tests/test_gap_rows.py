# ------------------------------------------------------------------------------
# test_gap_rows.py   two delay cells in one row with a short gap
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import klayout.db as kdb
import pytest

from plumbdelay import template as tpl
from plumbdelay.cells import stacked

pytestmark = pytest.mark.built

ROOT = Path(__file__).parents[1]
GDS  = ROOT / "build" / "gds"
SITE = round(tpl.SITE_WIDTH / tpl.DBU)

# Cells between the two delay cells of each row. pd_tap_1 is two sites wide,
# and four sites (1.92 um) are wide enough for NBL.b.
GAPS = {
    "fill_1":     ["pd_fill_1"],
    "fill_2":     ["pd_fill_1"] * 2,
    "fill_3":     ["pd_fill_1"] * 3,
    "tap":        ["pd_tap_1"],
    "tap_fill_1": ["pd_tap_1", "pd_fill_1"],
    "fill_4":     ["pd_fill_1"] * 4,
    "tap_fill_2": ["pd_tap_1", "pd_fill_1", "pd_fill_1"],
}


def row_layout(path: Path) -> dict[str, int]:
    """One row for each gap, pd_dlys_1 at both ends; the bottom of each row."""
    layout = kdb.Layout()
    layout.dbu = tpl.DBU
    cells, widths = {}, {}
    for name in ("pd_dlys_1", "pd_fill_1", "pd_tap_1"):
        source = kdb.Layout()
        source.read(str(GDS / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        cells[name] = cell
        widths[name] = stacked.boundary(source.top_cell(), source).width()
    top = layout.create_cell(stacked.TOP)
    bottoms = {}
    for row, (gap, between) in enumerate(GAPS.items()):
        y = row * 4 * round(tpl.CELL_HEIGHT / tpl.DBU)
        bottoms[gap] = y
        x = 0
        for name in ["pd_dlys_1"] + between + ["pd_dlys_1"]:
            top.insert(kdb.CellInstArray(cells[name].cell_index(), kdb.Trans(x, y)))
            x += widths[name]
    layout.write(str(path))
    return bottoms


# Run on the cells of commit 1060826: the rows with one to three sites between
# the cells fail NBL.b, where the two bands under VDD end 0.48 to 1.44 um
# apart, and the rows with four sites pass.
@pytest.mark.xfail(strict=True, reason="pd_dlys_1's nBuLay band under VDD ends at the cell edge, so two "
                   "delay cells one to three sites apart leave an NBL.b notch")
def test_delay_cells_a_few_sites_apart_pass_drc(tmp_path):
    gds = tmp_path / "gaps.gds"
    bottoms = row_layout(gds)
    stacked.run_deck(gds, tmp_path / "gaps.lyrdb", Path(os.environ["PDK_ROOT"]))
    found = stacked.violations(tmp_path / "gaps.lyrdb")
    rows = {gap for gap, y in bottoms.items()
            for _, box in found if y * tpl.DBU <= box.bottom < y * tpl.DBU + 4 * tpl.CELL_HEIGHT}
    assert found == [], f"violations in rows {sorted(rows)}: {sorted({rule for rule, _ in found})}"
