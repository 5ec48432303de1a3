# ------------------------------------------------------------------------------
# test_comb_solver.py   film resistance solver and corner values
# ------------------------------------------------------------------------------

import math
from functools import partial

import pytest

from plumbdelay.comb import geometry, solver

SQUARE_CORNER  = 1 / (1 - 2 * math.log(2) / math.pi)   # 1.7898 squares
ALONG_CORNER   = 1 - 2 * math.log(2) / math.pi          # 0.5587 squares


def strip_along(arms=3):
    far = 1 + arms
    outline = [(0, 0), (far, 0), (far, 1), (1, 1), (1, far), (0, far)]

    def electrode_of(x, y):
        if x > far:
            return "A"
        if y > far:
            return "B"
        return None

    return outline, electrode_of


def comb_problem(comb):
    return geometry.film(comb), partial(geometry.electrode_at, comb)


# ------------------------------------------------------------------------------
# Known shapes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("length, width", [(5, 1), (1, 3), (2.5, 0.5)])
def test_rectangle_is_length_over_width(length, width):
    outline, electrode_of = solver.bar(length, width)
    value = solver.squares(outline, electrode_of, min(length, width) / 10)
    assert value == pytest.approx(length / width, rel=0.005)


def test_clockwise_outline_gives_same_value():
    outline, electrode_of = solver.bar(5, 1)
    forward = solver.squares(outline, electrode_of, 0.1)
    assert solver.squares(outline[::-1], electrode_of, 0.1) == pytest.approx(forward, rel=1e-9)


def test_strip_corner_along_current():
    outline, electrode_of = strip_along(arms=3)
    corner = solver.extrapolated(outline, electrode_of, 1 / 20) - 6
    print(f"corner along the strip {corner:.5f} squares")
    assert corner == pytest.approx(ALONG_CORNER, rel=0.01)


@pytest.mark.parametrize("problem, pitch", [
    (solver.bend("square"), 1 / 20),
    (solver.bend("chamfered"), 1 / 20),
    (strip_along(), 1 / 10),
    (comb_problem(geometry.Comb(2, 0.5, 1, corner="chamfered")), 0.025),
])
def test_observed_order_matches_assumed(problem, pitch):
    order = solver.observed_order(*problem, pitch)
    print(f"observed order {order:.3f}")
    assert order == pytest.approx(solver.ORDER, abs=0.1)


# ------------------------------------------------------------------------------
# Comb
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("comb", [
    geometry.Comb(2, 0.5, 6, corner="chamfered"),
    geometry.Comb(4, 1.0, 2, corner="square"),
    geometry.Comb(8, 1.5, 1, corner="chamfered"),
    geometry.Comb(6, 2.0, 4, corner="square"),
])
def test_comb_settles_with_pitch(comb):
    pitch = solver.comb_pitch(comb)
    coarse = solver.comb_squares(comb, pitch, extrapolate=False)
    fine = solver.comb_squares(comb, pitch / 2, extrapolate=False)
    assert abs(fine / coarse - 1) < 0.01


@pytest.mark.parametrize("s", [0.5, 1.0, 1.5, 2.0])
def test_comb_pitch_holds_vertices(s):
    comb = geometry.Comb(4, s, 2)
    pitch = solver.comb_pitch(comb)
    assert pitch <= s / solver.COMB_CELLS + 1e-9
    solver._grid_vertices(geometry.film(comb), pitch / 2)


@pytest.mark.parametrize("corner", geometry.CORNERS)
def test_long_comb_against_hand_sum(corner):
    comb = geometry.Comb(2, 0.5, 6, corner=corner)
    r_corner = 1.79 if corner == "square" else solver.corner_squares("chamfered")
    straight = comb.n * comb.l / comb.s + (comb.n - 1) * comb.wm / comb.s + 2 * comb.wend / comb.s
    hand = 1 / (straight + comb.corners / r_corner)
    value = solver.comb_squares(comb)
    print(f"{corner}: solver {value:.6f}, hand {hand:.6f} squares")
    assert value == pytest.approx(hand, rel=0.02)


# ------------------------------------------------------------------------------
# Corner values
# ------------------------------------------------------------------------------

def test_square_corner():
    value = solver.corner_squares("square")
    print(f"square corner {value:.4f} squares")
    assert value == pytest.approx(SQUARE_CORNER, rel=0.01)


def test_chamfered_corner():
    value = solver.corner_squares("chamfered")
    print(f"chamfered corner, open cut {value:.4f} squares")
    assert 1.89 <= value <= 2.00


@pytest.mark.xfail(strict=True, reason="measured 1.7268 squares with electrode B "
                   "following the cut, below the expected 1.89 to 2.00")
def test_chamfered_corner_cut_held():
    value = solver.corner_squares("chamfered", cut_held=True)
    print(f"chamfered corner, cut on B {value:.4f} squares")
    assert 1.89 <= value <= 2.00


def test_swapped_electrodes_give_same_value():
    outline, electrode_of = solver.bend("chamfered", legs=3)
    swap = {"A": "B", "B": "A", None: None}

    def swapped(x, y):
        return swap[electrode_of(x, y)]

    forward = solver.squares(outline, electrode_of, 1 / 20)
    assert solver.squares(outline, swapped, 1 / 20) == pytest.approx(forward, rel=1e-9)


# ------------------------------------------------------------------------------
# Refused input
# ------------------------------------------------------------------------------

def test_vertex_off_grid_raises():
    outline, electrode_of = solver.bar(5, 1)
    with pytest.raises(ValueError, match="off the"):
        solver.squares(outline, electrode_of, 0.3)


def test_missing_electrode_raises():
    outline, _ = solver.bar(5, 1)
    with pytest.raises(ValueError, match="electrode B"):
        solver.squares(outline, lambda x, y: "A" if x < 0 else None, 0.1)


def test_touching_electrodes_raise():
    outline, _ = solver.bar(5, 1)
    with pytest.raises(ValueError, match="meet"):
        solver.squares(outline, lambda x, y: "A" if y < 0 else "B", 0.1)


def test_unknown_electrode_name_raises():
    outline, _ = solver.bar(5, 1)
    with pytest.raises(ValueError, match="not A, B or None"):
        solver.squares(outline, lambda x, y: "C" if x < 0 else None, 0.1)


@pytest.mark.parametrize("outline", [
    [(0, 0), (1, 0)],
    [(0, 0), (1, 0), (1, 0), (0, 0)],
    [(0, 0), (3, 0), (3, 2), (1, 2), (1, -1), (0, -1)],
    [(0, 0), (2, 0), (2, 1), (1, 1), (1, 0), (1, -1), (0, -1)],
    [(0, 0), (2, 0), (2, 2), (2, 1), (0, 1)],
])
def test_garbled_outline_raises(outline):
    with pytest.raises(ValueError):
        solver.squares(outline, lambda x, y: "A" if x < 0 else "B", 1)


@pytest.mark.parametrize("outline", [
    [(0, 0), (5, 0), (5, 0), (5, 1), (0, 1)],
    [(0, 0), (5, 0), (5, 1), (0, 1), (0, 1)],
    [(0, 0), (5, 0), (5, 1), (0, 1), (0, 0)],
], ids=["inside", "at_the_end", "closing"])
def test_repeated_vertex_is_dropped(outline):
    _, electrode_of = solver.bar(5, 1)
    assert solver.squares(outline, electrode_of, 0.1) == pytest.approx(5.0, rel=0.005)


@pytest.mark.parametrize("outline", [
    [("a", 0), (1, 0), (1, 1)],
    [(0, 0), (1, 0, 2), (1, 1)],
    [(0, 0), (None, 0), (1, 1)],
    [(0, 0), "ab", (1, 1)],
], ids=["letter", "three_numbers", "none", "string"])
def test_vertices_that_are_no_numbers_raise(outline):
    with pytest.raises(solver.SolverError, match="not a list of"):
        solver.squares(outline, lambda x, y: "A" if x < 0 else "B", 0.1)


def test_slanted_edge_raises():
    with pytest.raises(ValueError, match="45 degrees"):
        solver.squares([(0, 0), (2, 0), (0, 1)], lambda x, y: "A", 1)
