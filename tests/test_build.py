from pathlib import Path

import klayout.db as db
import pytest

from andorcheck import build, lef

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    canvas, subckt, gds = build.build_cell("hv_inv", root=str(ROOT), out=str(out))
    layout = db.Layout()
    layout.read(gds)
    return canvas, subckt, gds, layout


def region(layout, layer):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(layer, 0)))


def test_inverter_gds(inverter):
    _, _, gds, layout = inverter
    assert Path(gds).name == "hv_inv.gds"
    assert [cell.name for cell in layout.top_cells()] == ["hv_inv"]


def test_inverter_macro(inverter):
    canvas, subckt, _, _ = inverter
    lines = lef.macro_text(canvas, subckt.directions, "cells/hv_inv.cdl").splitlines()
    assert [line for line in lines if line.startswith("  PIN")] == ["  PIN A", "  PIN Y", "  PIN VDD", "  PIN VSS"]
    assert "  SIZE 1.44 BY 5.04 ;" in lines


def test_channel_areas_match_schematic(inverter):
    _, subckt, _, layout = inverter
    gate = region(layout, 5) & region(layout, 1)
    well = region(layout, 31)
    pmos = gate & well
    nmos = gate - well
    assert pmos.count() == 1 and nmos.count() == 1
    # 2.0 um x 0.4 um and 1.0 um x 0.45 um, in nm squared
    assert pmos.area() == 2000 * 400
    assert nmos.area() == 1000 * 450
    spec = subckt.device("MP0")
    assert pmos.area() == spec.width_nm * spec.length_nm
    spec = subckt.device("MN0")
    assert nmos.area() == spec.width_nm * spec.length_nm


def test_channels_run_across_the_row(inverter):
    _, _, _, layout = inverter
    gate = region(layout, 5) & region(layout, 1)
    well = region(layout, 31)
    assert [(box.width(), box.height()) for box in [(gate & well).bbox(), (gate - well).bbox()]] == [
        (400, 2000), (450, 1000)]


def test_unknown_cell(tmp_path):
    with pytest.raises(SystemExit):
        build.build_cell("hv_nand9", root=str(ROOT), out=str(tmp_path))


def test_committed_views_are_current(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert build.main(["hv_inv", "hv_tap", "--out", str(tmp_path / "build"), "--lef", str(tmp_path / "lef")]) == 0
    for name in ("hv_inv.lef", "hv_tap.lef", "hvsite.lef"):
        assert (tmp_path / "lef" / name).read_text() == (ROOT / "lef" / name).read_text(), name
    assert sorted(path.name for path in (tmp_path / "build" / "gds").iterdir()) == ["hv_inv.gds", "hv_tap.gds"]

