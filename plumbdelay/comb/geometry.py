# ------------------------------------------------------------------------------
# geometry.py   rsil comb resistor outline
# ------------------------------------------------------------------------------
"""Outline of an rsil comb resistor, in um.

The film is a serpentine of width S between two interdigitated electrodes.
Electrode A has its spine along y = -S and fingers up to y = L, electrode B its
spine along y = L + S and fingers down to y = 0. Finger j (-1 to N - 1) stands
between segments j and j + 1 and belongs to A when j is even. Inner fingers are
Wm wide and the two outer fingers Wend wide. Each segment is S wide and L long.
Over each finger tip a strip of film S high joins its two neighbouring
segments (top or bottom); over an outer finger the strip runs from its one
segment across the finger and ends in an open edge, the end resistor.

Each bend of the serpentine holds one corner square, 2 N in all. A chamfered
corner has its outer corner cut back at 45 degrees, with legs of
chamfer x S. The cut leaves a notch with no poly, so its edge is open.
Across a bend the film is (2 S - cut) / sqrt(2) wide, so at small S the leg
is shortened in steps of S / 20, the solver's grid, until that width meets
the kit's rsil width (Rsil.a). At S = 0.5 um the leg is 0.55 S.
"""

import math
from dataclasses import dataclass

from plumbdelay import rules

CORNERS    = ("square", "chamfered")
CHAMFER    = 0.6                    # cut leg as a share of S
CUT_STEPS  = 20                     # S / 20, the chamfer step and the solver grid
GRID       = 0.005


class CombError(ValueError):
    pass


@dataclass(frozen=True)
class Comb:
    n: int                          # segments
    s: float                        # segment width, electrode to electrode
    l: float                        # segment length, the fingers' overlap
    wm: float = 0.40                # inner finger width
    wend: float = 0.40              # outer finger width, the end resistor's length
    corner: str = "chamfered"
    chamfer: float = CHAMFER

    def __post_init__(self):
        if not isinstance(self.n, int) or self.n < 1:
            raise CombError(f"N = {self.n!r} is not a whole number of at least 1")
        for name in ("s", "l", "wm", "wend"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise CombError(f"{name} = {value!r} is not a positive length")
        if self.corner not in CORNERS:
            raise CombError(f"corner {self.corner!r} is not one of {', '.join(CORNERS)}")
        if self.corner == "chamfered" and not 0 < self.chamfer < 1:
            raise CombError(f"chamfer {self.chamfer!r} is not a share of S between 0 and 1")

    @property
    def pitch(self) -> float:
        return self.s + self.wm

    @property
    def corners(self) -> int:
        return 2 * self.n

    @property
    def cut(self) -> float:
        if self.corner != "chamfered":
            return 0.0
        widest = 2 * self.s - rules.RSIL_WIDTH * math.sqrt(2)
        cut = self.chamfer * self.s
        if cut > widest:
            step = self.s / CUT_STEPS
            cut = math.floor(widest / step + 1e-9) * step
        if cut <= 0:
            raise CombError(f"S = {self.s} um leaves no chamfer that keeps the rsil width across a bend")
        return round(math.floor(cut / GRID + 1e-6) * GRID, 6)

    @property
    def across(self) -> float:
        """Film width across a bend, from the inner corner to the chamfer or the outer corner."""
        return (2 * self.s - self.cut) / math.sqrt(2)


# ------------------------------------------------------------------------------
# Fingers and film
# ------------------------------------------------------------------------------

def electrode(j: int) -> str:
    return "A" if j % 2 == 0 else "B"


def finger_span(comb: Comb, j: int) -> tuple[float, float]:
    """Left and right x of finger j."""
    if j == -1:
        return -comb.wend, 0.0
    left = j * comb.pitch + comb.s
    return left, left + (comb.wend if j == comb.n - 1 else comb.wm)


def fingers(comb: Comb) -> list[tuple[str, tuple[float, float, float, float]]]:
    """Each finger as its electrode and box (left, bottom, right, top)."""
    found = []
    for j in range(-1, comb.n):
        left, right = finger_span(comb, j)
        if electrode(j) == "A":
            found.append(("A", (left, -comb.s, right, comb.l)))
        else:
            found.append(("B", (left, 0.0, right, comb.l + comb.s)))
    return found


def strips(comb: Comb) -> list[tuple[float, float, float, float]]:
    """Film over each finger tip, with the corner squares beside it."""
    found = []
    for j in range(-1, comb.n):
        left, right = finger_span(comb, j)
        if j >= 0:
            left -= comb.s
        if j <= comb.n - 2:
            right += comb.s
        if electrode(j) == "A":
            found.append((left, comb.l, right, comb.l + comb.s))
        else:
            found.append((left, -comb.s, right, 0.0))
    return found


def segments(comb: Comb) -> list[tuple[float, float, float, float]]:
    return [(k * comb.pitch, 0.0, k * comb.pitch + comb.s, comb.l) for k in range(comb.n)]


def outer_corners(comb: Comb) -> list[tuple[float, float, int, int]]:
    """Each bend's outer corner point and the directions (x, y) into the film from it."""
    found = []
    for j in range(-1, comb.n):
        left, right = finger_span(comb, j)
        top = electrode(j) == "A"
        y, dy = (comb.l + comb.s, -1) if top else (-comb.s, 1)
        if j >= 0:
            found.append((left - comb.s, y, 1, dy))
        if j <= comb.n - 2:
            found.append((right + comb.s, y, -1, dy))
    return found


def film(comb: Comb) -> list[tuple[float, float]]:
    """The film outline as one polygon, counter-clockwise, vertices in um."""
    import klayout.db as kdb

    scale = 1 / GRID
    region = kdb.Region()
    for box in segments(comb) + strips(comb):
        region.insert(kdb.Box(*(round(v * scale) for v in box)))
    region.merge()
    cut = round(comb.cut * scale)
    if cut:
        for x, y, dx, dy in outer_corners(comb):
            x, y = round(x * scale), round(y * scale)
            region -= kdb.Region(kdb.Polygon([kdb.Point(x, y), kdb.Point(x + dx * cut, y),
                                              kdb.Point(x, y + dy * cut)]))
    polygons = list(region.each())
    if len(polygons) != 1 or polygons[0].holes():
        raise CombError(f"{comb} does not give one film polygon")
    # KLayout keeps hulls clockwise
    points = [(p.x / scale, p.y / scale) for p in polygons[0].each_point_hull()]
    return points[::-1]


def bounds(comb: Comb) -> tuple[float, float, float, float]:
    right = finger_span(comb, comb.n - 1)[1]
    return -comb.wend, -comb.s, right, comb.l + comb.s


def electrode_at(comb: Comb, x: float, y: float) -> str | None:
    """The electrode that holds a point off the film, or None past an open edge."""
    for cx, cy, dx, dy in outer_corners(comb):
        u, v = (x - cx) * dx, (y - cy) * dy
        if u >= 0 and v >= 0 and u + v <= comb.cut:
            return None
    if y <= -comb.s:
        return "A"
    if y >= comb.l + comb.s:
        return "B"
    for name, (left, bottom, right, top) in fingers(comb):
        if left <= x <= right and bottom <= y <= top:
            return name
    return None
