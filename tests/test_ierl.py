from dataclasses import replace
from pathlib import Path

import pytest

from andorcheck import lef, rowcheck, template
from andorcheck.cdl import CdlError
from andorcheck.draw import LayoutError
from andorcheck.ierl import ierl_hv_buf
from support import generate

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "tests" / "cases" / "ierl_sizes.cdl"


@pytest.fixture(scope="module")
def buffers(tmp_path_factory):
    found = generate(ROOT / "cells" / "ierl_hv_buf.cdl", tmp_path_factory.mktemp("committed"))
    found.update(generate(SIZES, tmp_path_factory.mktemp("sizes")))
    return found


@pytest.fixture(scope="module")
def committed(buffers):
    subckt, devices = buffers["ierl_hv_buf"]
    return subckt, ierl_hv_buf(subckt, devices)


def pins(canvas, metal):
    found = {}
    for shape in canvas.region(f"{metal}.pin").each():
        labels = [text.text_string for text in canvas.cell.shapes(canvas.layer(f"{metal}.text")).each()
                  if shape.bbox().contains(text.text_pos)]
        assert len(labels) == 1
        found[labels[0]] = shape.bbox()
    return found


def test_outline(committed):
    _, canvas = committed
    outline = canvas.region("prBoundary").bbox()
    assert (outline.left, outline.bottom) == (0, 0)
    assert outline.height() == template.HEIGHT == 5040
    assert outline.width() > 0 and outline.width() % template.SITE_WIDTH == 0


@pytest.mark.parametrize("name, track", [("PC", "P"), ("PCN", "Q")])
def test_clock_pins(committed, name, track):
    _, canvas = committed
    width = canvas.region("prBoundary").bbox().width()
    pin = pins(canvas, "Metal3")[name]
    assert pin.center().y == template.clock_track_y(track)
    assert pin.height() == template.CLOCK_TRACK_WIDTH
    assert (pin.left, pin.right) == (0, width)


@pytest.mark.parametrize("name, track", [("A", 10), ("A_N", 10), ("X", 8), ("X_N", 8)])
def test_signal_pins(committed, name, track):
    _, canvas = committed
    pin = pins(canvas, "Metal1")[name]
    assert pin.center().y == template.track_y(track)
    assert len(template.landings(pin.left, pin.right, pin.bottom, pin.top)) >= template.LANDINGS_MIN


def test_signal_pins_apart(committed):
    _, canvas = committed
    found = pins(canvas, "Metal1")
    for left, right in (("A_N", "A"), ("X_N", "X")):
        assert found[right].left - found[left].right >= template.M1_B


def test_clocks_are_power_in_lef(committed):
    subckt, canvas = committed
    lines = lef.macro_text(canvas, subckt.directions, "cells/ierl_hv_buf.cdl").splitlines()
    for name in ("PC", "PCN"):
        start = lines.index(f"  PIN {name}")
        assert lines[start + 1] == "    DIRECTION INPUT ;"
        assert lines[start + 2] == "    USE POWER ;"
    for name in ("A", "A_N", "X", "X_N"):
        start = lines.index(f"  PIN {name}")
        assert lines[start + 2] == "    USE SIGNAL ;"


def test_rowcheck(committed, tmp_path):
    _, canvas = committed
    path = tmp_path / "ierl_hv_buf.gds"
    canvas.write(str(path))
    assert rowcheck.check_gds(path) == []


def test_nmos_fills_its_region(committed):
    _, canvas = committed
    nmos = (canvas.region("Activ") - canvas.region("NWell")).bbox()
    assert (nmos.bottom, nmos.top) == (template.NMOS_BOTTOM, template.NMOS_TOP)


def test_nmos_too_tall(buffers):
    subckt, devices = buffers["ierl_tall_cap"]
    with pytest.raises(LayoutError, match="MCA finger of 1010 nm exceeds the NMOS region"):
        ierl_hv_buf(subckt, devices)


@pytest.mark.parametrize("name, device", [("ierl_narrow_chain", "MN10"), ("ierl_narrow_latch", "MN3")])
def test_chain_narrower_or_wider_than_latch(buffers, name, device):
    subckt, devices = buffers[name]
    with pytest.raises(LayoutError, match=f"{device} must be as wide as MN1"):
        ierl_hv_buf(subckt, devices)


def test_missing_device(buffers):
    subckt, devices = buffers["ierl_hv_buf"]
    short = replace(subckt, devices=[spec for spec in subckt.devices if spec.name != "MN9"])
    with pytest.raises(CdlError, match="no device MN9"):
        ierl_hv_buf(short, devices)
