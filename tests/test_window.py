import json
import os
import shutil
import sys
from pathlib import Path

import pytest

from andorcheck import window
from andorcheck.characterise import cores
from andorcheck.window import WindowError

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "signoff_stand_in.py"

CONFIG = """
[[bench]]
name = "pipeline"
deck = "benches/pipeline.sp"

[[spec]]
name = "pipeline_match"
figure = "pipeline.mismatches"
max = 0

[[spec]]
name = "pipeline_residual"
figure = "pipeline.residual_pct"
max = 10

[[spec]]
name = "pipeline_swing"
figure = "pipeline.swing_pct"
stretch = false
min = 90

[[spec]]
name = "pipeline_energy"
figure = "pipeline.energy_fj"
stretch = true

[[spec]]
name = "pipeline_inv_energy"
figure = "pipeline_inv.energy_fj"
max = 400

[[spec]]
name = "hv_inv_delay"
figure = "hv_inv.delay_ps"
max = 300
"""

HEAD = "row,where,value,unit,netlist\n"

BOUNDS = {"pipeline_residual": (None, 10), "pipeline_swing": (90, None)}
CORNERS = ["tt_3p30V_25C", "ss_3p00V_125C"]
STEPS = [-0.25, 0.0, 0.25]
RAMPS = [5.0, 20.0]


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def passing_values():
    values = {}
    for corner in CORNERS:
        for step in STEPS:
            for ramp in RAMPS:
                values[("pipeline_residual", corner, step, ramp)] = 5.0
                values[("pipeline_swing", corner, step, ramp)] = 95.0
    return values


# number and place

@pytest.mark.parametrize("text, value", [("0.25f", 0.25e-15), ("-0.25f", -0.25e-15), ("5n", 5e-9),
                                         ("20", 20.0), ("1e-3", 1e-3), (" 3u ", 3e-6),
                                         ("+.5p", 0.5e-12), ("2m", 2e-3)])
def test_number(text, value):
    assert window.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "5x", "5 n", "1.2.3", "5nf", "fast", "5N"])
def test_number_garbled(text):
    with pytest.raises(WindowError):
        window.number(text)


def test_parse_where():
    assert window.parse_where("tt_3p30V_25C cadd=-0.25f tr=5n") == ("tt_3p30V_25C", -0.25, 5.0)
    assert window.parse_where("ss_3p00V_125C tr=50n vdd=3 cadd=0") == ("ss_3p00V_125C", 0.0, 50.0)
    assert window.parse_where("tt cadd=1e-15 tr=2e-8") == ("tt", 1.0, 20.0)


@pytest.mark.parametrize("text", ["", "   ", "tt cadd tr=5n", "tt cadd=-0.25f", "tt tr=5n",
                                  "tt cadd=x tr=5n", "tt cadd=0.25f tr=5ns"])
def test_parse_where_garbled(text):
    with pytest.raises(WindowError):
        window.parse_where(text)


# limits

def test_limits(tmp_path):
    found = window.limits(write(tmp_path, "spec.toml", CONFIG))
    assert found == {"pipeline_match": (None, 0), "pipeline_residual": (None, 10),
                     "pipeline_swing": (90, None)}


def test_limits_without_binding_row(tmp_path):
    text = CONFIG.split('[[spec]]\nname = "pipeline_energy"')[1]
    path = write(tmp_path, "spec.toml", '[[spec]]\nname = "pipeline_energy"' + text)
    with pytest.raises(WindowError, match="no binding row"):
        window.limits(path)


def test_limits_without_rows(tmp_path):
    with pytest.raises(WindowError, match="no binding row"):
        window.limits(write(tmp_path, "spec.toml", '[[bench]]\nname = "pipeline"\n'))


def test_limits_missing_file(tmp_path):
    with pytest.raises(WindowError, match="cannot read"):
        window.limits(tmp_path / "absent.toml")


def test_limits_garbled_file(tmp_path):
    path = write(tmp_path, "spec.toml", '[[spec]\nname = "pipeline_match\nmax = 0\n')
    with pytest.raises(WindowError, match="cannot read"):
        window.limits(path)


# values

def test_read_values(tmp_path):
    path = write(tmp_path, "values.csv", HEAD
                 + "pipeline_residual,tt_3p30V_25C cadd=-0.25f tr=5n,4.5,% of VDD,layout\n"
                 + "pipeline_residual,ss_3p00V_125C cadd=0.5f tr=20n,7.25,% of VDD,layout\n"
                 + "pipeline_swing,tt_3p30V_25C cadd=0f tr=50n,96,%,layout\n"
                 + "pipeline_energy,tt_3p30V_25C cadd=0f tr=50n,n/a,fJ,layout\n")
    assert window.read_values(path, BOUNDS) == {
        ("pipeline_residual", "tt_3p30V_25C", -0.25, 5.0): 4.5,
        ("pipeline_residual", "ss_3p00V_125C", 0.5, 20.0): 7.25,
        ("pipeline_swing", "tt_3p30V_25C", 0.0, 50.0): 96.0,
    }


def test_read_values_missing_file(tmp_path):
    with pytest.raises(WindowError, match="no values file"):
        window.read_values(tmp_path / "values.csv", BOUNDS)


@pytest.mark.parametrize("text", ["", "row,place,value\npipeline_residual,tt cadd=0f tr=5n,4\n",
                                  "name,where,value\npipeline_residual,tt cadd=0f tr=5n,4\n"])
def test_read_values_without_columns(tmp_path, text):
    with pytest.raises(WindowError, match="columns"):
        window.read_values(write(tmp_path, "values.csv", text), BOUNDS)


@pytest.mark.parametrize("value", ["n/a", "", "4.5.1", "4,5"])
def test_read_values_unreadable_value(tmp_path, value):
    text = HEAD + f'pipeline_residual,tt cadd=0f tr=5n,"{value}",%,layout\n'
    with pytest.raises(WindowError, match="unreadable value"):
        window.read_values(write(tmp_path, "values.csv", text), BOUNDS)


@pytest.mark.parametrize("value", ["nan", "-inf"])
def test_read_values_not_finite(tmp_path, value):
    # nan passes any bound in verdicts, and -inf passes a lone max
    text = HEAD + f"pipeline_residual,tt cadd=0f tr=5n,{value},%,layout\n"
    with pytest.raises(WindowError):
        window.read_values(write(tmp_path, "values.csv", text), BOUNDS)


def test_read_values_without_sweep(tmp_path):
    text = HEAD + "pipeline_residual,tt_3p30V_25C tr=5n,4.5,%,layout\n"
    with pytest.raises(WindowError, match="no cadd"):
        window.read_values(write(tmp_path, "values.csv", text), BOUNDS)


# verdicts

def test_verdicts_all_pass():
    assert window.verdicts(passing_values(), BOUNDS, CORNERS, STEPS, RAMPS) == {
        -0.25: True, 0.0: True, 0.25: True}


@pytest.mark.parametrize("corner, ramp", [(CORNERS[0], RAMPS[0]), (CORNERS[-1], RAMPS[-1])])
@pytest.mark.parametrize("row, value, passed", [
    ("pipeline_residual", 10.0, True),
    ("pipeline_residual", 10.001, False),
    ("pipeline_swing", 90.0, True),
    ("pipeline_swing", 89.999, False),
])
def test_verdicts_at_a_bound(corner, ramp, row, value, passed):
    values = passing_values()
    values[(row, corner, 0.0, ramp)] = value
    result = window.verdicts(values, BOUNDS, CORNERS, STEPS, RAMPS)
    assert result == {-0.25: True, 0.0: passed, 0.25: True}


def test_verdicts_both_bounds():
    bounds = {"pipeline_residual": (1.0, 10.0)}
    values = {("pipeline_residual", "tt", step, 5.0): value
              for step, value in zip(STEPS, (0.999, 1.0, 10.001))}
    assert window.verdicts(values, bounds, ["tt"], STEPS, [5.0]) == {
        -0.25: False, 0.0: True, 0.25: False}


@pytest.mark.parametrize("key", [("pipeline_residual", CORNERS[0], -0.25, RAMPS[0]),
                                 ("pipeline_swing", CORNERS[-1], 0.25, RAMPS[-1])])
def test_verdicts_missing_value(key):
    values = passing_values()
    del values[key]
    with pytest.raises(WindowError, match="no value"):
        window.verdicts(values, BOUNDS, CORNERS, STEPS, RAMPS)


# window

@pytest.mark.parametrize("order", [sorted, lambda steps: sorted(steps, reverse=True)])
def test_window(order):
    passing = {-0.5: False, -0.25: True, 0.0: True, 0.25: True, 0.5: False, 0.75: False}
    result = {step: passing[step] for step in order(passing)}
    assert window.window(result) == (-0.25, 0.25)


def test_window_single_step():
    assert window.window({-0.25: False, 0.0: True, 0.25: False}) == (0.0, 0.0)


@pytest.mark.parametrize("order", [sorted, lambda steps: sorted(steps, reverse=True)])
def test_window_with_a_gap(order):
    passing = {-0.5: False, -0.25: True, 0.0: False, 0.25: True, 0.5: False}
    with pytest.raises(WindowError, match="not one run"):
        window.window({step: passing[step] for step in order(passing)})


def test_window_without_passing_step():
    with pytest.raises(WindowError, match="no step passes"):
        window.window({-0.25: False, 0.0: False, 0.25: False})


def test_window_empty_sweep():
    with pytest.raises(WindowError):
        window.window({})


@pytest.mark.parametrize("passing", [
    {-0.5: True, -0.25: True, 0.0: True, 0.25: False},
    {-0.5: False, -0.25: True, 0.0: True, 0.25: True},
    {-0.5: True, -0.25: True, 0.0: True, 0.25: True},
])
def test_window_reaches_end_of_sweep(passing):
    with pytest.raises(WindowError, match="reaches the end"):
        window.window(passing)


# edges at the corners beyond sign-off

TT_SS_RESULT = {-0.5: False, -0.25: True, 0.0: True, 0.25: True, 0.5: True, 0.75: False}


def edges(failing):
    asked = []

    def passes(step):
        asked.append(step)
        return step not in failing

    return passes, asked


def test_five_corner_window_keeps_passing_edges():
    passes, asked = edges(set())
    assert window.five_corner_window(TT_SS_RESULT, passes) == (-0.25, 0.5)
    assert asked == [-0.25, 0.5]


@pytest.mark.parametrize("failing, found", [
    ({-0.25}, (0.0, 0.5)),
    ({0.5}, (-0.25, 0.25)),
    ({-0.25, 0.0, 0.5}, (0.25, 0.25)),
])
def test_five_corner_window_narrows_from_a_failing_edge(failing, found):
    passes, _ = edges(failing)
    assert window.five_corner_window(TT_SS_RESULT, passes) == found


def test_five_corner_window_without_a_passing_step():
    passes, _ = edges({-0.25, 0.0, 0.25, 0.5})
    with pytest.raises(WindowError, match="no step of the window passes"):
        window.five_corner_window(TT_SS_RESULT, passes)


def test_beyond_passes_counts_a_failed_run_as_failing(monkeypatch, tmp_path, capsys):
    from andorcheck import sweep

    def run(cell, netlist, corners, ramps, folder, cadd_ff=0.0, jobs=None):
        assert jobs == 3
        if cadd_ff < 0:
            raise sweep.SweepError("1 of 30 runs failed, first: time step too small")
        return [(corner, ramp, {"mismatches": 0, "residual_pct": 9.99 if cadd_ff else 10.01})
                for corner in corners for ramp in ramps]

    monkeypatch.setattr(sweep, "run", run)
    passes = window.beyond_passes(tmp_path / "cell.spice", tmp_path, 3)
    assert passes(-0.25) is False
    assert "time step too small" in capsys.readouterr().out
    assert passes(0.25) is True
    assert passes(0.0) is False


# steps, columns and table

def test_steps_of_the_default_sweep():
    assert window.sweep_steps(-1.25, 1.25) == [-1.25, -1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5,
                                                0.75, 1.0, 1.25]
    assert window.sweep_steps(0.5, 0.75) == [0.5, 0.75]


@pytest.mark.parametrize("low, high, message", [
    (1.0, -1.0, "--low 1 fF must be below --high -1 fF"),
    (0.25, 0.25, "--low 0.25 fF must be below --high 0.25 fF"),
    (-1.0, 1.1, "--high 1.1 fF is not --low -1 fF plus whole steps of 0.25 fF"),
    (float("nan"), 1.0, "must be finite"),
    (-1.0, float("inf"), "must be finite"),
])
def test_steps_refused(low, high, message):
    with pytest.raises(WindowError, match=message):
        window.sweep_steps(low, high)


@pytest.mark.parametrize("low", [-1.25, -0.3333333, 0.1234567, 0.0000004, 1.234567])
def test_steps_come_back_from_signoff_unchanged(low):
    """Each step goes to signoff sim as an --at word and comes back in values.csv."""
    steps = window.sweep_steps(low, low + 0.5)
    assert [window.parse_where(f"tt cadd={window.cadd_word(step)} tr=5n")[1]
            for step in steps] == steps


def test_read_values_with_exactly_the_three_columns(tmp_path):
    path = write(tmp_path, "values.csv", "row,where,value\n"
                 "pipeline_residual,tt cadd=0f tr=5n,4.5\n")
    assert window.read_values(path, BOUNDS) == {("pipeline_residual", "tt", 0.0, 5.0): 4.5}


def test_table_text():
    values = {}
    for step, residual, wrong in ((-0.25, 12.345, 0.0), (0.0, 1.5, 0.0), (0.25, 3.0, 2.0)):
        for corner in CORNERS:
            for ramp in RAMPS:
                values[("pipeline_residual", corner, step, ramp)] = residual
                values[("pipeline_match", corner, step, ramp)] = wrong
    result = {-0.25: False, 0.0: True, 0.25: False}
    text = window.table(values, result, CORNERS, STEPS, RAMPS, "pipeline_residual",
                        "pipeline_match")
    assert text.splitlines() == [
        "| cadd (fF) | tt_3p30V_25C 5 ns | tt_3p30V_25C 20 ns | ss_3p00V_125C 5 ns "
        "| ss_3p00V_125C 20 ns | result |",
        "|---|---|---|---|---|---|",
        "| -0.25 | 12.35 | 12.35 | 12.35 | 12.35 | fails |",
        "| +0.00 | 1.50 | 1.50 | 1.50 | 1.50 | works |",
        "| +0.25 | 3.00 (2 wrong) | 3.00 (2 wrong) | 3.00 (2 wrong) | 3.00 (2 wrong) | fails |",
    ]


# command line over a stand-in for signoff sim

@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project folder with the sign-off configuration and a signoff on PATH that runs
    tests/cases/signoff_stand_in.py, which records its arguments."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "signoff"
    script.write_text(f'#!/bin/sh\nexec {sys.executable} {STAND_IN} "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    for name in ("andorcheck.toml", "andorcheck.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, root / "signoff" / name)
    monkeypatch.chdir(root)
    monkeypatch.setattr(window, "POLL_S", 0.01, raising=False)
    calls = tmp_path / "calls.jsonl"
    monkeypatch.setenv("STAND_IN_ARGS", str(calls))
    monkeypatch.delenv("STAND_IN_MODE", raising=False)
    return root, calls


def command(capsys, *args):
    code = window.main(list(args))
    out, err = capsys.readouterr()
    return code, out, err


def calls_of(path):
    return [json.loads(line) for line in path.read_text().splitlines()] if path.exists() else []


def refused(code, out, err, message):
    assert code == 1
    assert err.count("\n") == 1 and err.startswith("window: ") and message in err, err
    assert "Traceback" not in out + err


def test_window_over_stand_in(project, capsys):
    """The stand-in exits 1, as signoff sim does when the outer steps miss a row, and the
    window is still judged from the values it wrote."""
    _, calls = project
    code, out, err = command(capsys, "--signed-off-only")
    assert code == 0, err
    assert ("window: -0.50 to +0.50 fF around the drawn cell at tt_3p30V_25C, ss_3p00V_125C, "
            "middle +0.000 fF") in out
    assert "| +1.25 | 20.00 (3 wrong) |" in out
    made = calls_of(calls)
    assert [call[call.index("--corner") + 1] for call in made] == ["tt_3p30V_25C",
                                                                   "ss_3p00V_125C"]
    for call in made:
        assert call[:3] == ["sim", "signoff/andorcheck.toml", "pipeline"]
        assert "cadd=-1.25f,-1f,-0.75f,-0.5f,-0.25f,0f,0.25f,0.5f,0.75f,1f,1.25f" in call
        assert "tr=5n,20n,50n" in call
        assert call[call.index("-j") + 1] == str(cores())
    assert [call[call.index("--out") + 1] for call in made] == [
        "build/window/tt_3p30V_25C", "build/window/ss_3p00V_125C"]


def test_window_prints_each_finished_run(project, capsys, monkeypatch):
    monkeypatch.setenv("STAND_IN_DELAY", "0.02")
    code, out, _ = command(capsys, "--signed-off-only", "--corners", "ss_3p00V_125C",
                           "--low", "-0.75", "--high", "0.75")
    assert code == 0
    progress = [line.split(",")[0] for line in out.splitlines() if " runs, " in line]
    assert progress == [f"window: {k}/21 runs" for k in range(1, 22)]
    assert "window: 21/21 runs, ss_3p00V_125C_cadd_0.75f_tr_50n" in out


def test_window_passes_jobs(project, capsys):
    _, calls = project
    code, _, _ = command(capsys, "--signed-off-only", "--jobs", "3")
    assert code == 0
    assert all(call[call.index("-j") + 1] == "3" for call in calls_of(calls))


def test_refused_configuration_does_not_read_earlier_values(project, capsys):
    root, _ = project
    assert command(capsys, "--signed-off-only", "--corners", "ss_3p00V_125C")[0] == 0
    config = root / "signoff" / "bogus.toml"
    config.write_text((root / "signoff" / "andorcheck.toml").read_text() + "bogus_key = 1\n")
    code, out, err = command(capsys, "--signed-off-only", "--corners", "ss_3p00V_125C",
                             "--config", str(config))
    refused(code, out, err, f"signoff sim {config} at ss_3p00V_125C exited with 2: "
                            "SIGNOFF ERROR: unknown setting bogus_key")
    assert "window: -0.50" not in out


def test_failed_run_quotes_signoff(project, capsys, monkeypatch):
    monkeypatch.setenv("STAND_IN_MODE", "fault")
    code, out, err = command(capsys, "--signed-off-only", "--corners", "ss_3p00V_125C")
    refused(code, out, err, "has no pipeline_match at ss_3p00V_125C, cadd -1.25 fF, T 5n: "
                            "pipeline ss_3p00V_125C cadd=-1.25f tr=5n: ngspice: doAnalyses: "
                            "TRAN:  Timestep too small")


def test_signoff_that_writes_no_values_fails(project, capsys, monkeypatch):
    root, _ = project
    assert command(capsys, "--signed-off-only", "--corners", "ss_3p00V_125C")[0] == 0
    monkeypatch.setenv("STAND_IN_MODE", "silent")
    code, out, err = command(capsys, "--signed-off-only", "--corners", "ss_3p00V_125C")
    refused(code, out, err, "signoff sim signoff/andorcheck.toml at ss_3p00V_125C wrote no "
                            "build/window/ss_3p00V_125C/spec/values.csv (exit 0)")


@pytest.mark.parametrize("args, message", [
    (["--low", "1", "--high", "-1"], "--low 1 fF must be below --high -1 fF"),
    (["--corners", "nocorner"], "--corners: no [[corner]] named 'nocorner' in "
                                "signoff/andorcheck.toml or signoff/andorcheck.limits.toml; "
                                "there are tt_3p30V_25C, ss_3p00V_125C"),
    (["--corners", "nocorner", "--low", "1", "--high", "-1"], "--low 1 fF must be below"),
    (["--corners", "tt_3p30V_25C,"], "--corners: no [[corner]] named ''"),
    (["--low", "x"], "--low: unreadable value 'x'"),
    (["--high", "1.1"], "--high 1.1 fF is not --low -1.25 fF plus whole steps"),
    (["--jobs", "0"], "--jobs: 0 is not a count of simulations"),
    (["--jobs", "two"], "--jobs: unreadable value 'two'"),
    (["--config", "signoff/absent.toml"], "cannot read signoff/absent.toml"),
])
def test_command_line_refused_before_any_run(project, capsys, args, message):
    _, calls = project
    code, out, err = command(capsys, "--signed-off-only", *args)
    refused(code, out, err, message)
    assert calls_of(calls) == []


def test_missing_include_is_named(project, capsys):
    root, calls = project
    (root / "signoff" / "andorcheck.limits.toml").unlink()
    code, out, err = command(capsys, "--signed-off-only")
    refused(code, out, err, "cannot read signoff/andorcheck.limits.toml, included by "
                            "signoff/andorcheck.toml")
    assert calls_of(calls) == []


def test_missing_netlist_is_found_before_the_sweep(project, capsys):
    _, calls = project
    code, out, err = command(capsys, "--netlist", "build/extracted/absent.spice")
    refused(code, out, err, "no extracted netlist build/extracted/absent.spice")
    assert calls_of(calls) == []


def test_signoff_not_on_path(project, capsys, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    code, out, err = command(capsys, "--signed-off-only")
    refused(code, out, err, "signoff is not on PATH")
