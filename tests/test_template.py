# ------------------------------------------------------------------------------
# test_template.py   row template values and helpers
# ------------------------------------------------------------------------------

import pytest

from plumbdelay import template as tpl


def test_height_is_sixteen_tracks():
    assert tpl.TRACKS * tpl.TRACK_PITCH == pytest.approx(6.72)
    assert tpl.CELL_HEIGHT == 6.72


def test_rails_centred_on_edges():
    vss, vdd = tpl.rails()
    assert (vss.net, vss.bottom, vss.top) == ("VSS", -0.31, 0.31)
    assert vdd.net == "VDD"
    assert vdd.bottom == pytest.approx(6.41) and vdd.top == pytest.approx(7.03)
    assert vdd.top - vdd.bottom == pytest.approx(tpl.RAIL_WIDTH)


def test_nwell_edge_mid_height():
    assert tpl.NWELL_EDGE == pytest.approx(tpl.CELL_HEIGHT / 2)


@pytest.mark.parametrize("width, sites", [(0.48, 1), (0.96, 2), (1.44, 3), (4.8, 10)])
def test_width_on_site_grid(width, sites):
    assert tpl.check_width(width) == sites


@pytest.mark.parametrize("width", [0.481, 0.479, 1.2, 0.0, -0.48])
def test_width_off_site_grid_fails(width):
    with pytest.raises(ValueError):
        tpl.check_width(width)


def test_width_within_half_dbu_passes():
    assert tpl.check_width(0.96 - 0.0004) == 2
    with pytest.raises(ValueError):
        tpl.check_width(0.96 - 0.0006)


def test_width_from_float_product():
    assert 11 * 0.48 < 5.28
    assert tpl.check_width(11 * 0.48) == 11
    for sites in range(1, 40):
        assert tpl.check_width(sites * 0.48) == sites


def test_pin_tracks():
    assert tpl.pin_tracks(1.44) == [0.24, 0.72, 1.2]
    assert tpl.pin_track_x(0) == 0.24
    with pytest.raises(ValueError):
        tpl.pin_track_x(-1)


def test_nearest_track_either_side():
    assert tpl.nearest_track(0.30, 1.44) == 0.24
    assert tpl.nearest_track(0.66, 1.44) == 0.72
    assert tpl.nearest_track(1.30, 1.44) == 1.2


def test_nearest_track_tie_takes_left():
    assert tpl.nearest_track(0.48, 1.44) == 0.24


def test_vbn_strap_stops_short_of_sides():
    left, bottom, right, top = tpl.vbn_strap(4.8)
    assert left == pytest.approx(0.16)
    assert right == pytest.approx(4.8 - 0.16)
    assert top - bottom == pytest.approx(0.20)
    assert (top + bottom) / 2 == pytest.approx(1.26)
    with pytest.raises(ValueError):
        tpl.vbn_strap(4.81)
