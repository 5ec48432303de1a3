# ------------------------------------------------------------------------------
# solver.py   Laplace solver for film resistance
# ------------------------------------------------------------------------------
"""Resistance of a thin film drawn as a polygon, in squares.

The film is meshed on a square grid of pitch h anchored at the lower left of
the polygon's bounding box. Every cell is split into two right triangles and
the potential is linear on each triangle (P1 elements). A triangle's stiffness
puts a conductance of 1/2 on each of its two legs and none on its diagonal, so
a whole cell gives the 5-point stencil whichever way it is split, and a half
cell cut by a 45 degree edge gives 1/2 on its two legs. The polygon's edges
must be axis-parallel or at 45 degrees with their vertices on the grid, so the
film is the union of grid triangles and a chamfer is represented exactly.

Boundary nodes take the potential of the electrode beside them (A at 1, B at
0), the rest of the boundary is insulating. The resistance is the applied
voltage over the current into electrode A.

The error of the resistance falls as h^(4/3) on a film with a re-entrant
corner, because the potential goes as r^(2/3) there; extrapolated() removes
that term from two pitches.
"""

import math
from collections.abc import Callable, Sequence
from functools import partial

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from plumbdelay.comb import geometry

ORDER         = 4 / 3               # pitch exponent of the leading error
ON_GRID       = 1e-6                # vertex tolerance, share of a pitch
BALANCE       = 1e-6                # allowed mismatch of the A and B currents
COMB_CELLS    = geometry.CUT_STEPS  # grid cells across S by default
CORNER_LEGS   = 4                   # bend legs beyond the corner square, in S
CORNER_PITCH  = 1 / 40              # bend grid pitch, share of S

Polygon     = Sequence[tuple[float, float]]
ElectrodeOf = Callable[[float, float], str | None]


class SolverError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Polygon checks
# ------------------------------------------------------------------------------

def _grid_vertices(polygon: Polygon, pitch: float) -> tuple[np.ndarray, float, float]:
    """Vertices as integer grid steps from the lower left, counter-clockwise."""
    if not (isinstance(pitch, (int, float)) and math.isfinite(pitch) and pitch > 0):
        raise SolverError(f"pitch {pitch!r} is not a positive length")
    try:
        points = np.array(polygon, dtype=float)
    except (TypeError, ValueError) as error:
        raise SolverError(f"polygon is not a list of (x, y) vertices: {error}") from None
    if points.ndim != 2 or len(points) == 0 or points.shape[1] != 2 or not np.isfinite(points).all():
        raise SolverError("polygon is not a list of finite (x, y) vertices")

    x0, y0 = points.min(axis=0)
    steps = (points - (x0, y0)) / pitch
    rounded = np.round(steps)
    for (x, y), bad in zip(points, np.abs(steps - rounded).max(axis=1) > ON_GRID):
        if bad:
            raise SolverError(f"vertex ({x:g}, {y:g}) is off the {pitch:g} um grid "
                              f"anchored at ({x0:g}, {y0:g})")
    vertices = rounded.astype(np.int64)

    # repeated vertices
    keep = np.any(vertices != np.roll(vertices, 1, axis=0), axis=1)
    vertices = vertices[keep] if keep.any() else vertices[:1]
    if len(vertices) < 3:
        raise SolverError(f"polygon has {len(vertices)} distinct vertices, at least 3 are needed")

    # orientation
    x, y = vertices[:, 0], vertices[:, 1]
    area2 = int(np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y))
    if area2 == 0:
        raise SolverError("polygon encloses no area")
    if area2 < 0:
        vertices = vertices[::-1].copy()

    def place(k):
        i, j = vertices[k % len(vertices)]
        return f"({x0 + pitch * i:g}, {y0 + pitch * j:g})"

    _check_edges(vertices, place)
    return vertices, x0, y0


def _check_edges(vertices: np.ndarray, place: Callable[[int], str]) -> None:
    start = vertices
    end = np.roll(vertices, -1, axis=0)
    delta = end - start
    dx, dy = delta[:, 0], delta[:, 1]
    slanted = (dx != 0) & (dy != 0) & (np.abs(dx) != np.abs(dy))
    if slanted.any():
        k = int(np.argmax(slanted))
        raise SolverError(f"edge from {place(k)} to {place(k + 1)} is neither "
                          "axis-parallel nor at 45 degrees")

    # doubling back on itself
    following = np.roll(delta, -1, axis=0)
    cross = dx * following[:, 1] - dy * following[:, 0]
    dot = dx * following[:, 0] + dy * following[:, 1]
    back = (cross == 0) & (dot < 0)
    if back.any():
        raise SolverError(f"polygon doubles back at {place(int(np.argmax(back)) + 1)}")

    # crossing or touching edges, exact in grid steps
    count = len(vertices)
    i, j = np.triu_indices(count, k=2)
    neighbours = (i == 0) & (j == count - 1)
    i, j = i[~neighbours], j[~neighbours]
    if len(i) == 0:
        return

    def orient(a, b, c):
        return np.sign((b[:, 0] - a[:, 0]) * (c[:, 1] - a[:, 1])
                       - (b[:, 1] - a[:, 1]) * (c[:, 0] - a[:, 0]))

    def within(a, b, c):
        return ((np.minimum(a[:, 0], b[:, 0]) <= c[:, 0]) & (c[:, 0] <= np.maximum(a[:, 0], b[:, 0]))
                & (np.minimum(a[:, 1], b[:, 1]) <= c[:, 1]) & (c[:, 1] <= np.maximum(a[:, 1], b[:, 1])))

    p, q, r, s = start[i], end[i], start[j], end[j]
    o1, o2, o3, o4 = orient(p, q, r), orient(p, q, s), orient(r, s, p), orient(r, s, q)
    meet = (o1 * o2 < 0) & (o3 * o4 < 0)
    meet |= (o1 == 0) & within(p, q, r)
    meet |= (o2 == 0) & within(p, q, s)
    meet |= (o3 == 0) & within(r, s, p)
    meet |= (o4 == 0) & within(r, s, q)
    if meet.any():
        k = int(np.argmax(meet))
        raise SolverError(f"polygon edges from {place(i[k])} and from {place(j[k])} cross or touch")


# ------------------------------------------------------------------------------
# Film cells
# ------------------------------------------------------------------------------

def _inside(vertices: np.ndarray, rows: np.ndarray, columns: np.ndarray) -> np.ndarray:
    """Even-odd test of the points (columns, row) for every row, in grid steps.

    No row may pass through a vertex and no point may lie on an edge, which
    holds for the triangle centroids used here.
    """
    start = vertices.astype(float)
    end = np.roll(start, -1, axis=0)
    upright = start[:, 1] != end[:, 1]
    start, end = start[upright], end[upright]
    low = np.minimum(start[:, 1], end[:, 1])
    high = np.maximum(start[:, 1], end[:, 1])

    y = rows[:, None]
    crossing = start[:, 0] + (y - start[:, 1]) * (end[:, 0] - start[:, 0]) / (end[:, 1] - start[:, 1])
    span = columns.max() + 2.0
    crossing = np.where((low < y) & (y < high), crossing, span - 1.0)
    crossing.sort(axis=1)

    # one sorted list for all rows, each row shifted clear of the last
    shift = np.arange(len(rows))[:, None] * span
    flat = (crossing + shift).ravel()
    found = np.searchsorted(flat, (columns[None, :] + shift).ravel()).reshape(len(rows), -1)
    found -= np.arange(len(rows))[:, None] * crossing.shape[1]
    return found % 2 == 1


def _conductances(vertices: np.ndarray, nx: int, ny: int) -> tuple[np.ndarray, np.ndarray]:
    """Conductance of every horizontal and vertical grid edge, in 1/squares.

    Each cell is cut by both diagonals into four quarters; a film triangle
    holds the quarter beside each of its legs, so the quarter beside a grid
    edge tells whether that cell puts its 1/2 on the edge.
    """
    row = np.arange(ny, dtype=float)
    column = np.arange(nx, dtype=float)
    bottom = _inside(vertices, row + 1 / 6, column + 1 / 2)
    top = _inside(vertices, row + 5 / 6, column + 1 / 2)
    sides = _inside(vertices, row + 1 / 2, np.concatenate([column + 1 / 6, column + 5 / 6]))
    left, right = sides[:, :nx], sides[:, nx:]

    across = np.zeros((ny + 1, nx))
    across[:-1] += 0.5 * bottom
    across[1:] += 0.5 * top
    upward = np.zeros((ny, nx + 1))
    upward[:, :-1] += 0.5 * left
    upward[:, 1:] += 0.5 * right
    return across, upward


# ------------------------------------------------------------------------------
# Electrodes
# ------------------------------------------------------------------------------

def _electrode_nodes(vertices: np.ndarray, nx: int, x0: float, y0: float, pitch: float,
                     electrode_of: ElectrodeOf) -> dict[str, set[int]]:
    """Grid nodes held by each electrode, asked one grid step of the boundary at a time."""
    held = {"A": set(), "B": set()}
    owner: dict[int, str] = {}

    # Ask a quarter pitch outside each step's midpoint. Every other film edge
    # is at least 0.7 pitch away, so the point cannot land on film.
    offset = pitch / 4
    for start, end in zip(vertices, np.roll(vertices, -1, axis=0)):
        delta = end - start
        count = int(np.abs(delta).max())
        step = delta // count
        length = math.hypot(*step)
        normal = (step[1] / length, -step[0] / length)
        for k in range(count):
            i, j = start + k * step
            x = x0 + pitch * (i + step[0] / 2) + offset * normal[0]
            y = y0 + pitch * (j + step[1] / 2) + offset * normal[1]
            name = electrode_of(float(x), float(y))
            if name is None:
                continue
            if name not in held:
                raise SolverError(f"electrode {name!r} at ({x:g}, {y:g}) is not A, B or None")
            for node in ((j * (nx + 1) + i), ((j + step[1]) * (nx + 1) + i + step[0])):
                node = int(node)
                if owner.setdefault(node, name) != name:
                    px, py = x0 + pitch * (node % (nx + 1)), y0 + pitch * (node // (nx + 1))
                    raise SolverError(f"electrodes A and B meet at ({px:g}, {py:g})")
                held[name].add(node)
    return held


# ------------------------------------------------------------------------------
# Solve
# ------------------------------------------------------------------------------

def squares(polygon: Polygon, electrode_of: ElectrodeOf, pitch: float) -> float:
    """Resistance between electrodes A and B of a film of unit sheet resistance, at one pitch."""
    vertices, x0, y0 = _grid_vertices(polygon, pitch)
    nx, ny = (int(v) for v in vertices.max(axis=0))
    across, upward = _conductances(vertices, nx, ny)

    # edge list
    index = np.arange((nx + 1) * (ny + 1)).reshape(ny + 1, nx + 1)
    first = np.concatenate([index[:, :-1].ravel(), index[:-1, :].ravel()])
    second = np.concatenate([index[:, 1:].ravel(), index[1:, :].ravel()])
    weight = np.concatenate([across.ravel(), upward.ravel()])
    used = weight > 0
    first, second, weight = first[used], second[used], weight[used]
    if len(weight) == 0:
        raise SolverError("polygon holds no film at this pitch")

    # film nodes, renumbered
    nodes = np.unique(np.concatenate([first, second]))
    number = np.full((nx + 1) * (ny + 1), -1)
    number[nodes] = np.arange(len(nodes))
    first, second = number[first], number[second]
    size = len(nodes)

    held = _electrode_nodes(vertices, nx, x0, y0, pitch, electrode_of)
    fixed = {}
    for name in ("A", "B"):
        found = number[np.fromiter(held[name], dtype=np.int64, count=len(held[name]))]
        fixed[name] = found[found >= 0]
        if len(fixed[name]) == 0:
            raise SolverError(f"no film edge touches electrode {name}")

    links = sparse.coo_matrix((weight, (first, second)), shape=(size, size)).tocsr()
    links = links + links.T
    laplacian = (sparse.diags(np.asarray(links.sum(axis=1)).ravel()) - links).tocsr()

    # every piece of film must reach both electrodes
    pieces, piece = connected_components(links, directed=False)
    for name in ("A", "B"):
        reached = np.zeros(pieces, dtype=bool)
        reached[piece[fixed[name]]] = True
        if not reached.all():
            raise SolverError(f"part of the film is not connected to electrode {name}")

    potential = np.zeros(size)
    potential[fixed["A"]] = 1.0
    free = np.ones(size, dtype=bool)
    free[fixed["A"]] = free[fixed["B"]] = False
    if free.any():
        inner = laplacian[free][:, free].tocsc()
        drive = -(laplacian[free][:, ~free] @ potential[~free])
        potential[free] = spsolve(inner, drive, permc_spec="MMD_AT_PLUS_A")

    current = laplacian @ potential
    into_a = current[fixed["A"]].sum()
    out_of_b = -current[fixed["B"]].sum()
    if not (math.isfinite(into_a) and into_a > 0):
        raise SolverError(f"current into electrode A is {into_a!r}")
    if abs(into_a - out_of_b) > BALANCE * into_a:
        raise SolverError(f"currents into A ({into_a:.9g}) and out of B ({out_of_b:.9g}) differ")
    resistance = 1.0 / into_a
    if not (math.isfinite(resistance) and resistance > 0):
        raise SolverError(f"resistance {resistance!r} is not a positive number")
    return float(resistance)


def richardson(coarse: float, fine: float, order: float = ORDER) -> float:
    """Value with the h^order term removed, from pitches h and h/2."""
    return fine + (fine - coarse) / (2 ** order - 1)


def extrapolated(polygon: Polygon, electrode_of: ElectrodeOf, pitch: float,
                 order: float = ORDER) -> float:
    """Resistance extrapolated to zero pitch from pitches h and h/2."""
    coarse = squares(polygon, electrode_of, pitch)
    fine = squares(polygon, electrode_of, pitch / 2)
    return richardson(coarse, fine, order)


def observed_order(polygon: Polygon, electrode_of: ElectrodeOf, pitch: float) -> float:
    """Pitch exponent of the error, from pitches h, h/2 and h/4."""
    values = [squares(polygon, electrode_of, pitch / 2 ** k) for k in range(3)]
    return math.log2((values[0] - values[1]) / (values[1] - values[2]))


# ------------------------------------------------------------------------------
# Bar
# ------------------------------------------------------------------------------

def bar(length: float, width: float) -> tuple[list[tuple[float, float]], ElectrodeOf]:
    """A straight film with A past its left end and B past its right end."""
    outline = [(0, 0), (length, 0), (length, width), (0, width)]

    def electrode_of(x, y):
        if x < 0:
            return "A"
        if x > length:
            return "B"
        return None

    return outline, electrode_of


def bar_squares(length: float, width: float) -> float:
    """Film resistance of a straight bar in squares, at least ten grid cells across."""
    outline, electrode_of = bar(length, width)
    return squares(outline, electrode_of, grid_pitch(outline, min(length, width) / 10))


# ------------------------------------------------------------------------------
# Comb
# ------------------------------------------------------------------------------

def grid_pitch(polygon: Polygon, largest: float) -> float:
    """Coarsest pitch up to largest that holds every vertex on the drawing grid's multiples."""
    outline = np.array(polygon, dtype=float)
    steps = np.round((outline - outline.min(axis=0)) / geometry.GRID).astype(np.int64)
    common = int(np.gcd.reduce(steps.ravel()))
    limit = max(1, math.floor(largest / geometry.GRID + ON_GRID))
    cells = max(d for d in range(1, limit + 1) if common % d == 0)
    return cells * geometry.GRID


def comb_pitch(comb: geometry.Comb) -> float:
    """Coarsest pitch up to S / 20 that holds every film vertex on its grid."""
    return grid_pitch(geometry.film(comb), comb.s / COMB_CELLS)


def comb_squares(comb: geometry.Comb, pitch: float | None = None,
                 extrapolate: bool = True) -> float:
    """Film resistance of a comb in squares, extrapolated from pitch and pitch / 2 by default."""
    pitch = comb_pitch(comb) if pitch is None else pitch
    outline = geometry.film(comb)
    electrode_of = partial(geometry.electrode_at, comb)
    if extrapolate:
        return extrapolated(outline, electrode_of, pitch)
    return squares(outline, electrode_of, pitch)


# ------------------------------------------------------------------------------
# Corner squares
# ------------------------------------------------------------------------------

def bend(kind: str, legs: float = CORNER_LEGS, chamfer: float = geometry.CHAMFER,
         cut_held: bool = False) -> tuple[list[tuple[float, float]], ElectrodeOf]:
    """L-shaped bend of width 1, outer corner at the origin, and its electrodes.

    The inner edges are on A and the outer edges on B. The two leg ends are
    open, and so is a chamfer, as the notch in the comb holds no poly; with
    cut_held the chamfer is on B instead.
    """
    far = 1 + legs
    if kind == "square":
        outline = [(0, 0), (far, 0), (far, 1), (1, 1), (1, far), (0, far)]
        cut = 0.0
    elif kind == "chamfered":
        outline = [(chamfer, 0), (far, 0), (far, 1), (1, 1), (1, far), (0, far), (0, chamfer)]
        cut = 0.0 if cut_held else chamfer
    else:
        raise SolverError(f"corner {kind!r} is not one of {', '.join(geometry.CORNERS)}")

    def electrode_of(x, y):
        if x > far or y > far or x + y < cut:
            return None
        if x > 1 and y > 1:
            return "A"
        return "B"

    return outline, electrode_of


def corner_conductance(kind: str, pitch: float = CORNER_PITCH, legs: float = CORNER_LEGS,
                       extrapolate: bool = True, cut_held: bool = False) -> float:
    """Conductance of a bend beyond its two straight legs, in 1/squares."""
    outline, electrode_of = bend(kind, legs, cut_held=cut_held)
    if extrapolate:
        coarse = 1 / squares(outline, electrode_of, pitch)
        fine = 1 / squares(outline, electrode_of, pitch / 2)
        whole = richardson(coarse, fine)
    else:
        whole = 1 / squares(outline, electrode_of, pitch)
    return whole - 2 * legs


def corner_squares(kind: str, pitch: float = CORNER_PITCH, legs: float = CORNER_LEGS,
                   cut_held: bool = False) -> float:
    """Corner resistance in squares, as the parallel element of the comb model."""
    return 1 / corner_conductance(kind, pitch, legs, cut_held=cut_held)
