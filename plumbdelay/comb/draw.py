# ------------------------------------------------------------------------------
# draw.py   rsil comb resistor layout
# ------------------------------------------------------------------------------
"""Layout of an rsil comb with klayout.db.

GatPoly covers the film, the fingers, the chamfer cuts and two spines, so it
is one rectangle. RES and PolyRes mark the film alone, as in the delay
cell's straight rsil, and EXTBlock covers all the poly. Contacts run in a row
along each spine (A below the film, B above it) and in a column down the
middle of every finger, and Metal1 covers every finger and spine.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

from plumbdelay import rules as r
from plumbdelay import template as tpl
from plumbdelay.comb import geometry as geo
from plumbdelay.comb.geometry import Comb, CombError

CNT_PITCH    = r.CNT_SIZE + r.CNT_SPACE                          # 0.34
SPINE        = r.RSIL_CNT_SPACE + r.CNT_SIZE + r.CNT_GAT_ENC     # 0.35, one row clear of RES
FINGER_LEAST = r.CNT_SIZE + 2 * r.RSIL_CNT_SPACE                 # 0.40, RES on both sides


def on_grid(value: float) -> bool:
    return abs(value / r.GRID - round(value / r.GRID)) < 1e-6


def floor_grid(value: float) -> float:
    return round(math.floor(value / r.GRID + 1e-6) * r.GRID, 6)


def check(comb: Comb) -> None:
    for name in ("s", "l", "wm", "wend"):
        if not on_grid(getattr(comb, name)):
            raise CombError(f"{name} = {getattr(comb, name)} um is off the {r.GRID} um grid")
    if comb.s < r.RSIL_WIDTH - 1e-9:
        raise CombError(f"S = {comb.s} um is under the rsil width of {r.RSIL_WIDTH} um")
    if min(comb.wm, comb.wend) < FINGER_LEAST - 1e-9:
        raise CombError(f"fingers of {min(comb.wm, comb.wend)} um leave no contact {r.RSIL_CNT_SPACE} um from RES")


# ------------------------------------------------------------------------------
# Outline
# ------------------------------------------------------------------------------

def spines(comb: Comb) -> dict[str, tuple[float, float, float, float]]:
    left, bottom, right, top = geo.bounds(comb)
    return {"A": (left, bottom - SPINE, right, bottom), "B": (left, top, right, top + SPINE)}


def cuts(comb: Comb) -> list[list[tuple[float, float]]]:
    """The triangles cut from the film at chamfered corners, which the electrodes take."""
    cut = comb.cut
    if not cut:
        return []
    return [[(x, y), (x + dx * cut, y), (x, y + dy * cut)] for x, y, dx, dy in geo.outer_corners(comb)]


# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------

def row(low: float, high: float) -> list[float]:
    """Centres on the contact pitch between two poly edges, centred with Cnt.d kept."""
    inner = r.CNT_GAT_ENC + r.CNT_SIZE / 2
    span = high - low - 2 * inner
    if span < -1e-9:
        return []
    count = int(math.floor(span / CNT_PITCH + 1e-6)) + 1
    start = low + inner + floor_grid((span - (count - 1) * CNT_PITCH) / 2)
    return [round(start + k * CNT_PITCH, 6) for k in range(count)]


def spine_y(comb: Comb) -> dict[str, float]:
    half = r.CNT_SIZE / 2
    return {"A": round(-comb.s - r.RSIL_CNT_SPACE - half, 6),
            "B": round(comb.l + comb.s + r.RSIL_CNT_SPACE + half, 6)}


def column(comb: Comb, name: str) -> list[float]:
    """Centres down a finger, on the pitch from its tip to one pitch short of its spine row."""
    tip_gap = r.RSIL_CNT_SPACE + r.CNT_SIZE / 2
    stop = spine_y(comb)[name]
    found = []
    if name == "A":
        y = comb.l - tip_gap
        while y >= stop + CNT_PITCH - 1e-9:
            found.append(round(y, 6))
            y -= CNT_PITCH
    else:
        y = tip_gap
        while y <= stop - CNT_PITCH + 1e-9:
            found.append(round(y, 6))
            y += CNT_PITCH
    return sorted(found)


def contacts(comb: Comb) -> dict[str, list[tuple[float, float]]]:
    found = {"A": [], "B": []}
    levels = spine_y(comb)
    for name, (left, _, right, _) in spines(comb).items():
        found[name] += [(x, levels[name]) for x in row(left, right)]
    for name, (left, _, right, _) in geo.fingers(comb):
        x = round(left + floor_grid((right - left) / 2), 6)
        found[name] += [(x, y) for y in column(comb, name)]
    return found


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw(cell: kdb.Cell, comb: Comb, origin: tuple[float, float] = (0.0, 0.0)) -> dict[str, tuple]:
    """Draw the comb into a cell with its own origin (segment 0's lower left corner) at origin; returns each spine's box in um."""
    check(comb)
    layout = cell.layout()
    ox, oy = origin

    def layer(name: str) -> int:
        return layout.layer(*tpl.LAYERS[name])

    def box(left, bottom, right, top) -> kdb.Box:
        return kdb.DBox(left + ox, bottom + oy, right + ox, top + oy).to_itype(tpl.DBU)

    def polygon(points) -> kdb.Polygon:
        return kdb.DPolygon([kdb.DPoint(x + ox, y + oy) for x, y in points]).to_itype(tpl.DBU)

    # film and its electrodes in poly
    electrodes = kdb.Region()
    for shape in [finger for _, finger in geo.fingers(comb)] + list(spines(comb).values()):
        electrodes.insert(box(*shape))
    electrodes.merge()
    film = kdb.Region(polygon(geo.film(comb)))
    poly = film + electrodes
    for triangle in cuts(comb):
        poly.insert(polygon(triangle))
    poly.merge()
    cell.shapes(layer("GatPoly")).insert(poly)

    # Magic's GDS reading takes RES over poly as rsil only where EXTBlock
    # covers it too, so EXTBlock goes over the whole poly at the Rsil.e margin.
    cell.shapes(layer("RES")).insert(film)
    cell.shapes(layer("PolyRes")).insert(film)
    cell.shapes(layer("EXTBlock")).insert(kdb.Region(poly.bbox()).sized(round(r.RSIL_EXT_ENC / tpl.DBU)))

    # contacts
    half = r.CNT_SIZE / 2
    for points in contacts(comb).values():
        for x, y in points:
            cell.shapes(layer("Cont")).insert(box(x - half, y - half, x + half, y + half))

    # Metal1 over fingers and spines
    cell.shapes(layer("Metal1")).insert(electrodes)

    return {name: (left + ox, bottom + oy, right + ox, top + oy)
            for name, (left, bottom, right, top) in spines(comb).items()}


def standalone(comb: Comb, name: str) -> kdb.Layout:
    """A standalone cell holding one comb, with Metal1 pins A and B on its spines."""
    layout = kdb.Layout()
    layout.dbu = tpl.DBU
    cell = layout.create_cell(name)
    for net, (left, bottom, right, top) in draw(cell, comb).items():
        pin = kdb.DBox(left, bottom, right, top)
        cell.shapes(layout.layer(*tpl.LAYERS["Metal1.pin"])).insert(pin)
        cell.shapes(layout.layer(*tpl.LAYERS["Metal1.text"])).insert(kdb.DText(net, pin.center().x, pin.center().y))
    return layout


def write(comb: Comb, name: str, out: Path) -> None:
    layout = standalone(comb, name)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="draw one rsil comb as a test cell")
    parser.add_argument("--n", type=int, required=True, help="segments")
    parser.add_argument("--s", type=float, required=True, help="segment width in um")
    parser.add_argument("--l", type=float, required=True, help="segment length in um")
    parser.add_argument("--wm", type=float, default=0.40)
    parser.add_argument("--wend", type=float, default=0.40)
    parser.add_argument("--corner", choices=geo.CORNERS, default="chamfered")
    parser.add_argument("--chamfer", type=float, default=geo.CHAMFER, help="cut leg as a share of S")
    parser.add_argument("--name", default="pd_comb_test")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        write(Comb(args.n, args.s, args.l, args.wm, args.wend, args.corner, args.chamfer), args.name, args.out)
    except CombError as error:
        print(f"comb: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
