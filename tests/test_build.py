import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from andorcheck import build, lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bad_cdl"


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
    with pytest.raises(build.BuildError, match="^no layout generator for cell hv_nand9$"):
        build.build_cell("hv_nand9", root=str(ROOT), out=str(tmp_path))


def test_committed_views_are_current(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert build.main(["hv_inv", "hv_tap", "--out", str(tmp_path / "build"), "--lef", str(tmp_path / "lef")]) == 0
    for name in ("hv_inv.lef", "hv_tap.lef", "hvsite.lef"):
        assert (tmp_path / "lef" / name).read_text() == (ROOT / "lef" / name).read_text(), name
    assert sorted(path.name for path in (tmp_path / "build" / "gds").iterdir()) == ["hv_inv.gds", "hv_tap.gds"]



# refusals, with an earlier build in place

@pytest.fixture
def earlier(tmp_path):
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "hv_inv.cdl", root / "cells")
    out, lefs = tmp_path / "out", tmp_path / "lef"
    for path in (out / "magic" / "hv_inv" / "dev_MN0.gds", out / "magic" / "hv_inv" / "magic.log",
                 out / "gds" / "hv_inv.gds", lefs / "hv_inv.lef", lefs / "hvsite.lef"):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(b"earlier " + path.name.encode())
    return root, out, lefs


def tree(folder):
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def refused(capsys, argv, message):
    assert build.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    assert re.fullmatch(message, lines[0]), lines[0]


@pytest.mark.parametrize("case, line, message", [
    (None, None, "cannot read, no such file or directory"),
    ("empty.cdl", None, "empty file"),
    ("cut_in_subckt.cdl", 4, r"the file ends inside hv_inv, which has no \.ENDS"),
    ("cut_in_word.cdl", 2, r"line outside a subcircuit: '\.SUBC'"),
    ("w_5x.cdl", 4, "hv_inv: device MN0 w: unreadable value '5X'"),
    ("w_empty.cdl", 5, "hv_inv: device MP0 w: unreadable value ''"),
], ids=["missing", "empty", "cut-in-subckt", "cut-in-word", "w-5x", "w-empty"])
def test_bad_cdl_refused(earlier, capsys, case, line, message):
    root, out, lefs = earlier
    cdl_path = root / "cells" / "hv_inv.cdl"
    cdl_path.unlink()
    if case:
        shutil.copy(CASES / case, cdl_path)
    before = tree(out.parent)
    where = f"{cdl_path}:{line}" if line else str(cdl_path)
    refused(capsys, ["hv_inv", "--root", str(root), "--out", str(out), "--lef", str(lefs)],
            f"build: {re.escape(where)}: {message}")
    assert tree(out.parent) == before


def test_cdl_of_another_cell_refused(earlier, capsys):
    root, out, lefs = earlier
    cdl_path = root / "cells" / "hv_inv.cdl"
    shutil.copy(ROOT / "cells" / "hv_tap.cdl", cdl_path)
    before = tree(out.parent)
    refused(capsys, ["hv_inv", "--root", str(root), "--out", str(out), "--lef", str(lefs)],
            f"build: {re.escape(str(cdl_path))}: no subcircuit hv_inv")
    assert tree(out.parent) == before


def test_bad_cdl_of_a_later_cell_builds_nothing(earlier, capsys):
    root, out, lefs = earlier
    shutil.copy(CASES / "w_5x.cdl", root / "cells" / "hv_tap.cdl")
    before = tree(out.parent)
    refused(capsys, ["hv_inv", "hv_tap", "--root", str(root), "--out", str(out), "--lef", str(lefs)],
            f"build: {re.escape(str(root / 'cells' / 'hv_tap.cdl'))}:4: hv_inv: device MN0 w: unreadable value '5X'")
    assert tree(out.parent) == before


def test_unknown_cell_refused(earlier, capsys):
    root, out, lefs = earlier
    before = tree(out.parent)
    refused(capsys, ["hv_inv", "hv_nand9", "--root", str(root), "--out", str(out), "--lef", str(lefs)],
            "build: no layout generator for cell hv_nand9")
    assert tree(out.parent) == before


def test_unwritable_lef_folder(tmp_path, capsys):
    blocker = tmp_path / "file"
    blocker.write_text("")
    refused(capsys, ["hv_tap", "--root", str(ROOT), "--out", str(tmp_path / "out"), "--lef", str(blocker / "lef")],
            f"build: {re.escape(str(blocker / 'lef'))}: .+")


def test_wrong_kit_keeps_earlier_build(earlier):
    root, out, lefs = earlier
    before = tree(out.parent)
    env = dict(os.environ, PDK_ROOT="/nokit")
    result = subprocess.run([sys.executable, "-m", "andorcheck.build", "hv_inv", "--root", str(root),
                             "--out", str(out), "--lef", str(lefs)],
                            cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.splitlines() == [
        "build: no Magic start-up file at /nokit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"]
    assert tree(out.parent) == before


def test_later_cell_failing_keeps_earlier_views(earlier, capsys, monkeypatch):
    root, out, lefs = earlier
    shutil.copy(ROOT / "cells" / "hv_tap.cdl", root / "cells")
    before = tree(out.parent)

    def fail(subckt, devices):
        raise build.LayoutError("hv_tap: drawn wrong")
    monkeypatch.setitem(build.BUILDERS, "hv_tap", fail)
    assert build.main(["hv_tap", "--root", str(root), "--out", str(out), "--lef", str(lefs)]) == 1
    assert capsys.readouterr().err == "build: hv_tap: drawn wrong\n"
    assert tree(out.parent) == before


# writing in place

def test_write_file_replaces_on_success(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_text("earlier")
    build.write_file(str(path), lambda work: Path(work).write_text("later"))
    assert path.read_text() == "later"
    assert [item.name for item in tmp_path.iterdir()] == ["cell.gds"]


def test_write_file_keeps_earlier_on_failure(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_text("earlier")

    def write(work):
        assert work.endswith(".gds")
        Path(work).write_text("half")
        raise RuntimeError("disk full")
    with pytest.raises(RuntimeError):
        build.write_file(str(path), write)
    assert path.read_text() == "earlier"
    assert [item.name for item in tmp_path.iterdir()] == ["cell.gds"]
