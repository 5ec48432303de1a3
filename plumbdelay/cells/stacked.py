# ------------------------------------------------------------------------------
# stacked.py   delay cells in mirrored rows at every offset
# ------------------------------------------------------------------------------
"""Delay cells over and under copies of themselves, through the kit's DRC.

signoff's abutment check sets a cell above and below itself at the same x
only. A delay cell's nBuLay reaches across its rails, so a copy in the row
mirrored across VDD or VSS, shifted by some sites, meets it where no aligned
pair does. Each pair stands in its own column of fill, at every site offset
from one side to the other and in every flip, and the kit's deck must report
no violation.
"""

import argparse
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from plumbdelay import template as tpl

PASS      = "STACKED PASS"
FAIL      = "STACKED FAIL"
DECK      = "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
KIT       = "ihp-sg13g2"
TOP       = "stacked"
MARGIN    = 10                                   # fill sites on each side of a pair
GAP       = 10                                   # empty sites between columns
TIMEOUT   = 900                                  # s for one DRC run
OPTIONS   = ("thr=1", "threads=1", "run_mode=deep", "log=/dev/null", "no_recommended=false",
             "no_beol=true", "no_offgrid=true", "no_angle=true", "no_pin=true", "no_forbidden=true")


class StackError(ValueError):
    pass


@dataclass(frozen=True)
class Pair:
    rail: str                                    # "VDD" or "VSS" between the two rows
    offset: int                                  # sites of the upper copy to the right
    flip_lower: bool
    flip_upper: bool


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def sites(width: float) -> int:
    count = round(width / tpl.SITE_WIDTH)
    if count < 1 or abs(count * tpl.SITE_WIDTH - width) > tpl.DBU / 2:
        raise StackError(f"width {width} um is not a whole number of {tpl.SITE_WIDTH} um sites")
    return count


def pairs(width_sites: int) -> list[Pair]:
    """Every rail, flip pair and offset at which the two copies overlap in x."""
    if width_sites < 1:
        raise StackError(f"a cell of {width_sites} sites")
    found = []
    for rail in ("VDD", "VSS"):
        for flip_lower in (False, True):
            for flip_upper in (False, True):
                for offset in range(-(width_sites - 1), width_sites):
                    found.append(Pair(rail, offset, flip_lower, flip_upper))
    return found


def boundary(cell: kdb.Cell, layout: kdb.Layout) -> kdb.Box:
    number, datatype = tpl.LAYERS["prBoundary"]
    index = layout.find_layer(number, datatype)
    if index is None or cell.bbox_per_layer(index).empty():
        raise StackError(f"{cell.name} has no prBoundary")
    return cell.bbox_per_layer(index)


def orient(mirrored: bool, flip: bool, x: int, width: int, mirror_y: int) -> kdb.Trans:
    """N or FN at y = 0, or FS or S about the rail at mirror_y."""
    if not mirrored:
        return kdb.Trans(kdb.Trans.M90, kdb.Vector(x + width, 0)) if flip else kdb.Trans(kdb.Vector(x, 0))
    if flip:
        return kdb.Trans(kdb.Trans.R180, kdb.Vector(x + width, mirror_y))
    return kdb.Trans(kdb.Trans.M0, kdb.Vector(x, mirror_y))


def place(cell_gds: Path, fill_gds: Path) -> tuple[kdb.Layout, list[tuple[Pair, kdb.Box]]]:
    """One layout holding every pair, each in its own column of fill."""
    layout = kdb.Layout()
    layout.dbu = tpl.DBU
    top = layout.create_cell(TOP)
    cells = {}
    for path in (cell_gds, fill_gds):
        if not path.is_file():
            raise StackError(f"{path} is missing")
        source = kdb.Layout()
        source.read(str(path))
        if len(source.top_cells()) != 1:
            raise StackError(f"{path} holds {len(source.top_cells())} top cells")
        copy = layout.create_cell(source.top_cell().name)
        copy.copy_tree(source.top_cell())
        cells[path] = copy
    delay, fill = cells[cell_gds], cells[fill_gds]
    site = round(tpl.SITE_WIDTH / tpl.DBU)
    height = round(tpl.CELL_HEIGHT / tpl.DBU)
    width = boundary(delay, layout).width()
    if boundary(fill, layout).width() != site:
        raise StackError(f"{fill.name} is not one site wide")
    count = sites(width * tpl.DBU)
    row = 2 * MARGIN + 3 * count
    placed = []
    for index, pair in enumerate(pairs(count)):
        x0 = index * (row + GAP) * site
        starts = (MARGIN + count, MARGIN + count + pair.offset)
        # The row over VDD is mirrored about y = 2 H, the row under VSS about y = 0
        mirror_y = 2 * height if pair.rail == "VDD" else 0
        for lower, start, flip in ((True, starts[0], pair.flip_lower), (False, starts[1], pair.flip_upper)):
            mirrored = lower == (pair.rail == "VSS")
            for s in range(row):
                if start <= s < start + count:
                    continue
                top.insert(kdb.CellInstArray(fill.cell_index(),
                                             orient(mirrored, False, x0 + s * site, site, mirror_y)))
            top.insert(kdb.CellInstArray(delay.cell_index(),
                                         orient(mirrored, flip, x0 + start * site, width, mirror_y)))
        placed.append((pair, kdb.Box(x0, -height, x0 + row * site, 2 * height)))
    return layout, placed


# ------------------------------------------------------------------------------
# Kit DRC and its report
# ------------------------------------------------------------------------------

def run_deck(gds: Path, report: Path, pdk_root: Path) -> None:
    deck = pdk_root / KIT / DECK
    if not deck.is_file():
        raise StackError(f"the kit's DRC deck {deck} is missing")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise StackError("klayout is not on PATH")
    # The deck did not find relative paths, so they go in whole
    gds, report = gds.resolve(), report.resolve()
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", f"top_cell={TOP}", "-rd", f"topcell={TOP}"]
    for option in OPTIONS:
        command += ["-rd", option]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise StackError(f"the kit's DRC ran over {TIMEOUT} s") from error
    report.with_suffix(".log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StackError(f"the kit's DRC exited with {done.returncode}; see {report.with_suffix('.log')}")


def violations(report: Path) -> list[tuple[str, kdb.DBox]]:
    """Each marker of a KLayout report as its rule and box; a missing or unread report raises."""
    if not report.is_file():
        raise StackError(f"{report} is missing")
    text = report.read_text(errors="replace")
    if "<report-database>" not in text or "</report-database>" not in text:
        raise StackError(f"{report} is not a whole KLayout report")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise StackError(f"{report} cannot be read: {error}") from error
    if not list(database.each_category()):
        raise StackError(f"{report} lists no rule, so the deck did not run")
    found = []
    for category in database.each_category():
        for item in database.each_item_per_category(category.rdb_id()):
            box = kdb.DBox()
            for value in item.each_value():
                if value.is_box():
                    box += value.box()
                elif value.is_edge_pair():
                    box += value.edge_pair().bbox()
                elif value.is_polygon():
                    box += value.polygon().bbox()
                elif value.is_edge():
                    box += value.edge().bbox()
            if box.empty():
                raise StackError(f"{report}: a marker of {category.name()} holds no shape")
            found.append((category.name(), box))
    return found


def attribute(found: list[tuple[str, kdb.DBox]], placed: list[tuple[Pair, kdb.Box]]) -> list[str]:
    """Each violation named with the pair whose column holds it."""
    lines = []
    for rule, box in found:
        owners = [pair for pair, column in placed if column.to_dtype(tpl.DBU).overlaps(box)
                  or column.to_dtype(tpl.DBU).contains(box.center())]
        where = ", ".join(f"across {p.rail} offset {p.offset:+d} flips {int(p.flip_lower)}{int(p.flip_upper)}"
                          for p in owners) or "outside every column"
        lines.append(f"{rule} at ({box.center().x:.3f}, {box.center().y:.3f}): {where}")
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def check(cell_gds: Path, fill_gds: Path, out: Path, pdk_root: Path) -> list[str]:
    out.mkdir(parents=True, exist_ok=True)
    layout, placed = place(cell_gds, fill_gds)
    gds = out / f"{cell_gds.stem}_stacked.gds"
    layout.write(str(gds))
    report = out / f"{cell_gds.stem}_stacked.lyrdb"
    run_deck(gds, report, pdk_root)
    lines = attribute(violations(report), placed)
    return [f"{len(placed)} pairs of {cell_gds.stem}"] + lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", type=Path, action="append", required=True, help="a delay cell's GDS")
    parser.add_argument("--fill", type=Path, required=True, help="the one-site fill cell's GDS")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--pdk-root", type=Path, required=True)
    args = parser.parse_args(argv)
    failed = False
    for cell in args.cell:
        try:
            lines = check(cell, args.fill, args.out, args.pdk_root)
        except StackError as error:
            print(f"{cell.stem}: {error}")
            failed = True
            continue
        print("\n".join(lines))
        failed |= len(lines) > 1
    print(FAIL if failed else PASS)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
