import pytest

from andorcheck import window
from andorcheck.window import WindowError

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

    def run(cell, netlist, corners, ramps, folder, cadd_ff=0.0):
        if cadd_ff < 0:
            raise sweep.SweepError("1 of 30 runs failed, first: time step too small")
        return [(corner, ramp, {"mismatches": 0, "residual_pct": 9.99 if cadd_ff else 10.01})
                for corner in corners for ramp in ramps]

    monkeypatch.setattr(sweep, "run", run)
    passes = window.beyond_passes(tmp_path / "cell.spice", tmp_path)
    assert passes(-0.25) is False
    assert "time step too small" in capsys.readouterr().out
    assert passes(0.25) is True
    assert passes(0.0) is False
