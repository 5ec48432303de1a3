# ------------------------------------------------------------------------------
# flexcell.py   row cells from c4m-flexcell on the template
# ------------------------------------------------------------------------------
"""Row cells drawn by c4m-flexcell and moved onto the plumb template.

flexcell places its transistors so that their source contacts sit under a
Metal1 rail drawn inside the cell. At the template's 0.62 um rail the sources
land on the well taps (Act.c, pSD.c, Cnt.b and six more rules fail), so the
cell is drawn with a wider placement rail and the rail is then redrawn here,
centred on the cell edge, with Metal1 kept over every contact it covered.

flexcell also runs every pin's Metal1 column over the cell's full height. Long
neighbouring columns and pins couple the input to the output, so each pin
column is cut back to the contacts it joins, and the Metal2 pin is a short
strip over its via.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from plumbdelay import rules
from plumbdelay import sizes
from plumbdelay import template as tpl


MIN_WIDTH = 0.15


class CellSpecError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

def read_spec(path: Path) -> dict:
    spec = sizes.load(path, CellSpecError)
    for key in ("name", "path", "function", "placement_rail"):
        if key not in spec:
            raise CellSpecError(f"{path}: '{key}' is missing")
    if spec["path"] != "flexcell":
        raise CellSpecError(f"{path}: drawn by '{spec['path']}', not flexcell")
    if spec["function"] not in ("inv", "tie", "fill"):
        raise CellSpecError(f"{path}: function '{spec['function']}' has no flexcell generator here")
    spec.setdefault("placement_rail_vdd", spec["placement_rail"])
    for key in ("placement_rail", "placement_rail_vdd"):
        if not isinstance(spec[key], (int, float)) or not tpl.RAIL_WIDTH / 2 < spec[key] < tpl.NWELL_EDGE:
            raise CellSpecError(f"{path}: {key} {spec[key]} um is out of range")
    check_sizes(spec, path)
    return spec


def check_sizes(spec: dict, path: Path) -> None:
    """Transistor widths of a sized inverter: both or neither, on the grid, in range."""
    given = [key for key in ("wn", "wp") if key in spec]
    if not given:
        return
    if spec["function"] != "inv":
        raise CellSpecError(f"{path}: widths are given for a '{spec['function']}' cell")
    if len(given) == 1:
        raise CellSpecError(f"{path}: '{given[0]}' is given without its pair")
    if "drive" in spec:
        raise CellSpecError(f"{path}: give either drive or wn and wp, not both")
    for key in ("wn", "wp"):
        width = spec[key]
        if not isinstance(width, (int, float)) or isinstance(width, bool):
            raise CellSpecError(f"{path}: {key} is not a number")
        if abs(round(width / rules.GRID) * rules.GRID - width) > 1e-9:
            raise CellSpecError(f"{path}: {key} = {width} um is off the {rules.GRID} um grid")
        if width < MIN_WIDTH:
            raise CellSpecError(f"{path}: {key} = {width} um is under {MIN_WIDTH} um")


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
    canvas = flex.StdCellCanvas(
        tech=tech,
        nmos=prims["sg13g2_lv_nmos"], nmos_min_w=spec.get("wn", 0.78),
        pmos=prims["sg13g2_lv_pmos"], pmos_min_w=spec.get("wp", 0.78),
        cell_height=tpl.CELL_HEIGHT, cell_horplacement_grid=tpl.SITE_WIDTH,
        m1_vssrail_width=spec["placement_rail"], m1_vddrail_width=spec["placement_rail_vdd"],
        well_edge_height=tpl.NWELL_EDGE,
    )
    lib = pdk_library.RoutingGaugeLibrary(
        name="plumb_flex", tech=tech, routinggauge=canvas.routinggauge,
    )
    factory = flex.StdCellFactory(lib=lib, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas)

    function = spec["function"]
    if function == "inv":
        cell = factory.inv(drive=0 if "wn" in spec else spec.get("drive", 1))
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


def retarget_rails(metal1: kdb.Region, contacts: kdb.Region, width: float, placement_rail: float,
                   placement_rail_vdd: float | None = None) -> kdb.Region:
    """Replace flexcell's in-cell rails by template rails centred on the cell edges."""
    top_rail = placement_rail if placement_rail_vdd is None else placement_rail_vdd
    height = tpl.CELL_HEIGHT
    half = tpl.RAIL_WIDTH / 2
    enclosure = rules.M1_CONT_END
    old_bottom = kdb.Region(kdb.Box(0, 0, um(width), um(placement_rail)))
    old_top = kdb.Region(kdb.Box(0, um(height - top_rail), um(width), um(height)))
    new_rails = kdb.Region()
    new_rails.insert(kdb.Box(0, um(-half), um(width), um(half)))
    new_rails.insert(kdb.Box(0, um(height - half), um(width), um(height + half)))

    # keep metal over contacts that hung on the old rails
    stubs = kdb.Region()
    for polygon in contacts.each():
        box = polygon.bbox()
        if box.bottom < um(placement_rail):
            stubs.insert(kdb.Box(box.left - um(enclosure), 0, box.right + um(enclosure), box.top + um(enclosure)))
        if box.top > um(height - top_rail):
            stubs.insert(kdb.Box(box.left - um(enclosure), box.bottom - um(enclosure), box.right + um(enclosure), um(height)))
    stubs &= metal1

    # close gaps between stubs that are under Metal1 spacing
    rail_metal = (new_rails + stubs).merged()
    gap = um(rules.M1_SPACE / 2)
    rail_metal = rail_metal.sized(gap).sized(-gap) & (metal1 + new_rails)

    return ((metal1 - old_bottom - old_top) + rail_metal).merged()


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

def via_site(column: kdb.Box, width: float) -> tuple[float, float]:
    """Centre of a pin's Via1: the pin track nearest the column, at mid-column."""
    x = tpl.nearest_track(column.center().x * tpl.DBU, width)
    y = round(column.center().y * tpl.DBU / rules.GRID) * rules.GRID
    return x, y


def via_pad(x: float, y: float) -> kdb.Box:
    half = rules.V1_SIZE / 2
    return kdb.Box(um(x - half - rules.V1_M1_SIDE), um(y - half - rules.V1_M1_END),
                   um(x + half + rules.V1_M1_SIDE), um(y + half + rules.V1_M1_END))


def trim_column(column: kdb.Box, contacts: kdb.Region, pad: kdb.Box) -> kdb.Box:
    """Cut a pin's Metal1 column back to the contacts under it and its via pad."""
    inside = contacts & kdb.Region(column)
    bottom, top = pad.bottom, pad.top
    for polygon in inside.each():
        bottom = min(bottom, polygon.bbox().bottom - um(rules.M1_CONT_END))
        top = max(top, polygon.bbox().top + um(rules.M1_CONT_END))
    bottom, top = max(bottom, column.bottom), min(top, column.top)

    # grow to Metal1's least area about the middle, on the grid
    grid = um(rules.GRID)
    least = um(rules.snap_up(rules.M1_AREA / (column.width() * tpl.DBU)))
    if top - bottom < least:
        middle = (top + bottom) // 2
        bottom = middle - least // 2
        top = bottom + least
    bottom = max(column.bottom, bottom // grid * grid)
    top = min(column.top, -(-top // grid) * grid)
    return kdb.Box(column.left, bottom, column.right, top)


def pin_strip(x: float, y: float) -> kdb.Box:
    """Shortest Metal2 pin over a via that meets Metal2's least area."""
    length = max(rules.V1_SIZE + 2 * rules.M2_V1_END, rules.snap_up(rules.M2_AREA / rules.M2_WIDTH))
    half_width = rules.M2_WIDTH / 2
    return kdb.Box(um(x - half_width), um(y - length / 2), um(x + half_width), um(y + length / 2))


def add_pin(cell: kdb.Cell, layout: kdb.Layout, net: str, x: float, y: float) -> kdb.Box:
    """Via1, Metal2 pin, pin shape and label at one via site."""
    half = rules.V1_SIZE / 2
    via = kdb.Box(um(x - half), um(y - half), um(x + half), um(y + half))
    strip = pin_strip(x, y)
    cell.shapes(layer(layout, "Via1")).insert(via)
    cell.shapes(layer(layout, "Metal2")).insert(strip)
    cell.shapes(layer(layout, "Metal2.pin")).insert(strip)
    cell.shapes(layer(layout, "Metal2.text")).insert(kdb.Text(net, um(x), um(y)))
    return strip


# ------------------------------------------------------------------------------
# Cell assembly
# ------------------------------------------------------------------------------

def pin_columns(spec: dict, flex_layout: kdb.Layout, source: kdb.Cell) -> dict[str, kdb.Box]:
    """flexcell's Metal1 pin column of each signal pin, by the project's net name."""
    flex_pins = {}
    pin_index = flex_layout.find_layer(*tpl.LAYERS["Metal1.pin"])
    text_index = flex_layout.find_layer(*tpl.LAYERS["Metal1.text"])
    if text_index is not None:
        for text in source.begin_shapes_rec(text_index):
            if text.shape().is_text():
                flex_pins[text.shape().text_string] = text.shape().text.trans.disp.to_p()

    columns = {}
    for flex_net, net in spec.get("pins", {}).items():
        if flex_net not in flex_pins:
            raise CellSpecError(f"{spec['name']}: flexcell drew no pin '{flex_net}'")
        where = flex_pins[flex_net]
        found = [p.bbox() for p in kdb.Region(source.begin_shapes_rec(pin_index)).merged().each()
                 if p.bbox().contains(where)]
        if len(found) != 1:
            raise CellSpecError(f"{spec['name']}: no single Metal1 column under pin '{flex_net}'")
        columns[net] = found[0]
    return columns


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

    # A PMOS active that reaches below 3.67 um makes flexcell pull the NWell
    # under the template's edge, which fails NW.b and pSD.b in abutment.
    well = region("NWell").merged()
    if well.is_empty() or abs(well.bbox().bottom * tpl.DBU - tpl.NWELL_EDGE) > tpl.DBU / 2:
        raise CellSpecError(f"{spec['name']}: the NWell does not start at {tpl.NWELL_EDGE} um; the PMOS is too wide")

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

    # pSD band over the VSS ties, which the fill lacks
    psd = layer(out, "pSD")
    band = kdb.Region(cell.shapes(psd)) + kdb.Region(kdb.DBox(*tpl.tie_psd(width)).to_itype(tpl.DBU))
    cell.shapes(psd).clear()
    cell.shapes(psd).insert(band.merged())

    # pin columns cut back to their contacts
    columns = pin_columns(spec, flex_layout, source)
    contacts = region("Cont")
    cut = kdb.Region()
    sites = {}
    for net, column in columns.items():
        x, y = via_site(column, width)
        pad = via_pad(x, y)
        cut += kdb.Region(column) - kdb.Region(trim_column(column, contacts, pad))
        sites[net] = (x, y, pad)

    # rails and Metal1
    new_metal1 = retarget_rails(metal1, contacts, width, spec["placement_rail"],
                                spec["placement_rail_vdd"]) - cut
    for _, _, pad in sites.values():
        new_metal1.insert(pad)
    cell.shapes(layer(out, "Metal1")).insert(new_metal1.merged())
    for rail in tpl.rails():
        box = kdb.Box(0, um(rail.bottom), um(width), um(rail.top))
        cell.shapes(layer(out, "Metal1.pin")).insert(box)
        cell.shapes(layer(out, "Metal1.text")).insert(
            kdb.Text(rail.net, um(width / 2), um((rail.bottom + rail.top) / 2)))

    # Metal2 pins
    for net, (x, y, _) in sites.items():
        add_pin(cell, out, net, x, y)

    cell.shapes(layer(out, "prBoundary")).insert(kdb.Box(0, 0, um(width), um(tpl.CELL_HEIGHT)))
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="draw a flexcell row cell on the plumb template")
    parser.add_argument("sizes", type=Path, help="cells/CELL.toml")
    parser.add_argument("--out", type=Path, required=True, help="GDS file to write")
    args = parser.parse_args(argv)

    try:
        layout = build(read_spec(args.sizes))
    except CellSpecError as error:
        print(f"flexcell: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
