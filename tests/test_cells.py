from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from andorcheck import cdl, cells, lef, template
from andorcheck.build import build_cell
from andorcheck.cdl import CdlError
from andorcheck.draw import LayoutError
from support import generate

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "tests" / "cases" / "hv_inv_sizes.cdl"


@pytest.fixture(scope="module")
def inverters(tmp_path_factory):
    found = generate(ROOT / "cells" / "hv_inv.cdl", tmp_path_factory.mktemp("committed"))
    found.update(generate(SIZES, tmp_path_factory.mktemp("sizes")))
    return found


def draw(inverters, name):
    subckt, devices = inverters[name]
    return cells.hv_inv(subckt, devices)


def box_tuple(box):
    return (box.left, box.bottom, box.right, box.top)


def test_inverter_outline(inverters):
    canvas = draw(inverters, "hv_inv")
    side = template.SIDE_OVERHANG
    assert canvas.region("prBoundary").bbox() == db.Box(0, 0, 1440, template.HEIGHT)
    assert canvas.region("NWell").merged().bbox() == db.Box(-side, template.WELL_LINE, 1440 + side,
                                                            template.ROW_WELL_TOP)
    assert canvas.region("ThickGateOx").merged().bbox() == db.Box(-side, 0, 1440 + side, template.HEIGHT)
    assert canvas.region("pSD").merged().bbox() == db.Box(0, template.PSD_LINE, 1440, template.HEIGHT)


def test_inverter_pins_on_their_tracks(inverters):
    subckt, devices = inverters["hv_inv"]
    canvas = cells.hv_inv(subckt, devices)
    found = {}
    for shape in canvas.region("Metal1.pin").each():
        label = [text.text_string for text in canvas.cell.shapes(canvas.layer("Metal1.text")).each()
                 if shape.bbox().contains(text.text_pos)]
        found[label[0]] = shape.bbox()
    a, y = found["A"], found["Y"]
    assert a.center().y == template.track_y(4) and y.center().y == template.track_y(2)
    assert template.landings(a.left, a.right, a.bottom, a.top) == [240, 720]
    assert template.landings(y.left, y.right, y.bottom, y.top) == [720, 1200]


def assert_exactly_spaced(inverters, name, first, second):
    subckt, devices = inverters[name]
    canvas = cells.hv_inv(subckt, devices)
    _, pins, _ = lef.abstract(canvas, subckt.directions)
    one, other = pins[first][0][1], pins[second][0][1]
    assert one.separation_check(other, template.M1_B).is_empty()
    assert not one.separation_check(other, template.M1_B + 1).is_empty()


def test_output_bar_clears_the_source_strip(inverters):
    assert_exactly_spaced(inverters, "hv_inv", "Y", "VSS")


@pytest.mark.parametrize("name", ["hv_inv", "hv_inv_wide_nmos_gate"])
def test_output_clears_both_gate_pads(inverters, name):
    assert_exactly_spaced(inverters, name, "A", "Y")


def test_cases_cover_both_pad_orders(inverters):
    pads = {}
    for name in ("hv_inv", "hv_inv_wide_nmos_gate"):
        subckt, devices = inverters[name]
        canvas = cells.hv_inv(subckt, devices)
        nmos_activ = (canvas.region("Activ") - canvas.region("NWell")).bbox()
        pmos_activ = (canvas.region("Activ") & canvas.region("NWell")).bbox()
        low = devices["MN0"].gate_metal[0].right + nmos_activ.left
        high = devices["MP0"].gate_metal[0].right + pmos_activ.left
        pads[name] = (low, high)
    assert pads["hv_inv"][0] < pads["hv_inv"][1]
    assert pads["hv_inv_wide_nmos_gate"][0] > pads["hv_inv_wide_nmos_gate"][1]


def test_pmos_past_side_margin(inverters):
    with pytest.raises(LayoutError, match="closer than 180 nm to a side"):
        draw(inverters, "hv_inv_long_pmos")


def test_pmos_just_fits(inverters):
    canvas = draw(inverters, "hv_inv_pmos_fit")
    pmos = canvas.region("Activ") & canvas.region("NWell")
    assert box_tuple(pmos.bbox())[1:4:2] == (template.PMOS_BOTTOM, template.PMOS_TOP)


def test_pmos_too_wide(inverters):
    with pytest.raises(LayoutError, match="too wide for the PMOS region"):
        draw(inverters, "hv_inv_pmos_over")


def test_nmos_just_fits(inverters):
    canvas = draw(inverters, "hv_inv")
    nmos = canvas.region("Activ") - canvas.region("NWell")
    assert box_tuple(nmos.bbox())[1:4:2] == (template.NMOS_BOTTOM, template.NMOS_TOP)


def test_nmos_too_wide(inverters):
    with pytest.raises(LayoutError, match="too wide for the NMOS region"):
        draw(inverters, "hv_inv_nmos_over")


def test_inverter_without_pmos(inverters):
    subckt, devices = inverters["hv_inv"]
    short = replace(subckt, devices=[spec for spec in subckt.devices if spec.kind == "nmos"])
    with pytest.raises(CdlError):
        cells.hv_inv(short, devices)


def test_tap(tmp_path):
    canvas, _, _ = build_cell("hv_tap", root=str(ROOT), out=str(tmp_path))
    assert canvas.region("prBoundary").bbox() == db.Box(0, 0, 960, template.HEIGHT)
    ties = sorted(box_tuple(polygon.bbox()) for polygon in canvas.region("Activ").merged().each())
    assert ties == [(180, 3320, 780, 4420), (215, 350, 745, 1050)]
    assert canvas.region("Cont").count() == 2 + 3
    assert not (tmp_path / "magic" / "hv_tap").exists()


def test_tap_substrate_tie_clear_of_the_sides(tmp_path):
    canvas, _, _ = build_cell("hv_tap", root=str(ROOT), out=str(tmp_path))
    tie = (canvas.region("Activ") - canvas.region("NWell")).bbox()
    assert tie.left == template.TAP_PTIE_SIDE_MIN and tie.right == 960 - template.TAP_PTIE_SIDE_MIN
    implant = canvas.region("pSD").merged()
    assert implant.bbox().left >= 0 and implant.bbox().right <= 960
    # a neighbour's NMOS may sit 115 nm inside its edge, and pSD.d asks 180 nm
    below = implant & db.Region(db.Box(0, 0, 960, template.WELL_LINE))
    assert below.bbox().left + 115 >= 180


def test_tap_psd_band_clears_the_well_tie(tmp_path):
    canvas, _, _ = build_cell("hv_tap", root=str(ROOT), out=str(tmp_path))
    well_tie = canvas.region("Activ") & canvas.region("NWell")
    band = canvas.region("pSD") & db.Region(db.Box(0, template.WELL_LINE, 960, template.HEIGHT))
    assert band.bbox() == db.Box(0, well_tie.bbox().top + cells.TAP_NTIE_PSD_SPACE, 960, template.HEIGHT)
    assert (band & well_tie).is_empty()


def test_tap_substrate_tie_against_well(monkeypatch):
    subckt = cdl.read(ROOT / "cells" / "hv_tap.cdl", "hv_tap")
    monkeypatch.setattr(template, "NW_F1", template.WELL_LINE - 1050)
    cells.hv_tap(subckt, {})
    monkeypatch.setattr(template, "NW_F1", template.WELL_LINE - 1045)
    with pytest.raises(LayoutError):
        cells.hv_tap(subckt, {})


def test_fill(tmp_path):
    canvas, subckt, _ = build_cell("hv_fill", root=str(ROOT), out=str(tmp_path))
    side = template.SIDE_OVERHANG
    assert not subckt.devices
    assert canvas.region("prBoundary").bbox() == db.Box(0, 0, 480, template.HEIGHT)
    assert canvas.region("Activ").is_empty() and canvas.region("GatPoly").is_empty()
    assert canvas.region("NWell").bbox() == db.Box(-side, template.WELL_LINE, 480 + side, template.ROW_WELL_TOP)
    assert canvas.region("ThickGateOx").bbox() == db.Box(-side, 0, 480 + side, template.HEIGHT)
    assert canvas.region("pSD").bbox() == db.Box(0, template.PSD_LINE, 480, template.HEIGHT)


def test_fill_with_a_device():
    subckt = cdl.parse(".SUBCKT hv_fill VDD VSS\n*.PININFO VDD:B VSS:B\n"
                       "MN0 VSS VSS VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n")["hv_fill"]
    with pytest.raises(LayoutError):
        cells.hv_fill(subckt, {})


def test_tap_with_a_device():
    subckt = cdl.parse(".SUBCKT hv_tap VDD VSS\n*.PININFO VDD:B VSS:B\n"
                       "MN0 VSS VSS VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n")["hv_tap"]
    with pytest.raises(LayoutError):
        cells.hv_tap(subckt, {})


def _net_metal(canvas, name):
    metal = canvas.region("Metal1").merged()
    for text in canvas.cell.shapes(canvas.layer("Metal1.text")).each():
        if text.text_string == name:
            point = text.text_pos
            return metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    raise AssertionError(f"no label {name}")


@pytest.mark.parametrize("rail, inside, outside", [("VDD", "NWell", "pSD"), ("VSS", "pSD", "NWell")])
def test_tap_ties_reach_their_rails(tmp_path, rail, inside, outside):
    # signoff leaves a tap's own well ties unjudged until the routed block exists
    canvas, _, _ = build_cell("hv_tap", root=str(ROOT), out=str(tmp_path))
    activ = canvas.region("Activ").merged()
    tie = activ & canvas.region(inside)
    assert tie.count() == 1 and (tie & canvas.region(outside)).is_empty()
    contacts = canvas.region("Cont").interacting(tie)
    assert contacts.count() >= 2
    assert (contacts - _net_metal(canvas, rail)).is_empty()
    other = "VSS" if rail == "VDD" else "VDD"
    assert (contacts & _net_metal(canvas, other)).is_empty()
