# ------------------------------------------------------------------------------
# flexcell.py   row cells from c4m-flexcell on the template
# ------------------------------------------------------------------------------
"""Row cells drawn by c4m-flexcell and moved onto the plumb template.

flexcell places its transistors so that their source contacts sit under a
Metal1 rail drawn inside the cell. At the template's 0.62 um rail the sources
land on the well taps (Act.c, pSD.c, Cnt.b and six more rules fail), so the
cell is drawn with a wider placement rail and the rail is then redrawn here,
centred on the cell edge, with Metal1 kept over every contact it covered.
"""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from plumbdelay import template as tpl

ENCLOSURE = 0.05
M1_SPACE = 0.18
V1_SIZE = 0.19
V1_M1_SIDE = 0.01
M2_WIDTH = 0.20
FLEX_NETS = {"vdd": "VDD", "vss": "VSS"}


class CellSpecError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

def read_spec(path: Path) -> dict:
    try:
        spec = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CellSpecError(f"{path}: no sizes file")
    except tomllib.TOMLDecodeError as error:
        raise CellSpecError(f"{path}: {error}")
    for key in ("name", "path", "function", "placement_rail"):
        if key not in spec:
            raise CellSpecError(f"{path}: '{key}' is missing")
    if spec["path"] != "flexcell":
        raise CellSpecError(f"{path}: drawn by '{spec['path']}', not flexcell")
    if spec["function"] not in ("inv", "tie", "fill"):
        raise CellSpecError(f"{path}: function '{spec['function']}' has no flexcell generator here")
    if not tpl.RAIL_WIDTH / 2 < spec["placement_rail"] < tpl.NWELL_EDGE:
        raise CellSpecError(f"{path}: placement_rail {spec['placement_rail']} um is out of range")
    return spec


# ------------------------------------------------------------------------------
# flexcell drawing
# ------------------------------------------------------------------------------

def draw_flexcell(spec: dict) -> tuple[kdb.Layout, str]:
    """Run flexcell and return its layout and the name of the drawn cell."""
    from pdkmaster.design import library as pdk_library
    from pdkmaster.io.klayout import export2db
    from c4m.flexcell import factory as flex
    from c4m.pdk.ihpsg13g2.pdkmaster import tech, cktfab, layoutfab, gds_layers, textgds_layers

    prims = tech.primitives
    rail = spec["placement_rail"]
    canvas = flex.StdCellCanvas(
        tech=tech,
        nmos=prims["sg13g2_lv_nmos"], nmos_min_w=0.78,
        pmos=prims["sg13g2_lv_pmos"], pmos_min_w=0.78,
        cell_height=tpl.CELL_HEIGHT, cell_horplacement_grid=tpl.SITE_WIDTH,
        m1_vssrail_width=rail, m1_vddrail_width=rail,
        well_edge_height=tpl.NWELL_EDGE,
    )
    lib = pdk_library.RoutingGaugeLibrary(
        name="plumb_flex", tech=tech, routinggauge=canvas.routinggauge,
    )
    factory = flex.StdCellFactory(lib=lib, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas)

    function = spec["function"]
    if function == "inv":
        cell = factory.inv(drive=spec.get("drive", 1))
    elif function == "tie":
        cell = factory.fill(well_tie=True, width=spec.get("sites", 1))
    else:
        cell = factory.fill(width=spec.get("sites", 1))

    layout = export2db(lib, gds_layers=gds_layers, textgds_layers=textgds_layers, add_pin_label=True)
    return layout, cell.name


# ------------------------------------------------------------------------------
# Template rails
# ------------------------------------------------------------------------------

def um(value: float) -> int:
    return int(round(value / tpl.DBU))


def layer(layout: kdb.Layout, name: str) -> int:
    number, datatype = tpl.LAYERS[name]
    return layout.layer(number, datatype)


def retarget_rails(metal1: kdb.Region, contacts: kdb.Region, width: float, placement_rail: float) -> kdb.Region:
    """Replace flexcell's in-cell rails by template rails centred on the cell edges."""
    height = tpl.CELL_HEIGHT
    half = tpl.RAIL_WIDTH / 2
    old_bottom = kdb.Region(kdb.Box(0, 0, um(width), um(placement_rail)))
    old_top = kdb.Region(kdb.Box(0, um(height - placement_rail), um(width), um(height)))
    new_rails = kdb.Region()
    new_rails.insert(kdb.Box(0, um(-half), um(width), um(half)))
    new_rails.insert(kdb.Box(0, um(height - half), um(width), um(height + half)))

    # keep metal over contacts that hung on the old rails
    stubs = kdb.Region()
    for polygon in contacts.each():
        box = polygon.bbox()
        if box.bottom < um(placement_rail):
            stubs.insert(kdb.Box(box.left - um(ENCLOSURE), 0, box.right + um(ENCLOSURE), box.top + um(ENCLOSURE)))
        if box.top > um(height - placement_rail):
            stubs.insert(kdb.Box(box.left - um(ENCLOSURE), box.bottom - um(ENCLOSURE), box.right + um(ENCLOSURE), um(height)))
    stubs &= metal1

    # close gaps between stubs that are under Metal1 spacing
    rail_metal = (new_rails + stubs).merged()
    gap = um(M1_SPACE / 2)
    rail_metal = rail_metal.sized(gap).sized(-gap) & (metal1 + new_rails)

    return ((metal1 - old_bottom - old_top) + rail_metal).merged()


# ------------------------------------------------------------------------------
# Metal2 pins
# ------------------------------------------------------------------------------

def add_pin(cell: kdb.Cell, layout: kdb.Layout, net: str, column: kdb.Box, width: float) -> kdb.Box:
    """Put a Via1 and a Metal2 pin on the pin track nearest to a Metal1 column."""
    x = tpl.nearest_track(column.center().x * tpl.DBU, width)
    y = round(column.center().y * tpl.DBU / 0.005) * 0.005
    via_half = V1_SIZE / 2
    via = kdb.Box(um(x - via_half), um(y - via_half), um(x + via_half), um(y + via_half))
    pad = kdb.Box(um(x - via_half - V1_M1_SIDE), um(y - via_half - ENCLOSURE),
                  um(x + via_half + V1_M1_SIDE), um(y + via_half + ENCLOSURE))
    strip = kdb.Box(um(x - M2_WIDTH / 2), column.bottom, um(x + M2_WIDTH / 2), column.top)

    cell.shapes(layer(layout, "Via1")).insert(via)
    cell.shapes(layer(layout, "Metal1")).insert(pad)
    cell.shapes(layer(layout, "Metal2")).insert(strip)
    cell.shapes(layer(layout, "Metal2.pin")).insert(strip)
    cell.shapes(layer(layout, "Metal2.text")).insert(kdb.Text(net, um(x), um(y)))
    return strip


# ------------------------------------------------------------------------------
# Cell assembly
# ------------------------------------------------------------------------------

def build(spec: dict) -> kdb.Layout:
    flex_layout, flex_name = draw_flexcell(spec)
    source = flex_layout.cell(flex_name)

    out = kdb.Layout()
    out.dbu = tpl.DBU
    cell = out.create_cell(spec["name"])

    def region(name: str) -> kdb.Region:
        number, datatype = tpl.LAYERS[name]
        index = flex_layout.find_layer(number, datatype)
        if index is None:
            return kdb.Region()
        return kdb.Region(source.begin_shapes_rec(index))

    # cell width from flexcell's rails
    metal1 = region("Metal1").merged()
    width = round(metal1.bbox().width() * tpl.DBU, 3)
    tpl.check_width(width)

    # copy every drawn layer but Metal1, pins and implants that are dropped
    dropped = {tpl.LAYERS["Metal1"], tpl.LAYERS["Metal1.pin"], tpl.LAYERS["Metal1.text"]}
    if spec.get("strip_implants", False):
        dropped |= {tpl.LAYERS["nSD"], tpl.LAYERS["pSD"]}
    for index in flex_layout.layer_indexes():
        info = flex_layout.get_info(index)
        if (info.layer, info.datatype) in dropped:
            continue
        shapes = kdb.Region(source.begin_shapes_rec(index)).merged()
        cell.shapes(out.layer(info.layer, info.datatype)).insert(shapes)

    # rails
    new_metal1 = retarget_rails(metal1, region("Cont"), width, spec["placement_rail"])
    cell.shapes(layer(out, "Metal1")).insert(new_metal1)
    for rail in tpl.rails():
        box = kdb.Box(0, um(rail.bottom), um(width), um(rail.top))
        cell.shapes(layer(out, "Metal1.pin")).insert(box)
        cell.shapes(layer(out, "Metal1.text")).insert(
            kdb.Text(rail.net, um(width / 2), um((rail.bottom + rail.top) / 2)))

    # signal pins over flexcell's Metal1 pin columns
    pins = spec.get("pins", {})
    flex_pins = {}
    pin_index = flex_layout.find_layer(*tpl.LAYERS["Metal1.pin"])
    text_index = flex_layout.find_layer(*tpl.LAYERS["Metal1.text"])
    if text_index is not None:
        for text in source.begin_shapes_rec(text_index):
            if text.shape().is_text():
                flex_pins[text.shape().text_string] = text.shape().text.trans.disp.to_p()
    for flex_net, net in pins.items():
        if flex_net not in flex_pins:
            raise CellSpecError(f"{spec['name']}: flexcell drew no pin '{flex_net}'")
        where = flex_pins[flex_net]
        columns = [p.bbox() for p in kdb.Region(source.begin_shapes_rec(pin_index)).merged().each()
                   if p.bbox().contains(where)]
        if len(columns) != 1:
            raise CellSpecError(f"{spec['name']}: no single Metal1 column under pin '{flex_net}'")
        add_pin(cell, out, net, columns[0], width)

    cell.shapes(layer(out, "prBoundary")).insert(kdb.Box(0, 0, um(width), um(tpl.CELL_HEIGHT)))
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="draw a flexcell row cell on the plumb template")
    parser.add_argument("sizes", type=Path, help="cells/CELL.toml")
    parser.add_argument("--out", type=Path, required=True, help="GDS file to write")
    args = parser.parse_args(argv)

    spec = read_spec(args.sizes)
    layout = build(spec)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
