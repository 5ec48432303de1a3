# ------------------------------------------------------------------------------
# lef.py   LEF abstracts of row cells from GDS
# ------------------------------------------------------------------------------
"""Write LEF abstracts and the site LEF from the drawn GDS.

A pin is the metal, on a pin layer, that touches the port's label. All other
metal on Metal1 to Metal3 becomes an obstruction.
"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

from plumbdelay import template as tpl

METALS = ("Metal1", "Metal2", "Metal3")
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
CLASSES = {"fill": "CORE SPACER", "tie": "CORE WELLTAP"}
HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


class LefError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_layout(gds: Path, name: str) -> tuple[kdb.Layout, kdb.Cell]:
    if not Path(gds).is_file():
        raise LefError(f"{gds}: no layout")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: unreadable GDS ({error})")
    if not layout.has_cell(name):
        raise LefError(f"{gds}: no cell '{name}'")
    return layout, layout.cell(name)


def read_directions(verilog: Path) -> dict[str, str]:
    """Port directions declared in a cell's Verilog model."""
    if not Path(verilog).is_file():
        raise LefError(f"{verilog}: no Verilog model")
    text = Path(verilog).read_text()
    if not re.search(r"^\s*module\s+\w+", text, re.M):
        raise LefError(f"{verilog}: no module")
    directions = {}
    for kind, names in re.findall(r"^\s*(input|output|inout)\s+([\w\s,]+);", text, re.M):
        for name in names.replace(",", " ").split():
            directions[name] = kind.upper()
    return directions


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def region(layout: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    number, datatype = tpl.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def boundary(layout: kdb.Layout, cell: kdb.Cell) -> kdb.DBox:
    box = region(layout, cell, "prBoundary")
    if box.is_empty():
        raise LefError(f"{cell.name}: no prBoundary")
    if box.count() != 1 or not box[0].is_box():
        raise LefError(f"{cell.name}: prBoundary is not one rectangle")
    dbox = box.bbox().to_dtype(layout.dbu)
    if abs(dbox.left) > 1e-6 or abs(dbox.bottom) > 1e-6:
        raise LefError(f"{cell.name}: prBoundary does not start at the origin")
    if abs(dbox.height() - tpl.CELL_HEIGHT) > 1e-6:
        raise LefError(f"{cell.name}: height {dbox.height():.3f} um is not {tpl.CELL_HEIGHT} um")
    tpl.check_width(round(dbox.width(), 3))
    return dbox


def labels(layout: kdb.Layout, cell: kdb.Cell) -> list[tuple[str, str, kdb.Point]]:
    """(net, metal, point) for every port label in the top cell."""
    found = []
    for metal in METALS:
        number, datatype = tpl.LAYERS[f"{metal}.text"]
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, metal, shape.text.trans.disp.to_p()))
    return found


def rects(shapes: kdb.Region, dbu: float) -> list[kdb.DBox]:
    pieces = shapes.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    boxes = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise LefError("a non-rectilinear shape cannot be written as LEF rectangles")
        boxes.append(polygon.bbox().to_dtype(dbu))
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def fmt(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".") if value != 0 else "0"


def rect_lines(boxes: list[kdb.DBox], indent: str) -> list[str]:
    return [f"{indent}RECT {fmt(b.left)} {fmt(b.bottom)} {fmt(b.right)} {fmt(b.top)} ;" for b in boxes]


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------

def macro(gds: Path, name: str, verilog: Path, function: str = "") -> str:
    layout, cell = read_layout(gds, name)
    directions = read_directions(verilog)
    box = boundary(layout, cell)

    metal = {m: region(layout, cell, m) for m in METALS}
    pins: dict[str, dict[str, kdb.Region]] = {}
    for net, layer_name, point in labels(layout, cell):
        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        touching = metal[layer_name].interacting(probe)
        if touching.is_empty():
            raise LefError(f"{name}: label '{net}' is on no {layer_name}")
        pins.setdefault(net, {}).setdefault(layer_name, kdb.Region())
        pins[net][layer_name] += touching

    for net in directions:
        if net not in pins:
            raise LefError(f"{name}: port '{net}' of the model has no label")
    for net in pins:
        if net not in directions and net not in SUPPLIES:
            raise LefError(f"{name}: label '{net}' is no port of the model")
    for net in SUPPLIES:
        if net not in pins:
            raise LefError(f"{name}: no {net} rail label")

    lines = [
        f"MACRO {name}",
        f"  CLASS {CLASSES.get(function, 'CORE')} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {fmt(box.width())} BY {fmt(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {tpl.SITE_NAME} ;",
    ]
    order = sorted(pins, key=lambda n: (n in SUPPLIES, n))
    for net in order:
        lines.append(f"  PIN {net}")
        if net in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[net]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {directions[net]} ;", "    USE SIGNAL ;"]
        lines.append("    PORT")
        for layer_name in METALS:
            if layer_name in pins[net]:
                lines.append(f"      LAYER {layer_name} ;")
                lines += rect_lines(rects(pins[net][layer_name], layout.dbu), "        ")
        lines += ["    END", f"  END {net}"]

    obstruction = []
    for layer_name in METALS:
        covered = kdb.Region()
        for net in pins:
            covered += pins[net].get(layer_name, kdb.Region())
        rest = metal[layer_name] - covered
        if not rest.is_empty():
            obstruction.append(f"    LAYER {layer_name} ;")
            obstruction += rect_lines(rects(rest, layout.dbu), "      ")
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def site() -> str:
    return (
        f"SITE {tpl.SITE_NAME}\n"
        "  CLASS CORE ;\n"
        f"  SYMMETRY {tpl.SITE_SYMMETRY} ;\n"
        f"  SIZE {fmt(tpl.SITE_WIDTH)} BY {fmt(tpl.CELL_HEIGHT)} ;\n"
        f"END {tpl.SITE_NAME}\n"
    )


def write_cell(gds: Path, name: str, verilog: Path, function: str, out: Path) -> None:
    text = HEADER + "\n" + macro(gds, name, verilog, function) + "\nEND LIBRARY\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


def write_site(out: Path) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(HEADER + "\n" + site() + "\nEND LIBRARY\n")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="write LEF abstracts from GDS")
    parser.add_argument("--site", type=Path, help="write the site LEF here")
    parser.add_argument("--cell", help="cell name")
    parser.add_argument("--gds", type=Path)
    parser.add_argument("--verilog", type=Path)
    parser.add_argument("--function", default="")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)

    if args.site:
        write_site(args.site)
    if args.cell:
        if not (args.gds and args.verilog and args.out):
            parser.error("--cell needs --gds, --verilog and --out")
        write_cell(args.gds, args.cell, args.verilog, args.function, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        sys.exit(1)
