import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from andorcheck import build, rowcheck, template
from andorcheck.draw import Canvas

ROOT = Path(__file__).resolve().parents[1]

GRID = template.GRID
HEIGHT = template.HEIGHT
SIDE = template.SIDE_OVERHANG
INSET = template.CLOCK_WELL_INSET
MARGIN = template.CLOCK_WELL_EDGE_MARGIN
WIDTH = 3 * template.SITE_WIDTH
CLOCK_WIDTH = 12 * template.SITE_WIDTH


def rules(findings):
    return sorted({finding.rule for finding in findings})


def row_cell(width=WIDTH, name="row"):
    canvas = Canvas(name)
    canvas.frame(width)
    canvas.row_well(width)
    return canvas


def double_cell(wells=(0, 1), width=WIDTH):
    canvas = Canvas("double")
    canvas.frame(width, rows=2)
    if 0 in wells:
        canvas.row_well(width)
    if 1 in wells:
        canvas.box("NWell", -SIDE, HEIGHT, width + SIDE, 2 * HEIGHT - template.WELL_LINE)
    return canvas


def clock_cell(left=INSET, right=INSET, bottom=MARGIN, top=MARGIN, rows=2):
    canvas = Canvas("clock")
    canvas.frame(CLOCK_WIDTH, rows=rows)
    height = rows * HEIGHT
    canvas.box("NWell", left, bottom, CLOCK_WIDTH - right, height - top)
    return canvas


def bare_cell(width, height):
    canvas = Canvas("bare")
    canvas.box("prBoundary", 0, 0, width, height)
    return canvas


def exit_code(argv):
    try:
        return rowcheck.main(argv)
    except SystemExit as stop:
        return stop.code


# built cells

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    return [build.build_cell(name, root=str(ROOT), out=str(out))[2]
            for name in ("hv_inv", "hv_tap", "hv_fill")]


def test_built_cells_pass(built):
    for gds in built:
        assert rowcheck.check_gds(gds) == [], gds


def test_command_line_clean(built, capsys):
    assert exit_code(built) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["| cell | rows | sites | result |", "|---|---|---|---|"]
    assert lines[2:] == ["| hv_inv | 1 | 3 | clean |", "| hv_tap | 1 | 2 | clean |",
                         "| hv_fill | 1 | 1 | clean |"]


def test_module_runs(built):
    result = subprocess.run([sys.executable, "-m", "andorcheck.rowcheck", *built],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# NWell overhang and pSD at the sides

def side_cell(layer, reach, side):
    canvas = Canvas("side")
    canvas.frame(WIDTH)
    canvas.row_well(WIDTH)
    left = -reach if side == "left" else 0
    right = WIDTH + reach if side == "right" else WIDTH
    canvas.box(layer, left, template.WELL_LINE, right, HEIGHT)
    return canvas


def test_row_cell_passes():
    canvas = row_cell()
    assert rowcheck.check(canvas.cell) == []


@pytest.mark.parametrize("side", ["left", "right"])
def test_nwell_overhang_at_limit_passes(side):
    canvas = side_cell("NWell", SIDE, side)
    assert rowcheck.check(canvas.cell) == []


@pytest.mark.parametrize("side", ["left", "right"])
def test_nwell_overhang_past_limit_fails(side):
    canvas = side_cell("NWell", SIDE + GRID, side)
    findings = rowcheck.check(canvas.cell)
    assert rules(findings) == ["nwell.overhang"]
    assert f"{side} edge" in findings[0].message


@pytest.mark.parametrize("side", ["left", "right"])
def test_psd_at_edge_passes(side):
    canvas = side_cell("pSD", 0, side)
    assert rowcheck.check(canvas.cell) == []


@pytest.mark.parametrize("side", ["left", "right"])
def test_psd_past_edge_fails(side):
    canvas = side_cell("pSD", GRID, side)
    findings = rowcheck.check(canvas.cell)
    assert rules(findings) == ["psd.side"]
    assert f"{side} edge" in findings[0].message


# row wells

def test_single_row_without_nwell_fails():
    canvas = Canvas("bare")
    canvas.frame(WIDTH)
    assert rules(rowcheck.check(canvas.cell)) == ["nwell.row_well"]


@pytest.mark.parametrize("short", [(GRID, 0), (0, GRID)])
def test_row_well_short_of_overhang_fails(short):
    canvas = Canvas("short")
    canvas.frame(WIDTH)
    canvas.box("NWell", -SIDE + short[0], template.WELL_LINE, WIDTH + SIDE - short[1], HEIGHT)
    assert rules(rowcheck.check(canvas.cell)) == ["nwell.row_well"]


def test_row_well_below_top_fails():
    canvas = Canvas("low")
    canvas.frame(WIDTH)
    canvas.box("NWell", -SIDE, template.WELL_LINE, WIDTH + SIDE, HEIGHT - GRID)
    assert rules(rowcheck.check(canvas.cell)) == ["nwell.row_well"]


def test_double_row_wells_pass():
    canvas = double_cell()
    assert rowcheck.check(canvas.cell) == []


@pytest.mark.parametrize("wells", [(0,), (1,)])
def test_double_row_well_missing_fails(wells):
    canvas = double_cell(wells)
    findings = rowcheck.check(canvas.cell)
    assert rules(findings) == ["nwell.row_well"]
    assert f"row {2 - wells[0]}" in findings[0].message


def test_flipped_row_well_at_top_fails():
    canvas = double_cell(wells=(0,))
    canvas.box("NWell", -SIDE, HEIGHT + template.WELL_LINE, WIDTH + SIDE, 2 * HEIGHT)
    assert rules(rowcheck.check(canvas.cell)) == ["nwell.row_well"]


# boundary and size

@pytest.mark.parametrize("height", [HEIGHT + HEIGHT // 2, 3 * HEIGHT])
def test_height_not_one_or_two_rows_fails(height):
    canvas = bare_cell(WIDTH, height)
    canvas.row_well(WIDTH)
    assert rules(rowcheck.check(canvas.cell)) == ["height"]


def test_width_off_sites_fails():
    width = WIDTH + 4 * GRID
    canvas = row_cell(width)
    assert rules(rowcheck.check(canvas.cell)) == ["width"]


def test_two_boundaries_fail():
    canvas = row_cell()
    canvas.box("prBoundary", 0, 0, WIDTH, HEIGHT)
    assert rules(rowcheck.check(canvas.cell)) == ["boundary"]


def test_no_boundary_fails():
    canvas = Canvas("open")
    canvas.row_well(WIDTH)
    assert rules(rowcheck.check(canvas.cell)) == ["boundary"]


def test_boundary_off_origin_fails():
    canvas = Canvas("moved")
    canvas.box("prBoundary", template.SITE_WIDTH, 0, template.SITE_WIDTH + WIDTH, HEIGHT)
    findings = rowcheck.check(canvas.cell)
    assert rules(findings) == ["boundary", "nwell.row_well"]
    assert "moved: boundary at (0.480, 0.000) um: prBoundary does not start at the origin" in [
        str(finding) for finding in findings]


# place of a finding, a point or a box

@pytest.mark.parametrize("box, place", [
    (db.Box(480, 0, 480, 0), "(0.480, 0.000) um"),
    (db.Box(480, 0, 480, 5), "(0.480, 0.000)-(0.480, 0.005) um"),
    (db.Box(480, 0, 485, 0), "(0.480, 0.000)-(0.485, 0.000) um"),
    (db.Box(480, 0, 485, 5), "(0.480, 0.000)-(0.485, 0.005) um"),
])
def test_finding_place(box, place):
    assert rowcheck.Finding("boundary", "cell", box, "note").place() == place


def test_boundary_in_child_cell_counts():
    canvas = row_cell()
    child = Canvas("child", canvas.layout)
    child.box("prBoundary", 0, 0, WIDTH, HEIGHT)
    canvas.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans()))
    assert rules(rowcheck.check(canvas.cell)) == ["boundary"]


def test_psd_in_child_cell_is_seen():
    canvas = row_cell()
    child = Canvas("child", canvas.layout)
    child.box("pSD", 0, 0, WIDTH, GRID)
    canvas.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(GRID, 0)))
    assert rules(rowcheck.check(canvas.cell)) == ["psd.side"]


# clock-well island

def test_clock_island_at_limits_passes():
    canvas = clock_cell()
    assert rowcheck.check(canvas.cell, clock_well=True) == []


@pytest.mark.parametrize("edge, rule", [
    ("left", "island.inset"),
    ("right", "island.inset"),
    ("top", "island.edge"),
    ("bottom", "island.edge"),
])
def test_clock_island_too_close_fails(edge, rule):
    limits = {"left": INSET, "right": INSET, "bottom": MARGIN, "top": MARGIN}
    limits[edge] -= GRID
    canvas = clock_cell(**limits)
    findings = rowcheck.check(canvas.cell, clock_well=True)
    assert rules(findings) == [rule]
    assert f"{edge} edge" in findings[0].message


def test_clock_well_single_row_fails():
    canvas = clock_cell(rows=1)
    assert rules(rowcheck.check(canvas.cell, clock_well=True)) == ["island.rows"]


def test_clock_well_without_island_fails():
    canvas = Canvas("clock")
    canvas.frame(CLOCK_WIDTH, rows=2)
    assert rules(rowcheck.check(canvas.cell, clock_well=True)) == ["island.missing"]


def test_clock_well_with_row_well_fails():
    canvas = clock_cell()
    canvas.row_well(CLOCK_WIDTH)
    assert rules(rowcheck.check(canvas.cell, clock_well=True)) == ["island.inset"]


def test_clock_well_cell_named_on_command_line(tmp_path):
    path = tmp_path / "clock.gds"
    clock_cell().write(str(path))
    assert rowcheck.check_gds(path, clock_well_cells=("clock",)) == []
    assert "nwell.row_well" in rules(rowcheck.check_gds(path))
    assert exit_code([str(path), "--clock-well", "clock"]) == 0
    assert exit_code([str(path)]) == 1


# files that cannot be checked

@pytest.fixture
def missing(tmp_path):
    return tmp_path / "missing.gds"


@pytest.fixture
def empty(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    return path


@pytest.fixture
def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    return path


@pytest.fixture
def two_tops(tmp_path):
    path = tmp_path / "two.gds"
    canvas = row_cell(name="first")
    Canvas("second", canvas.layout)
    canvas.write(str(path))
    return path


@pytest.mark.parametrize("name", ["missing", "empty", "garbled", "two_tops"])
def test_unreadable_gds_raises(name, request):
    with pytest.raises(rowcheck.CheckError):
        rowcheck.check_gds(request.getfixturevalue(name))


@pytest.mark.parametrize("name", ["missing", "empty", "garbled", "two_tops"])
def test_command_line_unreadable_gds(name, request, tmp_path):
    clean = tmp_path / "clean.gds"
    row_cell().write(str(clean))
    assert exit_code([str(request.getfixturevalue(name))]) not in (0, None)
    assert exit_code([str(clean), str(request.getfixturevalue(name))]) == 2


def test_command_line_without_files():
    assert exit_code([]) not in (0, None)


def test_command_line_unknown_clock_well_cell(tmp_path):
    path = tmp_path / "row.gds"
    row_cell().write(str(path))
    assert exit_code([str(path), "--clock-well", "clok"]) == 2


def test_command_line_failing_cell(tmp_path, capsys):
    path = tmp_path / "wide.gds"
    canvas = row_cell()
    canvas.box("pSD", -GRID, 0, 0, GRID)
    canvas.write(str(path))
    assert exit_code([str(path)]) == 1
    out = capsys.readouterr().out
    assert "| row | 1 | 3 | 1 finding |" in out
    assert "- row: psd.side at (-0.005, 0.000)-(0.000, 0.005) um" in out
