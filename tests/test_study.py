import os
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from andorcheck import cdl, magic, study, template
from andorcheck.draw import Canvas, Device, LayoutError
from support import generate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

RUNNER = """\
import os
import shutil
import sys

options = dict(word[2:].split("=", 1) for word in sys.argv[1:] if "=" in word)
for index, report in enumerate(filter(None, os.environ.get("FAKE_REPORTS", "").split(os.pathsep))):
    shutil.copy(report, os.path.join(options["run_dir"], f"cell_{options['topcell']}_{index}_full.lyrdb"))
if "FAKE_STATED" in os.environ:
    print("Number of DRC errors for maximum rule set: " + os.environ["FAKE_STATED"])
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""


@pytest.fixture(scope="module")
def placements(tmp_path_factory):
    found = generate(CASES / "clock_well.cdl", tmp_path_factory.mktemp("clock"))
    found.update(generate(CASES / "row_well.cdl", tmp_path_factory.mktemp("row")))
    return found


def place(placements, placer, name):
    subckt, devices = placements[name]
    return placer(subckt, devices)


def activ_boxes(canvas):
    return [polygon.bbox() for polygon in canvas.region("Activ").merged().each()]


def test_clock_well_nmos_just_fits(placements):
    canvas = place(placements, study.clock_well, "clock_fit")
    # island top 6720 - 1800, PMOS 1750 below its 620 margin, island bottom 620 under that
    assert canvas.region("NWell").merged().bbox().top == 4920
    assert canvas.region("NWell").merged().bbox().bottom == 1930
    nmos = canvas.region("Activ") - canvas.region("NWell")
    assert nmos.bbox().top == 1930 - 620 == template.NMOS_BOTTOM + 960


def test_clock_well_nmos_too_wide(placements):
    with pytest.raises(LayoutError):
        place(placements, study.clock_well, "clock_over")


def test_clock_well_tallest_pmos_in_either_order(placements):
    first = place(placements, study.clock_well, "clock_tall_first")
    last = place(placements, study.clock_well, "clock_tall_last")
    island = first.region("NWell").merged().bbox()
    assert island == last.region("NWell").merged().bbox()
    assert (island.bottom, island.top) == (1930, 4920)
    for canvas in (first, last):
        pmos = canvas.region("Activ") & canvas.region("NWell")
        assert pmos.bbox().top == 4920 - 620


@pytest.mark.parametrize("name", ["clock_over_first", "clock_over_last"])
def test_clock_well_tallest_nmos_in_either_order(placements, name):
    with pytest.raises(LayoutError):
        place(placements, study.clock_well, name)


def test_clock_well_island_inset(placements):
    canvas = place(placements, study.clock_well, "clock_fit")
    width = canvas.region("prBoundary").bbox().width()
    island = canvas.region("NWell").merged().bbox()
    assert island.left >= template.CLOCK_WELL_INSET
    assert island.right <= width - template.CLOCK_WELL_INSET
    texts = canvas.cell.shapes(canvas.layer("Metal1.text")).each()
    assert sorted(text.text_string for text in texts) == ["PC", "VDD", "VSS"]


@pytest.mark.parametrize("name", ["clock_no_nmos", "clock_no_pmos"])
def test_clock_well_missing_device_kind(placements, name):
    with pytest.raises(LayoutError):
        place(placements, study.clock_well, name)


@pytest.mark.parametrize("name, width", [("row_nmos_wider", 5760), ("row_pmos_wider", 5280)])
def test_row_well_width_follows_wider_row(placements, name, width):
    _, devices = placements[name]
    assert {device.width for device in devices.values()} == {1130, 1080}
    # three devices and two 400 nm gaps, 620 nm either side, rounded up to whole sites
    canvas = place(placements, study.row_well, name)
    assert canvas.region("prBoundary").bbox() == db.Box(0, 0, width, template.HEIGHT)
    for box in activ_boxes(canvas):
        assert box.left >= 620 and box.right <= width - 620


def test_row_well_nmos_just_fits(placements):
    canvas = place(placements, study.row_well, "row_nmos_fit")
    nmos = canvas.region("Activ") - canvas.region("NWell")
    assert (nmos.bbox().bottom, nmos.bbox().top) == (template.NMOS_BOTTOM, template.NMOS_TOP)


def test_row_well_pmos_just_fits(placements):
    canvas = place(placements, study.row_well, "row_pmos_fit")
    pmos = canvas.region("Activ") & canvas.region("NWell")
    assert (pmos.bbox().bottom, pmos.bbox().top) == (template.PMOS_BOTTOM, template.PMOS_TOP)


@pytest.mark.parametrize("name", ["row_nmos_over", "row_pmos_over"])
def test_row_well_device_too_wide(placements, name):
    with pytest.raises(LayoutError):
        place(placements, study.row_well, name)


def cell_of(layout, name, width):
    canvas = Canvas(name, layout)
    canvas.frame(width)
    return canvas.cell


def test_width_from_boundary():
    layout = db.Layout()
    assert study._width(cell_of(layout, "end", 480)) == 480


def test_width_without_boundary_layer():
    layout = db.Layout()
    with pytest.raises(LayoutError):
        study._width(layout.create_cell("bare"))


def test_width_without_boundary_beside_bounded_cells():
    layout = db.Layout()
    cell_of(layout, "end", 480)
    with pytest.raises(LayoutError):
        study._width(layout.create_cell("bare"))


@pytest.mark.parametrize("width, count", [(2880, 2), (2875, 1), (960, 0), (900, 0)])
def test_fill_row(width, count):
    layout = db.Layout()
    cell_of(layout, "end", 480)
    cell_of(layout, "filler", 960)
    assert study._fill_row(layout, width, "filler", "end") == ["end"] + ["filler"] * count + ["end"]


def test_assemble_flips_odd_rows():
    layout = db.Layout()
    cell_of(layout, "end", 480)
    cell_of(layout, "filler", 960)
    top = study.assemble(layout, "top", [["end", "filler"], ["filler", "end"]])
    height = template.HEIGHT
    boundary = layout.layer(189, 4)
    assert top.bbox_per_layer(boundary) == db.Box(0, 0, 1440, 2 * height)
    places = sorted((layout.cell(instance.cell_index).name, instance.trans.disp.x, instance.trans.disp.y,
                     instance.trans.is_mirror()) for instance in top.each_inst())
    assert places == [("end", 0, 0, False), ("end", 960, 2 * height, True),
                      ("filler", 0, 2 * height, True), ("filler", 480, 0, False)]
    rails = {}
    labels = layout.layer(8, 25)
    for shape in top.begin_shapes_rec(labels).each():
        text = shape.shape().text.transformed(shape.trans())
        rails.setdefault(text.string, set()).add(text.y)
    assert rails == {"VDD": {height}, "VSS": {0, 2 * height}}


def test_build(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    gds, tops = study.build(str(tmp_path))
    assert tops == ["study_hv_inv", "study_ierl", "study_heerl"]
    layout = db.Layout()
    layout.read(gds)
    assert sorted(cell.name for cell in layout.top_cells()) == sorted(tops)
    boundary = layout.layer(189, 4)
    heerl = layout.cell("study_heerl").bbox_per_layer(boundary)
    assert heerl.height() == 2 * template.HEIGHT
    row = ["hv_tap", "hv_inv", "heerl_hv_buf_study", "hv_inv", "hv_tap"]
    assert heerl.width() == sum(layout.cell(name).bbox_per_layer(boundary).width() for name in row)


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


def test_drc_without_kit_runner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        study.run_drc(str(tmp_path / "cell.gds"), "cell", str(tmp_path / "run"))


def test_drc_with_pdk_root_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(FileNotFoundError):
        study.run_drc(str(tmp_path / "cell.gds"), "cell", str(tmp_path / "run"))


@pytest.fixture
def runner(tmp_path, monkeypatch):
    folder = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    folder.mkdir(parents=True)
    (folder / "run_drc.py").write_text(RUNNER)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    for name in ("FAKE_REPORTS", "FAKE_STATED", "FAKE_EXIT"):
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


def test_drc_stale_run_removed(tmp_path, runner):
    stale = tmp_path / "run"
    stale.mkdir()
    report(stale / "cell_cell_old_full.lyrdb", {"M1.b": 5})
    assert runner([report(tmp_path / "clean.lyrdb", {"M1.a": 0})], 0, 0) == {}


@pytest.mark.parametrize("counts, stated, code", [
    ({"M1.b": 2}, 3, 1),
    ({"M1.b": 2}, 1, 1),
    ({"M1.b": 2}, 2, 0),
    ({"M1.a": 0}, 0, 1),
    ({"M1.b": 2}, None, 1),
], ids=["more-stated", "fewer-stated", "passed-with-errors", "failed-run", "no-total"])
def test_drc_runner_and_report_disagree(tmp_path, runner, counts, stated, code):
    with pytest.raises(RuntimeError):
        runner([report(tmp_path / "drc.lyrdb", counts)], stated, code)


@pytest.mark.parametrize("copies", [0, 2])
def test_drc_needs_one_report(tmp_path, runner, copies):
    path = report(tmp_path / "drc.lyrdb", {"M1.b": 2})
    with pytest.raises(RuntimeError):
        runner([path] * copies, 2, 1)


def test_main_fails_on_any_violation(tmp_path, monkeypatch, capsys):
    found = {"study_a": {}, "study_b": {"M1.b": 2, "Cnt.a": 1}}
    monkeypatch.setattr(study, "build", lambda out: (str(tmp_path / "study.gds"), list(found)))
    monkeypatch.setattr(study, "run_drc", lambda gds, top, run_dir: found[top])
    assert study.main(["--out", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "| study_a | none |" in lines
    assert "| study_b | Cnt.a 1, M1.b 2 |" in lines


def test_main_passes_when_clean(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "build", lambda out: (str(tmp_path / "study.gds"), ["study_a", "study_b"]))
    monkeypatch.setattr(study, "run_drc", lambda gds, top, run_dir: {})
    assert study.main(["--out", str(tmp_path)]) == 0


def test_undrawable_width_refused(tmp_path):
    spec = cdl.Device("MN0", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", 965, 450)
    paths = magic.generate([spec], str(tmp_path / "magic"))
    with pytest.raises(LayoutError, match="channels drawn as"):
        Device(spec, paths["MN0"])
