import json
import os
import re
from pathlib import Path

import pytest

from andorcheck import template

RULES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
         / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
LAYERS = {"ACT": "Act", "NW": "NW", "PSD": "pSD", "CNT": "Cnt", "M1": "M1", "V1": "V1", "MN": "Mn"}
RULE_NAME = re.compile(rf"({'|'.join(LAYERS)})_[A-Z][0-9]?")


def test_height_is_twelve_tracks():
    assert template.HEIGHT == 12 * 420 == 5040


def test_well_line_splits_device_regions():
    assert template.NMOS_TOP == 1970 - 620 == 1350
    assert template.PMOS_BOTTOM == 1970 + 620 == 2590


def test_pmos_top_keeps_psd_inside_and_drain_clear_of_the_rail():
    # Magic's PMOS pSD reaches 400 nm above Activ, which binds before the 180 nm
    # that an unconnected drain strip keeps to the VDD rail's lower edge
    assert template.PMOS_TOP + 400 == template.HEIGHT
    assert template.PMOS_TOP - template.STRIP_INSET < 5040 - 240 - 180


def test_row_well_covers_the_tallest_pmos_well():
    assert template.ROW_WELL_TOP == template.PMOS_TOP + 620 == 5260


def test_one_finger_inverter_fits_with_room():
    # 1.0 um NMOS and 2.0 um PMOS, the sizes the height was chosen for
    assert template.NMOS_TOP - template.NMOS_BOTTOM == 1000
    assert template.PMOS_TOP - template.PMOS_BOTTOM - 2000 == 50


def test_clock_well_inset_covers_the_overhang():
    assert template.CLOCK_WELL_INSET == 1800 + template.SIDE_OVERHANG == 2240


def test_clock_well_edge_margin():
    # two islands stacked across a VSS edge keep NW.b1 between them
    assert 2 * template.CLOCK_WELL_EDGE_MARGIN == 1800
    # the rows beside a double-height cell put NMOS and p-ties 350 nm from the shared edge
    assert template.CLOCK_WELL_EDGE_MARGIN + template.NMOS_BOTTOM >= template.NW_D1


def test_tracks():
    assert template.track_x(0) == 240
    assert template.track_x(4) == 240 + 4 * 480
    assert template.track_y(12) == template.HEIGHT
    assert template.clock_track_y("P") == 4 * 420 == 1680
    assert template.clock_track_y("Q") == 6 * 420 == template.HEIGHT // 2


def test_clock_tracks_between_the_device_regions():
    for name in ("P", "Q"):
        y = template.clock_track_y(name)
        assert template.NMOS_TOP < y < template.PMOS_BOTTOM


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
    assert template.on_grid(5040)
    assert not template.on_grid(5041)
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


# kit rules

def test_rules_match_the_kit():
    kit = json.loads(RULES.read_text())["drc_rules"]
    names = [name for name in vars(template) if RULE_NAME.fullmatch(name)]
    assert len(names) == 17
    for name in names:
        layer, rule = name.split("_")
        assert getattr(template, name) == round(kit[f"{LAYERS[layer]}_{rule.lower()}"] * 1000), name
    assert template.GRID == round(kit["grid"] * 1000)
