import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb
import pytest

from andorcheck import build, template
from andorcheck.decks import power_clock
from andorcheck.decks.__main__ import main
from cases import power_clock_cases as cases

ROOT = Path(__file__).resolve().parents[1]
IERL_CDL = ROOT / "cells" / "ierl_hv_buf.cdl"
CLOCKS = ["PC", "PCN"]
ORDERS = [CLOCKS, CLOCKS[::-1]]
FILES = ["power_clock.json", "power_clock.lyrdb"]


def um(*values):
    return [round(value * template.DBU_UM, 3) for value in values]


def inside(box, window):
    return (window[0] <= box[0] <= box[2] <= window[2]
            and window[1] <= box[1] <= box[3] <= window[3])


def deck(gds, out, cells, clocks=CLOCKS, name="power_clock"):
    return main([name, str(gds), "--top", *cells, "--clocks", *clocks, "--out", str(out)])


def summary(out):
    return json.loads((Path(out) / "power_clock.json").read_text())


def judge(case, folder, clocks=CLOCKS):
    gds, cell = case(folder)
    out = folder / ("out_" + "_".join(clocks))
    return deck(gds, out, [cell], clocks), summary(out), cell


def stderr_line(capsys):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith("cannot judge:")
    return lines[0]


# rules, each just past its limit and just inside it

RULE_CASES = [
    (cases.clean, []),
    (cases.pin_above, [("PCS.c", "PC", "off track P")]),
    (cases.pin_below, [("PCS.c", "PC", "off track P")]),
    (cases.pin_short, [("PCS.c", "PC", "does not cross the cell")]),
    (cases.pin_on_metal1, [("PCS.c", "PC", "PC pin on Metal1, not Metal3")]),
    (cases.pc_to_vdd, [("PCS.a", "PC", "PC touches VDD")]),
    (cases.pc_short_of_vdd, []),
    (cases.pc_to_vss, [("PCS.a", "PC", "PC touches VSS")]),
    (cases.pc_short_of_vss, []),
    (cases.pc_on_ptie, [("PCS.a", "PC", "PC touches VSS")]),
    (cases.both_to_vdd, [("PCS.a", "PC", "PC touches VDD"), ("PCS.a", "PCN", "PCN touches VDD")]),
    (cases.signal_on_column, [("PCS.e", "PC", "A is joined to a column of PC")]),
    (cases.signal_beside_column, []),
    (cases.bridge, [("PCS.b", "PC", "PC touches PCN")]),
    (cases.spur_without_via2, [("PCS.d", "PC", "Metal2 has no Via2 onto its track")]),
    (cases.spur_column, []),
    (cases.poly_link, [("PCS.d", "PC", "other than through a Via1 from a column")]),
    (cases.poly_link_column, []),
    (cases.stub_off_track, [("PCS.d", "PC", "Metal3 leaves its track")]),
    (cases.stub_on_track, []),
    (cases.well_on_vdd_well, [("PCS.f", "PC", "PC joins VDD through a clock well")]),
    (cases.well_beside_vdd_well, []),
    (cases.well_of_two_clocks, [("PCS.f", "PC", "PC joins PCN through a clock well")]),
    # the abutted P tracks and the abutted Q tracks are two separate joins
    (cases.row_well_untied, []),
    (cases.pc_tie_in_row_well, [("PCS.f", "PC", "PC joins VDD through a clock well")]),
    (cases.filler_to_vdd, [("PCS.a", "PC", "PC touches VDD")]),
    (cases.lower_case_rails, []),
    (cases.pc_to_lower_case_rail, [("PCS.a", "PC", "PC touches VDD")]),
    (cases.supply_label_on_track, [("PCS.a", "PC", "PC touches VDD")]),
    (cases.split_track_to_vdd, [("PCS.a", "PC", "PC touches VDD"),
                                ("PCS.c", "PC", "does not cross the cell"),
                                ("PCS.c", "PC", "does not cross the cell")]),
    (cases.pin_box_on_column, []),
    (cases.label_on_column, [("PCS.c", "PC", "PC pin on Metal2, not Metal3")]),
    (cases.opposite_phases, [("PCS.b", "PC", "PC touches PCN"), ("PCS.b", "PC", "PC touches PCN"),
                             ("PCS.c", "PC", "off track P"), ("PCS.c", "PCN", "off track Q")]),
]


@pytest.mark.parametrize("case, expected", RULE_CASES, ids=[case.__name__ for case, _ in RULE_CASES])
def test_rule(tmp_path, case, expected):
    results = [judge(case, tmp_path, clocks) for clocks in ORDERS]

    # the order of --clocks changes neither the findings nor the first
    (_, one, _), (_, other, _) = results
    assert one["findings"] == other["findings"]
    assert one["first"] == other["first"]

    for code, found, cell in results:
        rows = found["findings"]
        assert [(row["rule"], row["net"]) for row in rows] == [item[:2] for item in expected]
        for row, (_, _, words) in zip(rows, expected):
            assert words in row["message"]
            assert row["cell"] == cell
        assert code == (1 if expected else 0)
        assert found["verdict"] == ("violations" if expected else "clean")
        assert found["first"] == (rows[0] if expected else None)


# where each finding is marked

PC_COLUMN = um(*cases.PC_COLUMN)
STRAP = cases.STRAP_HALF["PC"] + cases.GRID
WELLS = um(cases.VDD_WELL[0], cases.ISLAND[1], cases.ISLAND[2], cases.VDD_WELL[3])
COLUMNS = um(cases.PCN_COLUMN[0], cases.PC_COLUMN[1], cases.PC_COLUMN[2], cases.PCN_COLUMN[3])

PLACES = [
    (cases.pin_short, um(0, cases.P_Y - cases.HALF_TRACK, cases.WIDTH - cases.GRID,
                         cases.P_Y + cases.HALF_TRACK)),
    (cases.pin_on_metal1, um(*cases.PC_PAD)),
    (cases.pc_to_vdd, um(cases.PC_X - STRAP, cases.VDD_BOTTOM - cases.GRID, cases.PC_X + STRAP,
                         cases.VDD_BOTTOM + cases.GRID)),
    (cases.pc_to_vss, um(cases.PC_X - STRAP, cases.VSS_TOP - cases.GRID, cases.PC_X + STRAP,
                         cases.VSS_TOP + cases.GRID)),
    (cases.pc_on_ptie, um(cases.GATE[2], cases.ACTIV[1], cases.ACTIV[2], cases.ACTIV[3])),
    (cases.signal_on_column, PC_COLUMN),
    (cases.bridge, COLUMNS),
    (cases.spur_without_via2, um(*cases.SPUR_COLUMN)),
    (cases.poly_link, um(*cases.LINK_ISLAND)),
    (cases.stub_off_track, um(cases.STUB[0], cases.STUB[3], cases.STUB[2], cases.STUB[3] + cases.GRID)),
    (cases.well_on_vdd_well, WELLS),
    (cases.well_of_two_clocks, um(*cases.ISLAND)),
]


@pytest.mark.parametrize("case, window", PLACES, ids=[case.__name__ for case, _ in PLACES])
def test_finding_is_marked_on_its_shape(tmp_path, case, window):
    _, found, _ = judge(case, tmp_path)
    assert found["findings"]
    for row in found["findings"]:
        assert inside(row["box_um"], window), row


# outputs

def test_summary_and_report(tmp_path, capsys):
    code, found, cell = judge(cases.mixed, tmp_path)
    assert code == 1
    assert sorted(found) == ["cells", "clocks", "deck", "findings", "first", "gds", "rules",
                             "values", "verdict"]
    assert found["deck"] == "power_clock"
    assert found["gds"] == str(tmp_path / "mixed.gds")
    assert found["cells"] == ["mixed"]
    assert found["clocks"] == ["PC", "PCN"]
    assert found["values"] == {"PCS_c_track_P": 1.68, "PCS_c_track_Q": 2.52, "PCS_d_track_width": 0.2}
    assert [(rule["name"], rule["count"]) for rule in found["rules"]] == [
        ("PCS.a", 1), ("PCS.b", 0), ("PCS.c", 1), ("PCS.d", 1), ("PCS.e", 0), ("PCS.f", 0)]
    assert all(rule["text"] == power_clock.RULES[rule["name"]] for rule in found["rules"])
    assert [row["rule"] for row in found["findings"]] == ["PCS.a", "PCS.c", "PCS.d"]
    assert found["first"] == found["findings"][0]
    assert found["first"]["net"] == "PCN"

    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "mixed: 3 findings, clocks PC PCN"
    assert [line.split()[:4] for line in lines[1:4]] == [
        ["-", "PCS.a", cell, "PCN"], ["-", "PCS.c", cell, "PC"], ["-", "PCS.d", cell, "PC"]]
    assert lines[4] == f"power_clock: 1 cell, 3 findings, written to {tmp_path / 'out_PC_PCN'}"
    assert len(lines) == 5


def test_marker_database(tmp_path):
    _, found, cell = judge(cases.mixed, tmp_path)
    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "out_PC_PCN" / "power_clock.lyrdb"))
    assert database.top_cell_name == cell
    assert database.original_file == str(tmp_path / "mixed.gds")

    categories = {category.name(): category for category in database.each_category()}
    assert sorted(categories) == sorted(power_clock.RULES)
    for name, text in power_clock.RULES.items():
        assert text in categories[name].description
    assert [item.name() for item in database.each_cell()] == [cell]

    items = []
    for item in database.each_item():
        values = list(item.each_value())
        box = next(value.box() for value in values if value.is_box())
        text = next(value.string() for value in values if value.is_string())
        items.append((database.category_by_id(item.category_id()).name(),
                      [round(value, 3) for value in (box.left, box.bottom, box.right, box.top)],
                      text))
    assert sorted(items) == sorted((row["rule"], row["box_um"], f"net {row['net']}: {row['message']}")
                                   for row in found["findings"])
    assert database.num_items() == len(found["findings"]) == 3


def test_all_reads_every_top_cell(tmp_path, capsys):
    gds, cells = cases.two_tops(tmp_path)
    out = tmp_path / "out"
    assert main(["power_clock", gds, "--all", "--clocks", *CLOCKS, "--out", str(out)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["clean: clean, clocks PC PCN", "pin_short: 1 finding, clocks PC PCN"]
    assert lines[-1] == f"power_clock: 2 cells, 1 finding, written to {out}"
    found = summary(out)
    assert found["cells"] == cells == ["clean", "pin_short"]
    assert [(row["cell"], row["rule"]) for row in found["findings"]] == [("pin_short", "PCS.c")]


def test_order_of_cells_keeps_first(tmp_path):
    gds, cells = cases.two_faulty_tops(tmp_path)
    found = []
    for order in (cells, cells[::-1]):
        out = tmp_path / "_".join(order)
        assert deck(gds, out, order) == 1
        found.append(summary(out))
    assert found[0]["findings"] == found[1]["findings"]
    assert found[0]["first"] == found[1]["first"]
    assert (found[0]["first"]["cell"], found[0]["first"]["rule"]) == ("pc_to_vss", "PCS.a")


def test_module_runs(tmp_path):
    gds, cell = cases.pc_to_vdd(tmp_path)
    argv = ["power_clock", gds, "--top", cell, "--clocks", *CLOCKS, "--out", str(tmp_path / "out")]
    result = subprocess.run([sys.executable, "-m", "andorcheck.decks", *argv],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "PCS.a pc_to_vdd PC" in result.stdout


# input the deck cannot judge

def garbled_gds(folder):
    gds, _ = cases.clean(folder)
    data = Path(gds).read_bytes()
    path = folder / "garbled.gds"
    path.write_bytes(data[:len(data) // 2])
    return str(path)


def layout(kind, folder):
    if kind == "missing":
        return str(folder / "missing.gds")
    if kind == "empty":
        (folder / "empty.gds").write_bytes(b"")
        return str(folder / "empty.gds")
    if kind == "garbled":
        return garbled_gds(folder)
    return getattr(cases, kind)(folder)[0]


def netlist(kind, folder):
    if kind == "missing":
        return str(folder / "missing.cdl")
    if kind == "cut":
        text = IERL_CDL.read_text()
        (folder / "cut.cdl").write_text(text[:len(text) // 2])
        return str(folder / "cut.cdl")
    if kind == "binary":
        return garbled_gds(folder)
    if kind == "latin1":
        text = IERL_CDL.read_text().replace("* ierl_hv_buf:", "* ierl_hv_buf \u00b5:", 1)
        (folder / "latin1.cdl").write_bytes(text.encode("latin-1"))
        return str(folder / "latin1.cdl")
    return str(IERL_CDL)


BAD = {
    "missing_gds": ("missing", ["--top", "clean", "--clocks", "PC"], None),
    "empty_gds": ("empty", ["--top", "clean", "--clocks", "PC"], None),
    "garbled_gds": ("garbled", ["--top", "clean", "--clocks", "PC"], None),
    "missing_top": ("clean", ["--top", "ierl_hv_buf", "--clocks", "PC"], None),
    "clock_without_label": ("clean", ["--top", "clean", "--clocks", "PC", "PCN", "PCX"], None),
    "alien_layer": ("alien_layer", ["--top", "alien_layer", "--clocks", "PC"], None),
    "unknown_clock": ("clean", ["--top", "clean", "--clocks", "PC", "CLK"], None),
    "clock_twice": ("clean", ["--top", "clean", "--clocks", "PC", "PCN", "PC"], None),
    "label_over_nothing": ("label_over_nothing", ["--top", "label_over_nothing", "--clocks", "PC"],
                           None),
    "missing_cdl": ("clean", ["--top", "clean"], "missing"),
    "cut_cdl": ("clean", ["--top", "clean"], "cut"),
    "binary_cdl": ("clean", ["--top", "clean"], "binary"),
    "cdl_for_two_cells": ("two_tops", ["--top", "clean", "pin_short"], "ierl"),
    "latin1_cdl": ("clean", ["--top", "clean"], "latin1"),
    "half_nm_unit": ("half_nm_unit", ["--top", "half_nm_unit", "--clocks", "PC"], None),
    "no_boundary": ("no_boundary", ["--top", "no_boundary", "--clocks", *CLOCKS], None),
    "no_cells": ("no_cells", ["--all", "--clocks"], None),
    "clock_left_out": ("clean", ["--top", "clean", "--clocks"], None),
    "cell_twice": ("clean", ["--top", "clean", "clean", "--clocks", *CLOCKS], None),
}


@pytest.mark.parametrize("kind, options, cdl", BAD.values(), ids=BAD.keys())
def test_cannot_judge(tmp_path, capsys, kind, options, cdl):
    gds = named = layout(kind, tmp_path)
    if cdl:
        named = netlist(cdl, tmp_path)
        options = options + ["--cdl", named]
    out = tmp_path / "out"
    assert main(["power_clock", gds, *options, "--out", str(out)]) == 2
    assert named in stderr_line(capsys)
    assert not out.exists()


def test_report_over_a_file_cannot_judge(tmp_path, capsys):
    gds, cell = cases.clean(tmp_path)
    out = tmp_path / "out"
    out.write_text("kept\n")
    assert deck(gds, out, [cell]) == 2
    assert str(out) in stderr_line(capsys)
    assert out.read_text() == "kept\n"


@pytest.mark.parametrize("faulty, code", [(False, 0), (True, 1)])
def test_lower_case_ports_in_cdl(tmp_path, capsys, faulty, code):
    gds, cell = (cases.pc_to_vdd if faulty else cases.clean)(tmp_path)
    netlist = tmp_path / "lower.cdl"
    netlist.write_text(f".SUBCKT {cell} A pc pcn VDD VSS\n*.PININFO A:I pc:B pcn:B VDD:B VSS:B\n.ENDS\n")
    out = tmp_path / "out"
    assert main(["power_clock", gds, "--top", cell, "--cdl", str(netlist), "--out", str(out)]) == code
    assert summary(out)["clocks"] == CLOCKS


def test_unknown_deck_cannot_judge(tmp_path, capsys):
    gds, cell = cases.clean(tmp_path)
    assert deck(gds, tmp_path / "out", [cell], name="pin_access") == 2
    assert gds in stderr_line(capsys)


def test_empty_kit_cannot_judge(tmp_path, capsys, monkeypatch):
    gds, cell = cases.clean(tmp_path)
    kit = tmp_path / "kit"
    kit.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(kit))
    assert deck(gds, tmp_path / "out", [cell]) == 2
    layers = kit / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    assert str(layers) in stderr_line(capsys)


@pytest.mark.parametrize("damage", ["drop_metal3_text", "latin1"])
def test_short_kit_table_cannot_judge(tmp_path, capsys, monkeypatch, damage):
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    layers = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    layers.parent.mkdir(parents=True)
    text = source.read_text()
    if damage == "drop_metal3_text":
        layers.write_text(text.replace("<name>Metal3.text</name>", "<name>Metal3.gone</name>"))
    else:
        layers.write_bytes(text.encode() + "\u00b5".encode("latin-1"))
    gds, cell = cases.clean(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    assert deck(gds, tmp_path / "out", [cell]) == 2
    assert str(layers) in stderr_line(capsys)


def test_unwritable_summary_keeps_earlier_markers(tmp_path, capsys):
    gds, cell = cases.clean(tmp_path)
    out = tmp_path / "out"
    assert deck(gds, out, [cell]) == 0
    markers = (out / "power_clock.lyrdb").read_bytes()
    (out / "power_clock.json").unlink()
    (out / "power_clock.json").mkdir()

    gds, cell = cases.pc_to_vdd(tmp_path)
    assert deck(gds, out, [cell]) == 2
    assert str(out) in stderr_line(capsys)
    assert (out / "power_clock.lyrdb").read_bytes() == markers
    assert sorted(os.listdir(out)) == FILES


BAD_RUNS = {
    "garbled_gds": lambda folder: [garbled_gds(folder), "--top", "clean", "--clocks", *CLOCKS],
    "unknown_clock": lambda folder: [cases.clean(folder)[0], "--top", "clean", "--clocks", "PC", "CLK"],
    "second_cell": lambda folder: [cases.clean_then_unjudgeable(folder)[0], "--all",
                                   "--clocks", *CLOCKS],
}


@pytest.mark.parametrize("bad", BAD_RUNS.values(), ids=BAD_RUNS.keys())
def test_bad_run_keeps_earlier_output(tmp_path, capsys, bad):
    gds, cell = cases.clean(tmp_path)
    out = tmp_path / "out"
    assert deck(gds, out, [cell]) == 0
    before = {name: (out / name).read_bytes() for name in FILES}

    assert main(["power_clock", *bad(tmp_path), "--out", str(out)]) == 2
    assert sorted(os.listdir(out)) == FILES
    assert {name: (out / name).read_bytes() for name in FILES} == before


# committed cell

@pytest.fixture(scope="module")
def ierl(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    return build.build_cell("ierl_hv_buf", root=str(ROOT), out=str(out))[2]


def test_ierl_hv_buf_is_clean(ierl, tmp_path, capsys):
    out = tmp_path / "out"
    code = main(["power_clock", ierl, "--top", "ierl_hv_buf", "--cdl", str(IERL_CDL),
                 "--out", str(out)])
    assert code == 0, capsys.readouterr().out
    assert capsys.readouterr().out.splitlines()[0] == "ierl_hv_buf: clean, clocks PC PCN"
    found = summary(out)
    assert (found["clocks"], found["findings"], found["verdict"]) == (["PC", "PCN"], [], "clean")
