import subprocess
import sys
from pathlib import Path

import pytest

from andorcheck import sweep
from andorcheck.sweep import SweepError

ROOT = Path(__file__).resolve().parents[1]
HEADER = "corner  T_ns  wrong  residual_pct  worst_output  lowest_high_pct"


def row(corner="ff_3p60V_m40C", ramp=5, wrong=0, residual=1.0, lowest=99.9):
    return f"{corner}  {ramp}  {wrong}  {residual}  x1/5  {lowest}"


def text(*rows, header=HEADER):
    return "\n".join(["# generated", header, *rows]) + "\n"


def full_table(values=None):
    """Every corner and ramp of the sweep, residual 1% unless values names another."""
    values = values or {}
    rows = []
    for corner in sweep.CORNERS:
        for ramp in sweep.RAMPS_NS:
            wrong, residual = values.get((corner, ramp), (0, 1.0))
            rows.append(row(corner, ramp, wrong, residual))
    return text(*rows)


def test_parse_table_reads_rows():
    rows = sweep.parse_table(text(row(ramp=5, residual=2.5), row(ramp=10, wrong=3)), "t")
    assert [(r["T_ns"], r["wrong"], r["residual_pct"]) for r in rows] == [(5, 0, 2.5), (10, 3, 1.0)]
    assert rows[0]["worst_output"] == "x1/5" and rows[0]["lowest_high_pct"] == 99.9


@pytest.mark.parametrize("body,message", [
    (text(row(), header="corner T_ns wrong residual_pct"), "t:2: header"),
    (text(row() + "  extra"), "t:3: 7 fields"),
    (text(row(corner="nokit_corner")), "t:3: unknown corner nokit_corner"),
    (text(row(residual="1,0")), "t:3: unreadable number"),
    (text(row(wrong="1.5")), "t:3: unreadable number"),
    (text(row(wrong=-1)), "t:3: value out of range"),
    (text(row(residual="nan")), "t:3: value out of range"),
    (text(row(residual="inf")), "t:3: value out of range"),
    (text(row(lowest="-inf")), "t:3: value out of range"),
    (text(row(ramp=0)), "t:3: value out of range"),
    (text(row(), row()), "t:4: ff_3p60V_m40C at 5 ns a second time"),
    ("# only a comment\n", "t: no header line"),
    (text(), "t: no rows"),
    ("", "t: no header line"),
])
def test_parse_table_refuses(body, message):
    with pytest.raises(SweepError, match=message):
        sweep.parse_table(body, "t")


def test_read_table_needs_every_point(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(full_table())
    assert len(sweep.read_table(path)) == len(sweep.CORNERS) * len(sweep.RAMPS_NS)
    lines = full_table().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("sf_3p30V_25C  35 ")))
    with pytest.raises(SweepError, match="no row for sf_3p30V_25C at 35 ns"):
        sweep.read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(SweepError, match="no sweep table"):
        sweep.read_table(tmp_path / "none.txt")


def test_parse_table_takes_a_slightly_negative_level():
    rows = sweep.parse_table(text(row(residual=-0.01, lowest=-0.02)), "t")
    assert (rows[0]["residual_pct"], rows[0]["lowest_high_pct"]) == (-0.01, -0.02)


def worst_ramps(*rows):
    """Worst T at ff of the rows given in this order and in the reverse order."""
    return {sweep.worst_rows(sweep.parse_table(text(*order), "t"))["ff_3p60V_m40C"]["T_ns"]
            for order in (rows, rows[::-1])}


def test_worst_rows_takes_highest_residual_in_either_order():
    assert worst_ramps(row(ramp=5, residual=7.5), row(ramp=30, residual=7.6)) == {30}
    assert worst_ramps(row(ramp=30, residual=7.5), row(ramp=5, residual=7.6)) == {5}


def test_worst_rows_wrong_outputs_come_first():
    assert worst_ramps(row(ramp=5, wrong=1, residual=0.1), row(ramp=30, residual=9.9)) == {5}
    assert worst_ramps(row(ramp=5, wrong=1), row(ramp=30, wrong=2)) == {30}


def test_worst_rows_equal_rows_give_the_shortest_ramp():
    assert worst_ramps(row(ramp=5), row(ramp=30)) == {5}


def test_worst_rows_per_corner():
    rows = sweep.parse_table(full_table({("ff_3p60V_m40C", 35): (0, 7.5),
                                         ("fs_3p30V_25C", 10): (0, 3.0)}), "t")
    worst = sweep.worst_rows(rows)
    assert {corner: r["T_ns"] for corner, r in worst.items()} == {
        "ff_3p60V_m40C": 35, "sf_3p30V_25C": 5, "fs_3p30V_25C": 10}


def test_margin_least_in_either_order_and_none_on_a_wrong_output():
    for pair in ((row(ramp=5, residual=8.1), row(ramp=10, residual=7.9)),
                 (row(ramp=10, residual=7.9), row(ramp=5, residual=8.1))):
        assert sweep.margin(sweep.parse_table(text(*pair), "t")) == pytest.approx(1.9)
    assert sweep.margin(sweep.parse_table(text(row(residual=10.0)), "t")) == pytest.approx(0)
    assert sweep.margin(sweep.parse_table(text(row(residual=10.01)), "t")) < 0
    assert sweep.margin(sweep.parse_table(text(row(wrong=1, residual=0.0)), "t")) is None


def test_table_text_round_trips(monkeypatch, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n")
    figures = {"mismatches": 0, "residual_pct": 7.52, "residual_rail": "x1_n",
               "residual_item": 6, "lowest_high_pct": 99.99}
    results = [(corner, ramp, dict(figures, residual_pct=figures["residual_pct"] - ramp / 100))
               for corner in sweep.CORNERS for ramp in sweep.RAMPS_NS]
    body = sweep.table_text("ierl_hv_buf", netlist, results)
    assert body.startswith(sweep.GENERATED)
    path = tmp_path / "table.txt"
    path.write_text(body)
    rows = sweep.read_table(path)
    assert rows[0]["residual_pct"] == pytest.approx(7.47)
    assert "# worst at ff_3p60V_m40C: T = 5 ns" in body
    assert "least over the sweep: 2.53 points" in body


def command(*args):
    return subprocess.run([sys.executable, "-m", "andorcheck.sweep", *args], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("args,message", [
    (["nokit_cell"], "no pipeline bench for cell 'nokit_cell'"),
    (["ierl_hv_buf", "--corners", "nokit_corner"], "--corners: unknown corner 'nokit_corner'"),
    (["ierl_hv_buf", "--ramps", "5,x"], "--ramps: unreadable list"),
    (["ierl_hv_buf", "--ramps", "5,-1"], "--ramps: ramp times must be positive"),
    (["ierl_hv_buf", "--netlist", "tests/cases/no_such_netlist.spice"], "missing or empty"),
    (["ierl_hv_buf", "--jobs", "0"], "--jobs: 0 is not a count of simulations"),
    (["ierl_hv_buf", "--jobs", "all"], "--jobs: unreadable count 'all'"),
])
def test_command_refuses(args, message, tmp_path):
    out = tmp_path / "table.txt"
    out.write_text("earlier\n")
    done = command(*args, "--out", str(out))
    assert done.returncode == 1
    assert done.stderr.count("\n") == 1 and message in done.stderr
    assert out.read_text() == "earlier\n"


def test_command_refuses_empty_netlist(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("")
    done = command("ierl_hv_buf", "--netlist", str(netlist), "--out", str(tmp_path / "t.txt"))
    assert done.returncode == 1 and f"{netlist}: missing or empty" in done.stderr


def test_command_fails_when_a_run_fails(tmp_path):
    """A netlist that ngspice cannot read fails every run, and no table is written."""
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt ierl_hv_buf A\nthis is not spice\n")
    out = tmp_path / "t.txt"
    done = command("ierl_hv_buf", "--netlist", str(netlist), "--corners", "ff_3p60V_m40C",
                   "--ramps", "5", "--out", str(out), "--folder", str(tmp_path / "runs"))
    assert done.returncode == 1
    assert "1 of 1 runs failed" in done.stderr
    assert "sweep: 1/1 ff_3p60V_m40C T = 5 ns: failed" in done.stdout
    assert not out.exists()


def test_run_prints_each_finished_run_and_uses_the_jobs_given(monkeypatch, capsys, tmp_path):
    pools = []

    class Pool(sweep.ThreadPoolExecutor):
        def __init__(self, workers):
            pools.append(workers)
            super().__init__(workers)

    def own_corner(deck, netlist, process, vdd, temp, ramp, folder, cadd=0.0):
        return {"mismatches": 0, "residual_pct": 1.0, "residual_rail": "x1", "residual_item": 2,
                "lowest_high_pct": 99.0}

    monkeypatch.setattr(sweep, "ThreadPoolExecutor", Pool)
    monkeypatch.setattr(sweep.stagebench, "own_corner", own_corner)
    corners = ("ff_3p60V_m40C", "fs_3p30V_25C")
    results = sweep.run("ierl_hv_buf", tmp_path / "cell.spice", corners, (5, 10), tmp_path,
                        jobs=3)
    assert [(corner, ramp) for corner, ramp, _ in results] == [
        ("ff_3p60V_m40C", 5), ("ff_3p60V_m40C", 10), ("fs_3p30V_25C", 5), ("fs_3p30V_25C", 10)]
    assert pools == [3]
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[1] for line in lines] == ["1/4", "2/4", "3/4", "4/4"]


def test_table_that_cannot_be_written_keeps_the_earlier_one(monkeypatch, capsys, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n")
    out = tmp_path / "table.txt"
    out.write_text("earlier\n")
    figures = {"mismatches": 0, "residual_pct": 1.0, "residual_rail": "x1", "residual_item": 2,
               "lowest_high_pct": 99.0}
    monkeypatch.setattr(sweep, "run", lambda cell, netlist, corners, ramps, folder, jobs:
                        [(corner, ramp, figures) for corner in corners for ramp in ramps])
    write_text = Path.write_text

    def half_written(path, text):
        write_text(path, text[:len(text) // 2])
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(Path, "write_text", half_written)
    assert sweep.main(["ierl_hv_buf", "--netlist", str(netlist), "--out", str(out)]) == 1
    assert "No space left on device" in capsys.readouterr().err
    assert out.read_text() == "earlier\n"
