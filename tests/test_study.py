import os
import re
import sys
import threading
import time
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from andorcheck import cdl, magic, rowcheck, study, template
from andorcheck.draw import Canvas, Device, LayoutError
from support import generate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

HEIGHT = template.HEIGHT
INSET = template.CLOCK_WELL_INSET
MARGIN = template.NW_C1
SIDE = study.SIDE_MARGIN
SITE = template.SITE_WIDTH

RUNNER = """\
import os
import shutil
import sys

options = dict(word[2:].split("=", 1) for word in sys.argv[1:] if "=" in word)
for index, report in enumerate(filter(None, os.environ.get("FAKE_REPORTS", "").split(os.pathsep))):
    shutil.copy(report, os.path.join(options["run_dir"], f"cell_{options['topcell']}_{index}_full.lyrdb"))
if "FAKE_NO_CONNECTIVITY" not in os.environ:
    print("Executing rule NW.b1")
if "FAKE_STATED" in os.environ:
    print("Number of DRC errors for maximum rule set: " + os.environ["FAKE_STATED"])
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""


@pytest.fixture(scope="module")
def placements(tmp_path_factory):
    found = generate(CASES / "clock_well.cdl", tmp_path_factory.mktemp("clock"))
    found.update(generate(CASES / "row_well.cdl", tmp_path_factory.mktemp("row")))
    return found


def place(placements, placer, name, *args):
    subckt, devices = placements[name]
    return placer(subckt, devices, *args)


def activ_boxes(canvas):
    return [polygon.bbox() for polygon in canvas.region("Activ").merged().each()]


def boundary(canvas):
    return canvas.region("prBoundary").bbox()


def island(canvas):
    pieces = [polygon.bbox() for polygon in canvas.region("NWell").merged().each()]
    assert len(pieces) == 1
    return pieces[0]


def nmos_boxes(canvas):
    return [polygon.bbox() for polygon in (canvas.region("Activ") - canvas.region("NWell")).merged().each()]


def labels(cell, layer):
    found = {}
    for shape in cell.begin_shapes_rec(layer).each():
        text = shape.shape().text.transformed(shape.trans())
        found.setdefault(text.string, []).append(text.y)
    return {name: sorted(heights) for name, heights in found.items()}


def clearance(a, b):
    return max(a.left - b.right, b.left - a.right, a.bottom - b.top, b.bottom - a.top)


# clock well

def test_clock_well_nmos_just_fits(placements):
    canvas = place(placements, study.clock_well, "clock_fit")
    low, high = sorted(nmos_boxes(canvas), key=lambda box: box.bottom)
    assert (low.bottom, low.top) == (template.NMOS_BOTTOM, template.NMOS_TOP)
    assert (high.bottom, high.top) == (2 * HEIGHT - template.NMOS_TOP, 2 * HEIGHT - template.NMOS_BOTTOM)

    # both rows at the island's spacing limit
    well = island(canvas)
    assert well.bottom - low.top == well.bottom - template.NMOS_TOP == template.NW_D1
    assert high.bottom - well.top == template.NW_D1


@pytest.mark.parametrize("name", ["clock_nmos_over_first", "clock_nmos_over_last"])
def test_clock_well_nmos_too_wide_in_either_row(placements, name):
    with pytest.raises(LayoutError, match="NMOS is too wide"):
        place(placements, study.clock_well, name)


@pytest.mark.parametrize("name", ["clock_fit", "clock_pmos_fit_first", "clock_pmos_fit_last",
                                  "clock_one_pmos"])
def test_clock_well_island_clear_of_edges_and_nmos(placements, name):
    canvas = place(placements, study.clock_well, name)
    well = island(canvas)
    assert well.bottom >= template.CLOCK_WELL_EDGE_MARGIN
    assert well.top <= 2 * HEIGHT - template.CLOCK_WELL_EDGE_MARGIN
    nmos = nmos_boxes(canvas)
    assert len(nmos) == 2
    for box in nmos:
        assert clearance(well, box) >= template.NW_D1


def test_clock_well_lone_pmos_sets_island_top(placements):
    canvas = place(placements, study.clock_well, "clock_one_pmos")
    assert (island(canvas).bottom, island(canvas).top) == (
        template.WELL_LINE, template.PMOS_BOTTOM + 1750 + MARGIN)


@pytest.mark.parametrize("inset", [INSET, INSET - template.GRID], ids=["template", "closer"])
def test_clock_well_island_at_inset(placements, inset):
    canvas = place(placements, study.clock_well, "clock_fit", inset, "clock_named")
    assert canvas.name == "clock_named"
    width = boundary(canvas).width()
    well = island(canvas)
    assert well.left == inset
    assert width - well.right >= inset

    # one site narrower would bring the island's right edge inside the inset
    assert width - SITE - well.right < inset


def test_clock_well_spans_two_rows(placements):
    canvas = place(placements, study.clock_well, "clock_fit")
    assert boundary(canvas) == db.Box(0, 0, boundary(canvas).width(), 2 * HEIGHT)
    assert boundary(canvas).width() % SITE == 0


def test_clock_well_labels(placements):
    canvas = place(placements, study.clock_well, "clock_fit")
    found = labels(canvas.cell, canvas.layer("Metal1.text"))
    assert sorted(found) == ["PC", "VDD", "VSS"]
    assert found["VSS"] == [0, 2 * HEIGHT]
    assert found["VDD"] == [HEIGHT]
    assert island(canvas).bottom < found["PC"][0] < island(canvas).top


def test_clock_well_pmos_order_keeps_island(placements):
    first = place(placements, study.clock_well, "clock_pmos_fit_first")
    last = place(placements, study.clock_well, "clock_pmos_fit_last")
    assert island(first) == island(last)
    assert (island(first).bottom, island(first).top) == (
        template.WELL_LINE, 2 * HEIGHT - template.WELL_LINE)


@pytest.mark.parametrize("name", ["clock_pmos_fit_first", "clock_pmos_fit_last"])
def test_clock_well_tallest_pmos_fits_in_either_row(placements, name):
    canvas = place(placements, study.clock_well, name)
    pmos = (canvas.region("Activ") & canvas.region("NWell")).merged()
    low = pmos & db.Region(db.Box(0, 0, boundary(canvas).width(), HEIGHT))
    high = pmos - low
    assert low.bbox().top <= template.PMOS_TOP
    assert high.bbox().bottom >= 2 * HEIGHT - template.PMOS_TOP
    assert template.PMOS_TOP in (low.bbox().top, 2 * HEIGHT - high.bbox().bottom)

    # no island device connects to the mid-line VDD rail, so all other Metal1 keeps M1.b from it
    rail = db.Box(0, HEIGHT - template.RAIL_WIDTH // 2, boundary(canvas).width(),
                  HEIGHT + template.RAIL_WIDTH // 2)
    pieces = [polygon.bbox() for polygon in canvas.region("Metal1").merged().each()]
    assert rail in pieces
    for piece in pieces:
        if piece != rail:
            assert clearance(piece, rail) >= template.M1_B, piece


@pytest.mark.parametrize("name", ["clock_pmos_over_first", "clock_pmos_over_last"])
def test_clock_well_tallest_pmos_refused_in_either_row(placements, name):
    with pytest.raises(LayoutError):
        place(placements, study.clock_well, name)


@pytest.mark.parametrize("name", ["clock_no_nmos", "clock_no_pmos"])
def test_clock_well_missing_device_kind(placements, name):
    with pytest.raises(LayoutError, match="both NMOS and PMOS"):
        place(placements, study.clock_well, name)


# row well

@pytest.mark.parametrize("name, width", [("row_nmos_wider", 4800), ("row_pmos_wider", 6240)])
def test_row_well_width_follows_wider_row(placements, name, width):
    _, devices = placements[name]
    assert {device.width for device in devices.values()} == {1130, 1080}

    # three NMOS of 1130 nm need 4550 nm, four PMOS of 1080 nm 5880 nm, with the gaps
    # and both side margins, and the cell rounds up to whole sites
    canvas = place(placements, study.row_well, name)
    assert boundary(canvas) == db.Box(0, 0, width, HEIGHT)
    boxes = activ_boxes(canvas)
    assert min(box.left for box in boxes) == SIDE
    for box in boxes:
        assert box.left >= SIDE and box.right <= width - SIDE
    assert max(box.right for box in boxes) > width - SITE - SIDE


def test_row_well_nmos_just_fits(placements):
    canvas = place(placements, study.row_well, "row_nmos_fit")
    nmos = canvas.region("Activ") - canvas.region("NWell")
    assert (nmos.bbox().bottom, nmos.bbox().top) == (template.NMOS_BOTTOM, template.NMOS_TOP)


def test_row_well_pmos_just_fits(placements):
    canvas = place(placements, study.row_well, "row_pmos_fit")
    pmos = canvas.region("Activ") & canvas.region("NWell")
    assert (pmos.bbox().bottom, pmos.bbox().top) == (template.PMOS_BOTTOM, template.PMOS_TOP)


@pytest.mark.parametrize("name, kind", [("row_nmos_over", "NMOS"), ("row_pmos_over", "PMOS")])
def test_row_well_device_too_wide(placements, name, kind):
    with pytest.raises(LayoutError, match=f"{kind} is too wide"):
        place(placements, study.row_well, name)


def test_row_well_narrow_strips_reach_row_bottom(placements):
    canvas = place(placements, study.row_well, "row_narrow_nmos")
    narrow = min(nmos_boxes(canvas), key=lambda box: box.height())
    assert narrow.height() == 300
    assert narrow.top == template.NMOS_TOP
    strips = [polygon.bbox() for polygon in canvas.region("Metal1").merged().each()
              if polygon.bbox().overlaps(narrow)]
    assert len(strips) == 2
    for strip in strips:
        assert strip.bottom == template.NMOS_BOTTOM + template.STRIP_INSET


# cell width

def cell_of(layout, name, width, rows=1):
    canvas = Canvas(name, layout)
    canvas.frame(width, rows)
    return canvas


def test_width_from_boundary():
    layout = db.Layout()
    assert study._width(cell_of(layout, "end", 480).cell) == 480


def test_width_without_boundary_layer():
    layout = db.Layout()
    with pytest.raises(LayoutError):
        study._width(layout.create_cell("bare"))


def test_width_without_boundary_beside_bounded_cells():
    layout = db.Layout()
    cell_of(layout, "end", 480)
    with pytest.raises(LayoutError):
        study._width(layout.create_cell("bare"))


# filled rows

@pytest.fixture
def library():
    layout = db.Layout()
    cell_of(layout, "hv_tap", 2 * SITE)
    cell_of(layout, "hv_inv", 3 * SITE)
    cell_of(layout, "hv_fill", SITE)
    return layout


@pytest.mark.parametrize("width, fills", [(3360, 0), (3840, 1), (4800, 3)])
def test_filled_pads_with_fill(library, width, fills):
    row = study._filled(library, ["hv_inv"], width)
    assert row == ["hv_tap", "hv_inv"] + ["hv_fill"] * fills + ["hv_tap"]


def test_filled_counts_slots(library):
    core = [study.Slot("hv_inv", mirror=True), study.Slot("hv_inv", covered=True)]
    assert study._filled(library, core, 5280) == ["hv_tap", *core, "hv_fill", "hv_tap"]


@pytest.mark.parametrize("width", [3360 - SITE, 3360 - template.GRID, 3360 + template.GRID, 3360 + SITE // 2])
def test_filled_refuses_misfit(library, width):
    with pytest.raises(LayoutError):
        study._filled(library, ["hv_inv"], width)


# assembled rows

def places(layout, top):
    return sorted((layout.cell(instance.cell_index).name, str(instance.trans)) for instance in top.each_inst())


def rails_of(top, layout):
    return {name: set(heights) for name, heights in labels(top, layout.layer(8, 25)).items()}


@pytest.fixture
def parts():
    layout = db.Layout()
    cell_of(layout, "end", 480)
    cell_of(layout, "filler", 960)
    cell_of(layout, "pair", 960, rows=2)
    marked = cell_of(layout, "marked", 960)
    marked.box("Activ", 0, 600, 200, 800)
    return layout


@pytest.mark.parametrize("flip_first, orientation, rails", [
    (True, ["m0", "r0"], {"VDD": {0, 2 * HEIGHT}, "VSS": {HEIGHT}}),
    (False, ["r0", "m0"], {"VSS": {0, 2 * HEIGHT}, "VDD": {HEIGHT}}),
], ids=["flip-first", "r0-first"])
def test_assemble_orientation(parts, flip_first, orientation, rails):
    top = study.assemble(parts, "top", [["end", "filler"], ["filler", "end"]], flip_first)
    assert top.bbox_per_layer(parts.layer(189, 4)) == db.Box(0, 0, 1440, 2 * HEIGHT)
    low, high = orientation
    y_low = HEIGHT if low == "m0" else 0
    y_high = 2 * HEIGHT if high == "m0" else HEIGHT
    assert places(parts, top) == sorted([("end", f"{low} 0,{y_low}"), ("filler", f"{low} 480,{y_low}"),
                                         ("filler", f"{high} 0,{y_high}"), ("end", f"{high} 960,{y_high}")])
    assert rails_of(top, parts) == rails


@pytest.mark.parametrize("flip_first", [True, False], ids=["flipped", "r0"])
def test_assemble_mirrored_slot(parts, flip_first):
    plain = study.assemble(parts, "plain", [["marked"]], flip_first)
    mirrored = study.assemble(parts, "mirrored", [[study.Slot("marked", mirror=True)]], flip_first)
    boundary_layer, activ = parts.layer(189, 4), parts.layer(1, 0)
    assert plain.bbox_per_layer(boundary_layer) == mirrored.bbox_per_layer(boundary_layer) == db.Box(0, 0, 960, HEIGHT)
    y1, y2 = (HEIGHT - 800, HEIGHT - 600) if flip_first else (600, 800)
    assert plain.bbox_per_layer(activ) == db.Box(0, y1, 200, y2)
    assert mirrored.bbox_per_layer(activ) == db.Box(760, y1, 960, y2)


def test_assemble_empty_sites_advance(parts):
    top = study.assemble(parts, "top", [["end", study.Slot(sites=2), "end"]], flip_first=False)
    assert places(parts, top) == [("end", "r0 0,0"), ("end", "r0 1440,0")]
    assert top.bbox_per_layer(parts.layer(189, 4)).width() == 1920


def test_assemble_covered_slot(parts):
    rows = [["pair", "end"], [study.Slot("pair", covered=True), "end"]]
    top = study.assemble(parts, "top", rows, flip_first=False)
    assert places(parts, top) == [("end", f"m0 960,{2 * HEIGHT}"), ("end", "r0 960,0"), ("pair", "r0 0,0")]
    assert rails_of(top, parts) == {"VSS": {0, 2 * HEIGHT}, "VDD": {HEIGHT}}


def test_assemble_double_height_in_r0_row(parts):
    top = study.assemble(parts, "top", [["end", "end"], ["pair"]], flip_first=True)
    assert ("pair", f"r0 0,{HEIGHT}") in places(parts, top)


def test_assemble_refuses_double_height_in_flipped_row(parts):
    with pytest.raises(LayoutError, match="flipped row"):
        study.assemble(parts, "top", [["end", "end"], ["pair"]], flip_first=False)


def test_assemble_equal_rows_with_gap(parts):
    top = study.assemble(parts, "top", [["end", study.Slot(sites=1)], ["filler"]])
    assert places(parts, top) == [("end", f"m0 0,{HEIGHT}"), ("filler", f"r0 0,{HEIGHT}")]


@pytest.mark.parametrize("rows", [[["end"], ["filler"]], [["end", study.Slot(sites=2)], ["filler"]]],
                         ids=["narrower", "wider"])
def test_assemble_refuses_unequal_rows(parts, rows):
    with pytest.raises(LayoutError, match="unequal width"):
        study.assemble(parts, "top", rows)


# judging

@pytest.mark.parametrize("expected, counts, verdict", [
    (frozenset(), {}, True),
    (frozenset({"NW.b1"}), {"NW.b1": 3}, True),
    (frozenset({"NW.b", "TGO.e"}), {"NW.b": 2}, False),
    (frozenset({"NW.b1"}), {"NW.b1": 1, "M1.b": 1}, False),
    (frozenset(), {"M1.b": 1}, False),
], ids=["none", "exact", "missing", "extra", "unexpected"])
def test_judge(expected, counts, verdict):
    assert study.judge(expected, counts) is verdict


# kit DRC

def report(path, counts):
    database = rdb.ReportDatabase("drc")
    cell = database.create_cell("top")
    for rule, count in counts.items():
        category = database.create_category(rule)
        for _ in range(count):
            database.create_item(cell.rdb_id(), category.rdb_id())
    database.save(str(path))
    return str(path)


def test_count_violations(tmp_path):
    path = report(tmp_path / "drc.lyrdb", {"M1.a": 2, "Cnt.b": 1, "Act.a": 0})
    assert study.count_violations(path) == {"M1.a": 2, "Cnt.b": 1}


def test_count_violations_clean(tmp_path):
    assert study.count_violations(report(tmp_path / "drc.lyrdb", {"M1.a": 0})) == {}


def test_count_violations_garbled(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text("<report-database><categories><category><name>M1.a")
    with pytest.raises(RuntimeError):
        study.count_violations(str(path))


def test_count_violations_missing(tmp_path):
    with pytest.raises(RuntimeError):
        study.count_violations(str(tmp_path / "drc.lyrdb"))


def earlier_run(run):
    run.mkdir(parents=True)
    report(run / "cell_cell_0_full.lyrdb", {"M1.b": 5})
    (run / "drc.log").write_text("earlier\n")
    return {path.name: path.read_bytes() for path in run.iterdir()}


def test_drc_without_kit_runner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    before = earlier_run(tmp_path / "run")
    with pytest.raises(study.StudyError, match=f"^no kit DRC runner at {tmp_path}/ihp-sg13g2/"):
        study.run_drc(str(tmp_path / "cell.gds"), "cell", str(tmp_path / "run"))
    assert {path.name: path.read_bytes() for path in (tmp_path / "run").iterdir()} == before


def test_drc_with_pdk_root_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(study.StudyError, match="^PDK_ROOT is not set$"):
        study.run_drc(str(tmp_path / "cell.gds"), "cell", str(tmp_path / "run"))


@pytest.fixture
def runner(tmp_path, monkeypatch):
    folder = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    folder.mkdir(parents=True)
    (folder / "run_drc.py").write_text(RUNNER)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    for name in ("FAKE_REPORTS", "FAKE_STATED", "FAKE_EXIT", "FAKE_NO_CONNECTIVITY"):
        monkeypatch.delenv(name, raising=False)

    def run(reports, stated, code):
        monkeypatch.setenv("FAKE_REPORTS", os.pathsep.join(reports))
        if stated is not None:
            monkeypatch.setenv("FAKE_STATED", str(stated))
        monkeypatch.setenv("FAKE_EXIT", str(code))
        return study.run_drc(str(tmp_path / "cell.gds"), "cell", str(tmp_path / "run"))
    return run


def test_drc_clean(tmp_path, runner):
    assert runner([report(tmp_path / "clean.lyrdb", {"M1.a": 0})], 0, 0) == {}


def test_drc_violations(tmp_path, runner):
    assert runner([report(tmp_path / "bad.lyrdb", {"M1.b": 2})], 2, 1) == {"M1.b": 2}


@pytest.mark.parametrize("counts, stated", [
    ({"M1.b": 2, "NW.b1": 1}, 2),
    ({"NW.b1": 1}, 0),
], ids=["beside-maximal", "connectivity-only"])
def test_drc_report_above_stated_total(tmp_path, runner, counts, stated):
    assert runner([report(tmp_path / "drc.lyrdb", counts)], stated, 1) == counts


def test_drc_stale_run_removed(tmp_path, runner):
    stale = tmp_path / "run"
    stale.mkdir()
    report(stale / "cell_cell_old_full.lyrdb", {"M1.b": 5})
    assert runner([report(tmp_path / "clean.lyrdb", {"M1.a": 0})], 0, 0) == {}
    assert sorted(path.name for path in stale.iterdir()) == ["cell_cell_0_full.lyrdb", "drc.log"]
    assert not (tmp_path / "run.partial").exists()


def test_drc_failed_run_keeps_earlier_run(tmp_path, runner):
    before = earlier_run(tmp_path / "run")
    log = tmp_path / "run.partial" / "drc.log"
    with pytest.raises(study.StudyError, match=f"^kit DRC on cell did not finish, see {log}$"):
        runner([], None, 1)
    assert {path.name: path.read_bytes() for path in (tmp_path / "run").iterdir()} == before
    assert log.read_text() == "Executing rule NW.b1\n"


def test_drc_runs_over_time(tmp_path, runner, monkeypatch):
    folder = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    (folder / "run_drc.py").write_text("import time\ntime.sleep(10)\n")
    before = earlier_run(tmp_path / "run")
    with pytest.raises(study.StudyError, match="^kit DRC on cell ran over 1 s, see "):
        study.run_drc(str(tmp_path / "cell.gds"), "cell", str(tmp_path / "run"), timeout=1)
    assert {path.name: path.read_bytes() for path in (tmp_path / "run").iterdir()} == before


def test_drc_garbled_total(tmp_path, runner, monkeypatch):
    monkeypatch.setenv("FAKE_STATED", "many")
    monkeypatch.setenv("FAKE_REPORTS", report(tmp_path / "drc.lyrdb", {"M1.b": 2}))
    monkeypatch.setenv("FAKE_EXIT", "1")
    with pytest.raises(study.StudyError, match="drc.log: unreadable total 'Number of DRC errors"):
        study.run_drc(str(tmp_path / "cell.gds"), "cell", str(tmp_path / "run"))


@pytest.mark.parametrize("counts, stated, code", [
    ({"M1.b": 2}, 3, 1),
    ({"M1.a": 0}, 1, 1),
    ({"M1.b": 2}, 2, 0),
    ({"NW.b1": 1}, 0, 0),
    ({"M1.a": 0}, 0, 1),
    ({"M1.b": 2}, None, 1),
], ids=["more-stated", "stated-over-clean", "passed-with-errors", "passed-with-connectivity",
        "failed-run", "no-total"])
def test_drc_runner_and_report_disagree(tmp_path, runner, counts, stated, code):
    with pytest.raises(RuntimeError):
        runner([report(tmp_path / "drc.lyrdb", counts)], stated, code)


def test_drc_without_connectivity_rules(tmp_path, runner, monkeypatch):
    monkeypatch.setenv("FAKE_NO_CONNECTIVITY", "1")
    with pytest.raises(RuntimeError, match="without NW.b1"):
        runner([report(tmp_path / "clean.lyrdb", {"M1.a": 0})], 0, 0)


@pytest.mark.parametrize("copies", [0, 2])
def test_drc_needs_one_report(tmp_path, runner, copies):
    path = report(tmp_path / "drc.lyrdb", {"M1.b": 2})
    with pytest.raises(RuntimeError):
        runner([path] * copies, 2, 1)


# main, on small stand-in cells

CLOCK_WIDTH = 12 * SITE
IERL_SITES = 20
STAND_INS = [
    study.Placement("study_plain", "a clean stand-in", []),
    study.Placement("study_closer", "a stand-in with NW.b1", [], frozenset({"NW.b1"})),
]


def stand_in_cells(folder, heerl=INSET, close=INSET - template.GRID):
    cells = {}
    for name, sites in (("hv_tap", 2), ("hv_inv", 3), ("hv_fill", 1), ("ierl_hv_buf_study", IERL_SITES)):
        canvas = Canvas(name)
        canvas.frame(sites * SITE)
        canvas.row_well(sites * SITE)
        cells[name] = canvas
    for name, inset in (("heerl_hv_buf_study", heerl), ("heerl_hv_buf_study_close", close)):
        canvas = Canvas(name)
        canvas.frame(CLOCK_WIDTH, rows=2)
        canvas.box("NWell", inset, template.WELL_LINE, CLOCK_WIDTH - INSET, 2 * HEIGHT - template.WELL_LINE)
        cells[name] = canvas
    paths = {}
    for name, canvas in cells.items():
        paths[name] = str(folder / f"{name}.gds")
        canvas.write(paths[name])
    return paths


@pytest.fixture
def fake_study(tmp_path, monkeypatch):
    def run(counts, jobs=2, run_drc=None, **insets):
        cells = stand_in_cells(tmp_path, **insets)
        gds = str(tmp_path / "template_study.gds")
        monkeypatch.setattr(study, "build", lambda out: (gds, STAND_INS, cells))
        monkeypatch.setattr(study, "run_drc", run_drc or (lambda gds, top, run_dir: counts[top]))
        return study.main(["--out", str(tmp_path), "--jobs", str(jobs)])
    return run


def test_main_passes_when_as_expected(fake_study, capsys):
    assert fake_study({"study_plain": {}, "study_closer": {"NW.b1": 2}}) == 0
    lines = capsys.readouterr().out.splitlines()
    assert f"ierl_hv_buf device set: {IERL_SITES} sites, 9.60 um wide" in lines
    for name in ("hv_tap", "hv_inv", "hv_fill", "ierl_hv_buf_study", "heerl_hv_buf_study"):
        assert f"| {name} | clean |" in lines
    assert "| heerl_hv_buf_study_close | island.inset |" in lines
    assert "| study_plain | a clean stand-in | none | none | as expected |" in lines
    assert "| study_closer | a stand-in with NW.b1 | NW.b1 | NW.b1 2 | as expected |" in lines


def test_main_fails_on_rule_in_clean_placement(fake_study, capsys):
    assert fake_study({"study_plain": {"M1.b": 2, "Cnt.a": 1}, "study_closer": {"NW.b1": 1}}) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "| study_plain | a clean stand-in | none | Cnt.a 1, M1.b 2 | FAIL |" in lines
    assert "| study_closer | a stand-in with NW.b1 | NW.b1 | NW.b1 1 | as expected |" in lines


def test_main_fails_when_expected_rule_missing(fake_study, capsys):
    assert fake_study({"study_plain": {}, "study_closer": {}}) == 1
    assert "| study_closer | a stand-in with NW.b1 | NW.b1 | none | FAIL |" in capsys.readouterr().out.splitlines()


def test_main_fails_when_close_cell_at_inset(fake_study, capsys):
    assert fake_study({"study_plain": {}, "study_closer": {"NW.b1": 1}}, close=INSET) == 1
    assert "| heerl_hv_buf_study_close | clean (unexpected) |" in capsys.readouterr().out.splitlines()


def test_main_fails_when_clock_cell_too_close(fake_study, capsys):
    assert fake_study({"study_plain": {}, "study_closer": {"NW.b1": 1}}, heerl=INSET - template.GRID) == 1
    assert "| heerl_hv_buf_study | island.inset (unexpected) |" in capsys.readouterr().out.splitlines()


def test_main_progress_as_runs_finish(fake_study, capsys):
    counts = {"study_plain": {}, "study_closer": {"NW.b1": 2}}

    def run_drc(gds, top, run_dir):
        time.sleep(0.5 if top == "study_plain" else 0)
        return counts[top]
    assert fake_study(counts, run_drc=run_drc) == 0
    lines = capsys.readouterr().out.splitlines()
    progress = [line for line in lines if line.startswith("kit DRC ")]
    assert len(progress) == 2
    assert re.fullmatch(r"kit DRC 1/2: study_closer after \d+ s", progress[0])
    assert re.fullmatch(r"kit DRC 2/2: study_plain after \d+ s", progress[1])
    assert lines.index(progress[1]) < lines.index("| placement | content | expected | kit DRC violations | result |")


class Recorder:
    def __init__(self):
        self.events = []

    def write(self, text):
        self.events.append(("write", text))

    def flush(self):
        self.events.append(("flush", ""))


def test_main_progress_flushed(fake_study, monkeypatch):
    recorder = Recorder()
    monkeypatch.setattr(sys, "stdout", recorder)
    assert fake_study({"study_plain": {}, "study_closer": {"NW.b1": 2}}) == 0
    events = recorder.events
    written = [index for index, (kind, text) in enumerate(events) if kind == "write" and text.startswith("kit DRC ")]
    assert len(written) == 2
    for index in written:
        assert ("flush", "") in events[index:index + 3]


@pytest.mark.parametrize("jobs", [1, 2])
def test_main_runs_at_most_jobs(fake_study, jobs):
    counts = {"study_plain": {}, "study_closer": {"NW.b1": 2}}
    running, most, lock = [0], [0], threading.Lock()

    def run_drc(gds, top, run_dir):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.3)
        with lock:
            running[0] -= 1
        return counts[top]
    assert fake_study(counts, jobs=jobs, run_drc=run_drc) == 0
    assert most[0] == jobs


def test_main_failed_run_one_line(fake_study, capsys):
    def run_drc(gds, top, run_dir):
        if top == "study_closer":
            raise study.StudyError(f"kit DRC on {top} did not finish, see {run_dir}.partial/drc.log")
        return {}
    assert fake_study({}, run_drc=run_drc) == 1
    captured = capsys.readouterr()
    assert re.fullmatch(r"study: kit DRC on study_closer did not finish, see \S+/study/study_closer\.partial/drc\.log\n",
                        captured.err)
    assert "| placement |" not in captured.out


@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_main_refuses_jobs(jobs, capsys):
    with pytest.raises(SystemExit) as exit:
        study.main(["--jobs", jobs])
    assert exit.value.code == 2
    assert "argument --jobs: " in capsys.readouterr().err


# refusals before anything is built

def earlier_build(out):
    for path in (out / "magic" / "hv_inv" / "dev_MN0.gds", out / "gds" / "hv_inv.gds",
                 out / "study" / "study_gap2" / "drc.log"):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(b"earlier " + path.name.encode())
    return tree(out)


def tree(folder):
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def test_main_wrong_kit_keeps_earlier_build(tmp_path, monkeypatch, capsys):
    before = earlier_build(tmp_path)
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    assert study.main(["--out", str(tmp_path), "--jobs", "1"]) == 1
    captured = capsys.readouterr()
    assert captured.err == "study: no Magic start-up file at /nokit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc\n"
    assert captured.out == ""
    assert tree(tmp_path) == before


def test_main_without_drc_runner_keeps_earlier_build(tmp_path, monkeypatch, capsys):
    kit = tmp_path / "kit"
    magicrc = kit / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    magicrc.parent.mkdir(parents=True)
    magicrc.write_text("")
    out = tmp_path / "out"
    before = earlier_build(out)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    assert study.main(["--out", str(out), "--jobs", "1"]) == 1
    captured = capsys.readouterr()
    assert captured.err == f"study: no kit DRC runner at {kit}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py\n"
    assert tree(out) == before


# full build, without the kit DRC

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gds, found, cells = study.build(str(tmp_path_factory.mktemp("study")))
    layout = db.Layout()
    layout.read(gds)
    return layout, found, cells


def test_build_placements(built):
    layout, found, _ = built
    assert [placement.name for placement in found] == [
        "study_hv_inv", "study_ierl_hv_buf", "study_heerl", "study_heerl_mirrored", "study_heerl_closer",
        "study_gap2", "study_gap2_filled", "study_gap3", "study_gap3_filled"]
    expected = {placement.name: placement.expected for placement in found}
    assert expected["study_heerl_closer"] == {"NW.b1"}
    assert expected["study_gap2"] == expected["study_gap3"] == {"NW.b", "TGO.e"}
    assert not any(rules for name, rules in expected.items()
                   if name not in ("study_heerl_closer", "study_gap2", "study_gap3"))
    assert sorted(cell.name for cell in layout.top_cells()) == sorted(expected)


def test_build_cells(built):
    _, _, cells = built
    assert sorted(cells) == ["heerl_hv_buf_study", "heerl_hv_buf_study_close", "hv_fill", "hv_inv",
                             "hv_tap", "ierl_hv_buf_study"]
    for name, path in cells.items():
        _, top = rowcheck.read(path)
        assert top.name == name


def test_build_heerl_four_rows(built):
    layout, _, _ = built
    box = layout.cell("study_heerl").bbox_per_layer(layout.layer(189, 4))
    assert box.height() == 4 * HEIGHT


def heerl_instances(layout, name):
    return [instance for instance in layout.cell(name).each_inst()
            if layout.cell(instance.cell_index).name.startswith("heerl_hv_buf_study")]


def test_build_heerl_mirrored(built):
    layout, _, _ = built
    (plain,) = heerl_instances(layout, "study_heerl")
    (mirrored,) = heerl_instances(layout, "study_heerl_mirrored")
    assert not plain.trans.is_mirror()
    assert mirrored.trans.is_mirror()
    assert plain.bbox() == mirrored.bbox()


def test_build_heerl_closer(built):
    layout, _, _ = built
    (closer,) = heerl_instances(layout, "study_heerl_closer")
    assert layout.cell(closer.cell_index).name == "heerl_hv_buf_study_close"
    nwell = layout.layer(31, 0)
    wells = [layout.cell(name).bbox_per_layer(nwell)
             for name in ("heerl_hv_buf_study", "heerl_hv_buf_study_close")]
    assert wells[0].left == INSET
    assert wells[1].left == wells[0].left - study.CLOSER == INSET - template.GRID


def test_undrawable_width_refused(tmp_path):
    spec = cdl.Device("MN0", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", 965, 450)
    paths = magic.generate([spec], str(tmp_path / "magic"))
    with pytest.raises(LayoutError, match="channels drawn as"):
        Device(spec, paths["MN0"])
