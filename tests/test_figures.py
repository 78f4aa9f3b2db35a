import copy
from pathlib import Path

import pytest

from andorcheck import figures, liberty
from andorcheck.figures import BOUNDS, FigureError

ROOT = Path(__file__).resolve().parents[1]


def static_result():
    table = [[1.0, 2.0], [3.0, 4.0]]
    return {
        "cell": "hv_inv", "corner": "tt_3p30V_25C", "inputs": ["A"], "functions": {"Y": "!A"},
        "transitions_ns": [0.1, 1.0], "loads_ff": [5.0, 20.0],
        "leakage": [{"state": {"A": 0}, "watt": 4e-13}, {"state": {"A": 1}, "watt": 9e-13}],
        "capacitance_ff": {"A": {"rise": 6.0, "fall": 5.0}},
        "arcs": [{"output": "Y", "pin": "A", "sense": "negative_unate",
                  **{name: copy.deepcopy(table) for name in figures.TABLE_KINDS}}],
    }


def clocked_result():
    result = static_result()
    result.update(cell="ierl_hv_buf", inputs=["A", "A_N", "PC", "PCN"],
                  clocked={"clock": "PC", "gate": "PCN", "data": ["A", "A_N"],
                           "outputs": ["X", "X_N"]},
                  leakage=[{"clock": clock, "item": item, "watt": 1e-12}
                           for clock in (0, 1) for item in (0, 1)],
                  capacitance_ff={pin: {"rise": 6.0, "fall": 5.0}
                                  for pin in ("A", "A_N", "PC", "PCN")},
                  constraint_clock_ns=[4.0, 16.0], constraint_data_ns=[1.0, 4.0],
                  constraints={name: [[1.0, 2.0], [-1.0, -2.0]]
                               for name in ("setup_rise", "setup_fall", "hold_rise",
                                            "hold_fall")})
    for arc in result["arcs"]:
        arc.update(output="X", pin="PC", sense="positive_unate")
    return result


# bounds

@pytest.mark.parametrize("kind", sorted(BOUNDS))
def test_bounds_stated(kind):
    bound = BOUNDS[kind]
    assert bound.low < bound.high
    assert bound.low_reason and bound.high_reason and bound.unit


@pytest.mark.parametrize("kind", sorted(BOUNDS))
def test_bound_low_end(kind):
    bound = BOUNDS[kind]
    step = (bound.high - bound.low) * 1e-9
    figures.check_figure(kind, bound.low, "case")
    figures.check_figure(kind, bound.low + step, "case")
    with pytest.raises(FigureError, match=f"case: {kind} .* is below"):
        figures.check_figure(kind, bound.low - step, "case")


@pytest.mark.parametrize("kind", sorted(BOUNDS))
def test_bound_high_end(kind):
    bound = BOUNDS[kind]
    step = (bound.high - bound.low) * 1e-9
    figures.check_figure(kind, bound.high, "case")
    figures.check_figure(kind, bound.high - step, "case")
    with pytest.raises(FigureError, match=f"case: {kind} .* is above"):
        figures.check_figure(kind, bound.high + step, "case")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf"), "1", None])
def test_figure_not_a_number(value):
    with pytest.raises(FigureError):
        figures.check_figure("delay", value, "case")


def test_results_inside():
    figures.check_figures(static_result())
    figures.check_figures(clocked_result())


# a result that lost a section fails

def _without_leakage(result):
    result["leakage"] = []


def _without_capacitance(result):
    del result["capacitance_ff"]


def _without_one_capacitance(result):
    del result["capacitance_ff"]["A"]


def _without_arcs(result):
    result["arcs"] = []


def _without_constraint(result):
    del result["constraints"]["hold_fall"]


@pytest.mark.parametrize("make, cut, message", [
    (static_result, _without_leakage, "no leakage state"),
    (static_result, _without_capacitance, "no capacitance of A"),
    (clocked_result, _without_one_capacitance, "no capacitance of A"),
    (static_result, _without_arcs, "inputs but no arc"),
    (clocked_result, _without_arcs, "inputs but no arc"),
    (clocked_result, _without_constraint, "not setup and hold of both edges"),
])
def test_missing_section_fails(make, cut, message):
    result = make()
    cut(result)
    with pytest.raises(FigureError, match=message):
        figures.check_figures(result)


def test_cell_without_inputs_needs_no_arc():
    result = static_result()
    result.update(cell="hv_tap", inputs=[], functions={}, arcs=[], capacitance_ff={},
                  leakage=[{"state": {}, "watt": 0.0}])
    figures.check_figures(result)


# a figure outside names the cell, the arc and the grid point

@pytest.mark.parametrize("table, row, column, value, point", [
    ("cell_fall", 1, 0, -60.0, "1 ns, 5 fF"),
    ("cell_rise", 0, 1, 150.0, "0.1 ns, 20 fF"),
    ("rise_transition", 1, 1, 0.0, "1 ns, 20 fF"),
    ("fall_transition", 0, 0, 250.0, "0.1 ns, 5 fF"),
    ("rise_energy", 0, 1, -2000.0, "0.1 ns, 20 fF"),
    ("fall_energy", 1, 0, 5e5, "1 ns, 5 fF"),
])
def test_table_figure_outside(table, row, column, value, point):
    result = static_result()
    result["arcs"][0][table][row][column] = value
    with pytest.raises(FigureError) as found:
        figures.check_figures(result)
    message = str(found.value)
    assert message.startswith(f"hv_inv at tt_3p30V_25C, {table} of A to Y at {point}: ")


def test_garbled_capacitance_outside():
    # 5 F read from a garbled extracted netlist
    result = static_result()
    result["capacitance_ff"]["A"]["fall"] = 5.00594e15
    with pytest.raises(FigureError, match="hv_inv at tt_3p30V_25C, fall capacitance of A: "):
        figures.check_figures(result)


@pytest.mark.parametrize("watt", [-1e-15, 2e-6])
def test_leakage_outside(watt):
    result = static_result()
    result["leakage"][1]["watt"] = watt
    with pytest.raises(FigureError, match="leakage in state A=1: "):
        figures.check_figures(result)
    result = clocked_result()
    result["leakage"][2]["watt"] = watt
    with pytest.raises(FigureError, match="leakage in state PC=1 item 0: "):
        figures.check_figures(result)


@pytest.mark.parametrize("value", [-150.0, 150.0])
def test_constraint_outside(value):
    result = clocked_result()
    result["constraints"]["hold_fall"][0][1] = value
    with pytest.raises(FigureError) as found:
        figures.check_figures(result)
    assert str(found.value).startswith(
        "ierl_hv_buf at tt_3p30V_25C, hold_fall to PC at PC 4 ns, input 4 ns: ")


def test_table_shape_refused():
    result = static_result()
    result["arcs"][0]["cell_rise"] = [[1.0, 2.0]]
    with pytest.raises(FigureError, match="does not fit"):
        figures.check_figures(result)


# today's libraries lie inside the bounds

def liberty_figures(path):
    top = liberty.parse(path.read_text())
    for cell in top.find("cell"):
        for leakage in cell.find("leakage_power"):
            yield "leakage", leakage.number("value") * 1e-12
        for pin in cell.find("pin"):
            if "rise_capacitance" in pin.attributes:
                for name in ("rise_capacitance", "fall_capacitance"):
                    yield "capacitance", pin.number(name) * 1e3
            for timing in pin.find("timing"):
                for table in timing.groups:
                    kind = ("constraint" if table.kind.endswith("constraint") else
                            "delay" if table.kind.startswith("cell_") else "transition")
                    for row in liberty.table(table)[2]:
                        yield from ((kind, value) for value in row)
            for power in pin.find("internal_power"):
                for table in power.groups:
                    for row in liberty.table(table)[2]:
                        yield from (("energy", value * 1e3) for value in row)


@pytest.mark.parametrize("name", ["andorcheck_tt_3p30V_25C.lib", "andorcheck_ss_3p00V_125C.lib"])
def test_committed_liberty_inside(name):
    kinds = set()
    for kind, value in liberty_figures(ROOT / "lib" / name):
        figures.check_figure(kind, value, name)
        kinds.add(kind)
    assert kinds == set(BOUNDS)
