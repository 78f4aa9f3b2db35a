"""thresholds and bounds of characterised figures"""

import math
from dataclasses import dataclass

# thresholds in percent of the supply
INPUT_THRESHOLD = 50
OUTPUT_THRESHOLD = 50
SLEW_LOWER = 20
SLEW_UPPER = 80

SUPPLIES = ("VDD", "VSS")


class FigureError(ValueError):
    pass


def ramp_ns(transition):
    return transition / ((SLEW_UPPER - SLEW_LOWER) / 100)


def check_indices(transitions, loads):
    for name, values in (("transition", transitions), ("load", loads)):
        if len(values) < 2:
            raise FigureError(f"the {name} index needs at least two points")
        if any(value <= 0 for value in values):
            raise FigureError(f"the {name} index must be positive: {list(values)}")
        if any(b <= a for a, b in zip(values, values[1:])):
            raise FigureError(f"the {name} index must rise: {list(values)}")


@dataclass(frozen=True)
class Bound:
    low: float
    low_reason: str
    high: float
    high_reason: str
    unit: str


# bounds for 3.3 V thick-oxide cells on loads of 1 to 40 fF and transitions of 0.1 to 60 ns,
# whose slowest ramp lasts 100 ns
BOUNDS = {
    "capacitance": Bound(
        0.1, "well below the least thick-oxide gate (0.3 by 0.4 um, about 0.6 fF), which every "
        "input drives",
        200.0, "five times the greatest load of the index, beyond what the library's loads "
        "describe", "fF"),
    "delay": Bound(
        -50.0, "an output moves no earlier than its input starts to ramp, at most 50 ns before "
        "the input's 50% point",
        100.0, "50 ns of input ramp after its 50% point, then 50 ns in which 1.3 uA, far less "
        "than any thick-oxide device conducts, takes 40 fF to half of 3.3 V", "ns"),
    "transition": Bound(
        0.001, "a thick-oxide device driving only its own drain (0.6 fF and 0.5 mA per um) "
        "needs 2 ps for 60% of 3.3 V",
        200.0, "the slowest input ramp, then 100 ns in which 0.8 uA swings 40 fF by 60% of "
        "3.3 V", "ns"),
    "energy": Bound(
        -1100.0, "the supply takes back at most the charge held on the load and the cell's "
        "own nodes, less than 100 fF at 3.3 V",
        330000.0, "3.3 V at 1 mA, more than any device of the library conducts, over the "
        "slowest ramp", "fJ"),
    "leakage": Bound(
        0.0, "a cell at rest draws power and gives none back",
        1e-6, "0.3 uA at 3.3 V, a thousandth of what a conducting device passes, so above it "
        "a cell has a path between its rails", "W"),
    "constraint": Bound(
        -100.0, "an offset of more than one ramp of PC at 60 ns lies in another cycle",
        100.0, "an offset of more than one ramp of PC at 60 ns lies in another cycle", "ns"),
}

TABLE_KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
               "fall_transition": "transition", "rise_energy": "energy",
               "fall_energy": "energy"}


def check_figure(kind, value, where):
    bound = BOUNDS[kind]
    if not isinstance(value, (int, float)) or math.isnan(value):
        raise FigureError(f"{where}: {kind} {value!r} is not a number")
    if value < bound.low:
        raise FigureError(f"{where}: {kind} {value:g} {bound.unit} is below {bound.low:g} "
                          f"{bound.unit}, {bound.low_reason}")
    if value > bound.high:
        raise FigureError(f"{where}: {kind} {value:g} {bound.unit} is above {bound.high:g} "
                          f"{bound.unit}, {bound.high_reason}")


def _check_table(kind, table, rows, columns, where, point):
    if len(table) != len(rows) or any(len(row) != len(columns) for row in table):
        raise FigureError(f"{where}: table does not fit {len(rows)} by {len(columns)}")
    for row, first in zip(table, rows):
        for value, second in zip(row, columns):
            check_figure(kind, value, f"{where} at {point(first, second)}")


def _leakage_state(result, entry):
    if "clocked" in result:
        return f"{result['clocked']['clock']}={entry['clock']} item {entry['item']}"
    return " ".join(f"{name}={value}" for name, value in entry["state"].items()) or "no inputs"


def check_figures(result):
    cell = f"{result['cell']} at {result['corner']}"
    transitions, loads = result["transitions_ns"], result["loads_ff"]

    # every section present, so that a result that lost one cannot pass
    if not result["leakage"]:
        raise FigureError(f"{cell}: no leakage state")
    missing = [pin for pin in result["inputs"] if pin not in (result.get("capacitance_ff") or {})]
    if missing:
        raise FigureError(f"{cell}: no capacitance of {', '.join(missing)}")
    if result["inputs"] and not result["arcs"]:
        raise FigureError(f"{cell}: inputs but no arc")
    if "clocked" in result and len(result.get("constraints") or {}) != 4:
        raise FigureError(f"{cell}: constraints {sorted(result.get('constraints') or {})}, "
                          "not setup and hold of both edges")

    # leakage and capacitance
    for entry in result["leakage"]:
        check_figure("leakage", entry["watt"],
                     f"{cell}, leakage in state {_leakage_state(result, entry)}")
    for pin, capacitance in (result.get("capacitance_ff") or {}).items():
        for edge in ("rise", "fall"):
            check_figure("capacitance", capacitance[edge], f"{cell}, {edge} capacitance of {pin}")

    # arcs
    for arc in result["arcs"]:
        for table, kind in TABLE_KINDS.items():
            _check_table(kind, arc[table], transitions, loads,
                         f"{cell}, {table} of {arc['pin']} to {arc['output']}",
                         lambda transition, load: f"{transition:g} ns, {load:g} fF")

    # constraints
    if "clocked" in result:
        clock = result["clocked"]["clock"]
        for name, table in result["constraints"].items():
            _check_table("constraint", table, result["constraint_clock_ns"],
                         result["constraint_data_ns"], f"{cell}, {name} to {clock}",
                         lambda first, second: f"{clock} {first:g} ns, input {second:g} ns")
