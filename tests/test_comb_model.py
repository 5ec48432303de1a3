# ------------------------------------------------------------------------------
# test_comb_model.py   rsil comb model terms
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from plumbdelay import bench
from plumbdelay.comb import geometry as geo
from plumbdelay.comb import model
from plumbdelay.comb.geometry import Comb, CombError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases" / "comb"
LIMITS = ROOT / "signoff" / "plumb.limits.toml"
COMB   = Comb(4, 1.0, 2.0, wm=0.4, wend=0.5, corner="square")


# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------

def test_body_is_n_segments_of_l_over_s():
    assert model.body(COMB) == pytest.approx(4 * 2.0 / 1.0)
    assert model.body(Comb(2, 0.5, 6.0)) == pytest.approx(24.0)


def test_top_bottom_counts_the_inner_fingers():
    assert model.top_bottom(COMB) == pytest.approx(3 * 0.4 / 1.0)
    assert model.top_bottom(Comb(1, 1.0, 2.0)) == 0


def test_ends_are_the_outer_fingers():
    assert model.ends(COMB) == pytest.approx(2 * 0.5 / 1.0)


def test_corners_are_two_a_segment_in_parallel():
    assert model.corners(COMB) == pytest.approx(8 / model.CORNER["square"])
    assert model.corners(COMB, 2.0) == pytest.approx(4.0)
    assert model.corners(Comb(4, 1.0, 2.0, corner="chamfered")) == pytest.approx(8 / model.CORNER["chamfered"])


@pytest.mark.parametrize("value, conductance", [(0.5, 16.0), (1e-6, 8e6), (1.0, 8.0)])
def test_corner_value_under_one_square_is_taken(value, conductance):
    assert model.corners(COMB, value) == pytest.approx(conductance)


@pytest.mark.parametrize("value", [0, -1e-6, -1.9, float("nan")])
def test_corner_value_that_is_no_size_fails(value):
    with pytest.raises(CombError):
        model.corners(COMB, value)


def test_film_squares_add_in_parallel():
    expect = 1 / (8.0 + 1.2 + 1.0 + 8 / 1.7898)
    assert model.film_squares(COMB, 1.7898) == pytest.approx(expect)
    assert model.parts(COMB).no_corner == pytest.approx(10.2)


def test_wider_corner_value_raises_the_resistance():
    assert model.film_squares(COMB, 2.0) > model.film_squares(COMB, 1.8)


# ------------------------------------------------------------------------------
# Outline
# ------------------------------------------------------------------------------

# N 3, S 1, L 2, Wm 0.4, Wend 0.5, pitch 1.4. Each bend's outer corner with
# the directions into the film: B's left outer finger (-1) and B's finger 1
# bend along the bottom at y = -1, A's fingers 0 and 2 along the top at y = 3.
# The outer fingers bend on their inner side only.
CORNERS_N3 = [
    (1.0, -1.0, -1, 1),                         # finger -1, right end
    (0.0, 3.0, 1, -1), (2.4, 3.0, -1, -1),      # finger 0, both ends
    (1.4, -1.0, 1, 1), (3.8, -1.0, -1, 1),      # finger 1, both ends
    (2.8, 3.0, 1, -1),                          # finger 2, left end
]


def test_corner_positions_by_hand():
    comb = Comb(3, 1.0, 2.0, wm=0.4, wend=0.5, corner="square")
    found = geo.outer_corners(comb)
    assert len(found) == comb.corners
    for (x, y, dx, dy), (ex, ey, edx, edy) in zip(found, CORNERS_N3):
        assert (x, y) == pytest.approx((ex, ey))
        assert (dx, dy) == (edx, edy)


def polygon_area(points):
    return abs(sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))) / 2


def test_film_area_by_hand():
    # Three 1 x 2 segments and strips 1.5, 2.4, 2.4 and 1.5 long, 1 high
    square = Comb(3, 1.0, 2.0, wm=0.4, wend=0.5, corner="square")
    assert polygon_area(geo.film(square)) == pytest.approx(6.0 + 7.8)
    # less six triangles with legs of 0.6
    chamfered = Comb(3, 1.0, 2.0, wm=0.4, wend=0.5, corner="chamfered")
    assert polygon_area(geo.film(chamfered)) == pytest.approx(13.8 - 6 * 0.18)


def test_chamfer_cuts_each_listed_corner():
    comb = Comb(3, 1.0, 2.0, wm=0.4, wend=0.5, corner="chamfered")
    vertices = {(round(x, 3), round(y, 3)) for x, y in geo.film(comb)}
    for x, y, dx, dy in CORNERS_N3:
        assert (round(x, 3), round(y, 3)) not in vertices
        assert (round(x + dx * 0.6, 3), round(y, 3)) in vertices
        assert (round(x, 3), round(y + dy * 0.6, 3)) in vertices


# The rsil width across a bend is (2 S - cut) / sqrt(2): a 0.6 S leg holds it
# down to S = 0.505 um, and at S = 0.5 um the leg steps down to 0.55 S.
@pytest.mark.parametrize("s, cut", [(0.5, 0.275), (0.51, 0.305), (1.0, 0.6), (2.0, 1.2)])
def test_chamfer_keeps_the_rsil_width(s, cut):
    comb = Comb(2, s, 2.0, corner="chamfered")
    assert comb.cut == pytest.approx(cut)
    assert comb.across >= 0.5
    assert Comb(2, s, 2.0, corner="square").cut == 0


def test_chamfer_at_0_5_um_would_cross_under_the_width():
    assert (2 * 0.5 - 0.6 * 0.5) / 2 ** 0.5 < 0.5


def test_gap_with_no_chamfer_left_fails():
    with pytest.raises(CombError):
        Comb(2, 0.35, 2.0, corner="chamfered").cut


# ------------------------------------------------------------------------------
# Process bias
# ------------------------------------------------------------------------------

def test_bias_grows_the_gap_and_shrinks_the_fingers():
    fabricated = model.biased(COMB, gap=0.02, finger=0.02)
    assert (fabricated.s, fabricated.wm) == (pytest.approx(1.02), pytest.approx(0.38))
    assert model.film_squares(fabricated) > model.film_squares(COMB)


def test_bias_that_closes_the_gap_fails():
    with pytest.raises(CombError):
        model.biased(COMB, gap=-1.0)
    with pytest.raises(CombError):
        model.biased(COMB, finger=0.4)


def test_kit_bias_widens_only_the_open_ends():
    fabricated = model.kit_biased(COMB)
    assert fabricated.wend == pytest.approx(0.505)
    assert (fabricated.s, fabricated.l, fabricated.wm) == (COMB.s, COMB.l, COMB.wm)


# ------------------------------------------------------------------------------
# Series terms
# ------------------------------------------------------------------------------

def test_head_is_the_kit_term_over_the_edge():
    assert model.head(0.5) == pytest.approx(9.0)
    with pytest.raises(CombError):
        model.head(0)


def test_contacts_in_parallel():
    assert model.contacts(10) == pytest.approx(1.5)
    with pytest.raises(CombError):
        model.contacts(0)


def test_metal_fingers_by_hand():
    # One 2 um finger, 0.4 um wide: 0.11 x 5 squares / 3
    assert model.metal_fingers([2.0], 0.4) == pytest.approx(0.11 * 5 / 3)
    assert model.metal_fingers([2.0, 2.0], 0.4) == pytest.approx(0.11 * 5 / 6)
    with pytest.raises(CombError):
        model.metal_fingers([], 0.4)


def test_edges_of_a_square_comb_by_hand():
    # A: 2 inner-finger sides of L each, its tip Wm, the spine under the two
    # bottom strips and the corner squares; B the same by symmetry for N = 2.
    comb = Comb(2, 1.0, 2.0, wm=0.4, wend=0.4, corner="square")
    found = model.edges(comb)
    spine = (0.4 + 1.0) + (1.0 + 0.4)
    assert found["A"] == pytest.approx(2 * 2.0 + 0.4 + spine + 2 * 1.0)
    assert found["B"] == pytest.approx(found["A"])


def test_effective_width_reads_low():
    # The centre line counts each bend as a full square of conductance, against about 0.56.
    assert model.effective_width(COMB) < model.film_squares(COMB)


def test_garbled_comb_fails():
    for bad in (dict(n=0, s=1.0, l=2.0), dict(n=2, s=-1.0, l=2.0), dict(n=2, s=1.0, l=float("nan")),
                dict(n=2, s=1.0, l=2.0, corner="round"), dict(n=2, s=1.0, l=2.0, chamfer=1.2)):
        with pytest.raises(CombError):
            Comb(**bad)


def test_resistance_parts_add_in_series():
    found = model.resistance(COMB, {"A": 10, "B": 12})
    assert found.total == pytest.approx(found.film + found.heads + found.contacts + found.metal)
    assert found.contacts == pytest.approx(15 / 10 + 15 / 12)


# ------------------------------------------------------------------------------
# Straight bar against ngspice
# ------------------------------------------------------------------------------

def test_straight_bar_matches_the_kit_rsil(tmp_path):
    tt = bench.corners(LIMITS)["tt"]
    found = bench.run(CASES / "rsil_bar.sp", [], tt, tmp_path, expect=["r_short_ohm", "r_long_ohm"])
    assert found["r_short_ohm"] == pytest.approx(model.straight(0.5, 0.5), rel=0.01)
    assert found["r_long_ohm"] == pytest.approx(model.straight(2.0, 3.0), rel=0.01)


@pytest.mark.parametrize("kind", ["square", "chamfered"])
def test_model_takes_the_solver_corner(kind):
    from plumbdelay.comb import solver
    assert model.CORNER[kind] == pytest.approx(solver.corner_squares(kind), rel=5e-4)
