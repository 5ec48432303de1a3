# ------------------------------------------------------------------------------
# layouts.py   small test layouts drawn with klayout.db
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from plumbdelay import template as tpl


def um(value: float) -> int:
    return int(round(value / tpl.DBU))


def box(cell: kdb.Cell, layout: kdb.Layout, name: str, left, bottom, right, top) -> None:
    number, datatype = tpl.LAYERS[name]
    cell.shapes(layout.layer(number, datatype)).insert(kdb.Box(um(left), um(bottom), um(right), um(top)))


def label(cell: kdb.Cell, layout: kdb.Layout, name: str, text: str, x: float, y: float) -> None:
    number, datatype = tpl.LAYERS[name]
    cell.shapes(layout.layer(number, datatype)).insert(kdb.Text(text, um(x), um(y)))


def buffer_cell(path: Path, name: str = "tc_buf", width: float = 0.96,
                label_a_on_metal: bool = True, with_boundary: bool = True,
                height: float = tpl.CELL_HEIGHT) -> Path:
    """A two-pin row cell: rails, a Metal2 pin A, a Metal2 pin X and one Metal1 wire."""
    layout = kdb.Layout()
    layout.dbu = tpl.DBU
    cell = layout.create_cell(name)
    half = tpl.RAIL_WIDTH / 2

    box(cell, layout, "Metal1", 0, -half, width, half)
    box(cell, layout, "Metal1", 0, height - half, width, height + half)
    label(cell, layout, "Metal1.text", "VSS", width / 2, 0)
    label(cell, layout, "Metal1.text", "VDD", width / 2, height)

    box(cell, layout, "Metal2", 0.14, 1.0, 0.34, 5.0)
    label(cell, layout, "Metal2.text", "A", 0.24, 3.0 if label_a_on_metal else 0.6)
    box(cell, layout, "Metal2", 0.62, 1.0, 0.82, 5.0)
    label(cell, layout, "Metal2.text", "X", 0.72, 3.0)
    box(cell, layout, "Metal1", 0.3, 2.0, 0.7, 2.3)

    if with_boundary:
        box(cell, layout, "prBoundary", 0, 0, width, height)
    layout.write(str(path))
    return path


def buffer_model(path: Path, name: str = "tc_buf") -> Path:
    path.write_text(f"module {name} (A, X);\n  input A;\n  output X;\n  buf (X, A);\nendmodule\n")
    return path
