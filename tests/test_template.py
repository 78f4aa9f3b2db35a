import pytest

from andorcheck import template


def test_height_is_sixteen_tracks():
    assert template.HEIGHT == 16 * 420 == 6720


def test_well_line_splits_device_regions():
    assert template.NMOS_TOP == 2800 - 620 == 2180
    assert template.PMOS_BOTTOM == 2800 + 620 == 3420
    assert template.PMOS_TOP == 6720 - 620 == 6100


def test_tracks():
    assert template.track_x(0) == 240
    assert template.track_x(4) == 240 + 4 * 480
    assert template.track_y(16) == template.HEIGHT
    assert template.clock_track_y("P") == 6 * 420
    assert template.clock_track_y("Q") == 8 * 420


def test_unknown_clock_track():
    with pytest.raises(KeyError):
        template.clock_track_y("R")


def test_one_site():
    assert template.cell_width(1) == 480
    assert template.cell_width(5) == 2400
    assert template.cell_width(5.0) == 2400


@pytest.mark.parametrize("sites", [0, -1, 1.5, 0.999])
def test_partial_or_empty_site(sites):
    with pytest.raises(ValueError):
        template.cell_width(sites)


def test_grid():
    assert template.on_grid(0)
    assert template.on_grid(6720)
    assert not template.on_grid(6721)
    assert template.snap_up(0) == 0
    assert template.snap_up(1) == 5
    assert template.snap_up(5) == 5
    assert template.snap_up(6) == 10
    assert template.snap_up(-4) == 0


def test_bar_with_room_for_two_landings():
    # tracks 0 and 1 sit at 240 and 720, and a landing reaches 145 nm either side
    assert template.landings(95, 865, 0, 210) == [240, 720]


def test_bar_one_landing_short():
    assert template.landings(95, 860, 0, 210) == [240]
    assert template.landings(100, 865, 0, 210) == [720]


def test_bar_too_low():
    assert template.landings(95, 865, 0, 205) == []


def test_bar_between_tracks():
    assert template.landings(300, 660, 0, 260) == []
