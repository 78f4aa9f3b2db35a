"""Characterises the static cells on their extracted netlists with ngspice."""

import argparse
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import logic

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "andorcheck.limits.toml"

TRANSITIONS_NS = (0.1, 1.0, 5.0, 20.0, 60.0)
LOADS_FF = (1.0, 5.0, 10.0, 20.0, 40.0)

# thresholds in percent of the supply
INPUT_THRESHOLD = 50
OUTPUT_THRESHOLD = 50
SLEW_LOWER = 20
SLEW_UPPER = 80

# input pin capacitance is taken at this point of the tables
CAPACITANCE_POINT = (1.0, 5.0)

SETTLE_NS = 10.0
FIRST_EDGE_NS = 2.0
SETTLED_SHARE = 0.01
SEED = 1
SUPPLIES = ("VDD", "VSS")


def cores():
    return len(os.sched_getaffinity(0))


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """The signed-off corners, read from the locked limits file."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read corners from {path}: {error}") from error
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                          float(entry["temp"]))
        except KeyError as error:
            raise CharacteriseError(f"{path}: corner without {error}") from error
    if not found:
        raise CharacteriseError(f"{path} names no corner")
    return found


def check_indices(transitions, loads):
    for name, values in (("transition", transitions), ("load", loads)):
        if len(values) < 2:
            raise CharacteriseError(f"the {name} index needs at least two points")
        if any(value <= 0 for value in values):
            raise CharacteriseError(f"the {name} index must be positive: {list(values)}")
        if any(b <= a for a, b in zip(values, values[1:])):
            raise CharacteriseError(f"the {name} index must rise: {list(values)}")


# netlist

def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from error


def subckt_ports(netlist, cell):
    joined = re.sub(r"\n\+", " ", _read(netlist))
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{netlist} holds no subcircuit {cell}")


def lef_area(lef, cell):
    match = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;",
                      _read(lef), re.S)
    if not match:
        raise CharacteriseError(f"{lef} gives no SIZE for {cell}")
    return float(match.group(1)) * float(match.group(2))


# decks

def header(corner, netlist):
    return "\n".join([
        f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/models/"
        f"cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".option seed={SEED}",
        f".include {Path(netlist).resolve()}",
    ])


def instance(cell, ports):
    return f"xdut {' '.join(port.lower() for port in ports)} {cell}"


def _ramp_ns(transition):
    return transition / ((SLEW_UPPER - SLEW_LOWER) / 100)


def edge_times(transition):
    """Start of the input's first and second edge, and the end of the run, in ns."""
    half = 2 * _ramp_ns(transition) + SETTLE_NS
    first = FIRST_EDGE_NS
    return first, first + half, first + 2 * half


def arc_deck(cell, ports, corner, netlist, arc, side, transition, load):
    """One input pulse, rising then falling, into a load; each half ends settled."""
    vdd = corner.vdd
    ramp = _ramp_ns(transition)
    first, second, end = edge_times(transition)
    pin, out = arc.pin.lower(), arc.output.lower()
    output_first = "rise" if arc.sense == "positive_unate" else "fall"
    output_second = "fall" if output_first == "rise" else "rise"
    middle_in = vdd * INPUT_THRESHOLD / 100
    middle_out = vdd * OUTPUT_THRESHOLD / 100
    low, high = vdd * SLEW_LOWER / 100, vdd * SLEW_UPPER / 100
    lines = [
        f"* {cell} {arc.pin} to {arc.output} at {corner.name}, {transition:g} ns, {load:g} fF",
        header(corner, netlist),
        instance(cell, ports),
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        f"v{pin} {pin} 0 pwl(0 0 {first:g}n 0 {first + ramp:g}n {vdd:g} {second:g}n {vdd:g} "
        f"{second + ramp:g}n 0 {end:g}n 0)",
    ]
    for name, value in side:
        lines.append(f"v{name.lower()} {name.lower()} 0 {vdd * value:g}")
    lines.append(f"cload {out} 0 {load:g}f")
    step = min(ramp / 40, 0.05)
    lines.append(f".tran {step:g}n {end:g}n 0 {step:g}n")

    def delay(name, output_edge, input_edge):
        return (f"meas tran {name} trig v({pin}) val={middle_in:g} {input_edge}=1 "
                f"targ v({out}) val={middle_out:g} {output_edge}=1")

    def slew(name, edge):
        start, stop = (low, high) if edge == "rise" else (high, low)
        return (f"meas tran {name} trig v({out}) val={start:g} {edge}=1 "
                f"targ v({out}) val={stop:g} {edge}=1")

    lines += [
        ".control",
        "run",
        delay(f"delay_{output_first}", output_first, "rise"),
        delay(f"delay_{output_second}", output_second, "fall"),
        slew(f"slew_{output_first}", output_first),
        slew(f"slew_{output_second}", output_second),
        f"meas tran charge_vdd_1 integ i(vvdd) from={first:g}n to={second:g}n",
        f"meas tran charge_vdd_2 integ i(vvdd) from={second:g}n to={end:g}n",
        f"meas tran charge_pin_1 integ i(v{pin}) from={first:g}n to={second:g}n",
        f"meas tran charge_pin_2 integ i(v{pin}) from={second:g}n to={end:g}n",
        f"meas tran out_1 find v({out}) at={second - 0.01:g}n",
        f"meas tran out_2 find v({out}) at={end - 0.01:g}n",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


ARC_MEASURES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "charge_vdd_1",
                "charge_vdd_2", "charge_pin_1", "charge_pin_2", "out_1", "out_2")


def leakage_deck(cell, ports, corner, netlist, state):
    vdd = corner.vdd
    lines = [
        f"* {cell} leakage at {corner.name}, "
        + (" ".join(f"{name}={value}" for name, value in state) or "no inputs"),
        header(corner, netlist),
        instance(cell, ports),
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
    ]
    for name, value in state:
        lines.append(f"v{name.lower()} {name.lower()} 0 {vdd * value:g}")
    lines += [
        ".control",
        "op",
        f"let leakage = -{vdd:g} * i(vvdd)",
        "print leakage",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# runs

MEASURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.I)


def parse_measures(text, names):
    values = {}
    for line in text.splitlines():
        if re.match(r"^\s*error", line, re.I):
            raise CharacteriseError(f"ngspice: {line.strip()}")
        match = MEASURE.match(line)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacteriseError(f"ngspice printed no {', '.join(missing)}")
    return values


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    return _read(kit) + "\nset num_threads=1\n"


def run(deck, folder, names, init):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                capture_output=True, text=True)
    except OSError as error:
        raise CharacteriseError(f"cannot start ngspice: {error}") from error
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CharacteriseError(f"ngspice failed in {folder} (exit {result.returncode})")
    try:
        return parse_measures(result.stdout, names)
    except CharacteriseError as error:
        raise CharacteriseError(f"{folder}: {error}") from error


# results

def _check_shapes(tables):
    if not tables:
        raise CharacteriseError("no table to choose from")
    shapes = {tuple(len(row) for row in table) for table in tables}
    if len(shapes) != 1:
        raise CharacteriseError(f"tables of different shapes: {sorted(shapes)}")


def slowest(tables):
    """Pointwise greatest of several equal-sized tables."""
    _check_shapes(tables)
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


def greatest_capacitance(samples):
    """Largest rise and fall capacitance over the side states, each on its own."""
    if not samples:
        raise CharacteriseError("no capacitance sample")
    if any(value <= 0 for sample in samples for value in sample):
        raise CharacteriseError(f"capacitance must be positive: {samples}")
    return {"rise": max(sample[0] for sample in samples),
            "fall": max(sample[1] for sample in samples)}


def internal_energy(charge, vdd, load_ff, charges_load, leakage_w, window_ns):
    """Energy in fJ drawn from VDD over one edge, less leakage and the load's CV2."""
    energy = -charge * vdd * 1e15
    energy -= leakage_w * window_ns * 1e-9 * 1e15
    if charges_load:
        energy -= load_ff * vdd * vdd
    return energy


def check_settled(values, vdd, first_high, where):
    for name, high in (("out_1", first_high), ("out_2", not first_high)):
        target = vdd if high else 0.0
        if abs(values[name] - target) > SETTLED_SHARE * vdd:
            raise CharacteriseError(f"{where}: output at {values[name]:.3f} V has not settled "
                                    f"to {target:g} V before the next edge")


class Characteriser:

    def __init__(self, out, jobs, transitions=TRANSITIONS_NS, loads=LOADS_FF):
        check_indices(transitions, loads)
        self.out = Path(out)
        self.jobs = jobs
        self.transitions = tuple(transitions)
        self.loads = tuple(loads)
        self.init = spiceinit()
        self.runs = 0

    def _run_all(self, tasks):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            results = list(pool.map(lambda task: run(*task, self.init), tasks))
        self.runs += len(tasks)
        return results

    def cell(self, cell, corner, netlist, lef, inputs, functions):
        ports = subckt_ports(netlist, cell)
        for name in SUPPLIES + tuple(inputs) + tuple(functions):
            if name not in ports:
                raise CharacteriseError(f"{netlist}: {cell} has no port {name}")
        folder = self.out / corner.name / cell
        shutil.rmtree(folder, ignore_errors=True)
        runs_before = self.runs
        result = {"cell": cell, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                  "area_um2": round(lef_area(lef, cell), 6), "inputs": list(inputs),
                  "functions": dict(functions), "transitions_ns": list(self.transitions),
                  "loads_ff": list(self.loads), "arcs": [], "leakage": [], "capacitance_ff": {}}

        # leakage
        states = [tuple(zip(inputs, bits))
                  for bits in itertools.product((0, 1), repeat=len(inputs))]
        tasks = [(leakage_deck(cell, ports, corner, netlist, state),
                  folder / ("leakage_" + ("_".join(f"{n}{v}" for n, v in state) or "none")),
                  ("leakage",)) for state in states]
        for state, values in zip(states, self._run_all(tasks)):
            if values["leakage"] < 0:
                raise CharacteriseError(f"{cell} at {corner.name}: negative leakage in state "
                                        f"{dict(state)}")
            result["leakage"].append({"state": dict(state), "watt": values["leakage"]})
        leakage_of = {tuple(sorted(entry["state"].items())): entry["watt"]
                      for entry in result["leakage"]}

        # arcs
        arcs = [arc for output, text in functions.items()
                for arc in logic.arcs((output, text), inputs)]
        points = [(t, c) for t in self.transitions for c in self.loads]
        if CAPACITANCE_POINT not in points:
            raise CharacteriseError(f"the capacitance point {CAPACITANCE_POINT} is off the grid")
        capacitance = {}
        tasks = []
        for arc in arcs:
            for side in arc.side_states:
                for transition, load in points:
                    name = (f"{arc.pin}_{arc.output}_"
                            + "".join(f"{n}{v}" for n, v in side)
                            + f"_{transition:g}ns_{load:g}fF")
                    tasks.append((arc_deck(cell, ports, corner, netlist, arc, side, transition,
                                           load), folder / name, ARC_MEASURES))
        values = iter(self._run_all(tasks))
        for arc in arcs:
            per_side = []
            for side in arc.side_states:
                chunk = [next(values) for _ in points]
                per_side.append(self._tables(cell, corner, arc, side, points, chunk, leakage_of,
                                             capacitance))
            entry = {"output": arc.output, "pin": arc.pin, "sense": arc.sense,
                     "sides": [{"state": dict(side), **tables}
                               for side, tables in zip(arc.side_states, per_side)]}
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                entry[table] = slowest([side[table] for side in per_side])
            for table in ("rise_energy", "fall_energy"):
                entry[table] = _mean_table([side[table] for side in per_side])
            result["arcs"].append(entry)
        for pin in inputs:
            if pin not in capacitance:
                raise CharacteriseError(f"{cell}: input {pin} has no arc, so no capacitance")
            result["capacitance_ff"][pin] = greatest_capacitance(capacitance[pin])
        result["runs"] = self.runs - runs_before
        return result

    def _tables(self, cell, corner, arc, side, points, values, leakage_of, capacitance):
        vdd = corner.vdd
        rows = len(self.transitions)
        columns = len(self.loads)
        tables = {name: [[0.0] * columns for _ in range(rows)]
                  for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                               "rise_energy", "fall_energy")}
        output_first = "rise" if arc.sense == "positive_unate" else "fall"
        for (transition, load), measured in zip(points, values):
            row, column = self.transitions.index(transition), self.loads.index(load)
            where = f"{cell} {arc.pin} at {corner.name}, {transition:g} ns, {load:g} fF"
            check_settled(measured, vdd, output_first == "rise", where)
            tables["cell_rise"][row][column] = measured["delay_rise"] * 1e9
            tables["cell_fall"][row][column] = measured["delay_fall"] * 1e9
            for edge in ("rise", "fall"):
                slew = measured[f"slew_{edge}"] * 1e9
                if slew <= 0:
                    raise CharacteriseError(f"{where}: output {edge} slew is not positive")
                tables[f"{edge}_transition"][row][column] = slew
            first, second, end = edge_times(transition)
            before = dict(side)
            low = leakage_of[tuple(sorted({**before, arc.pin: 0}.items()))]
            high = leakage_of[tuple(sorted({**before, arc.pin: 1}.items()))]
            leakage = (low + high) / 2
            for window, charge_name, edge in ((second - first, "charge_vdd_1", output_first),
                                              (end - second, "charge_vdd_2",
                                               "fall" if output_first == "rise" else "rise")):
                tables[f"{edge}_energy"][row][column] = internal_energy(
                    measured[charge_name], vdd, load, edge == "rise", leakage, window)
            if (transition, load) == CAPACITANCE_POINT:
                rise = -measured["charge_pin_1"] / vdd * 1e15
                fall = measured["charge_pin_2"] / vdd * 1e15
                capacitance.setdefault(arc.pin, []).append((rise, fall))
        return tables


def _mean_table(tables):
    _check_shapes(tables)
    return [[sum(values) / len(values) for values in zip(*rows)] for rows in zip(*tables)]


def main(argv=None):
    from . import cdl, liberty

    parser = argparse.ArgumentParser(prog="python3 -m andorcheck.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".", help="project folder holding cells/")
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=cores(),
                        help="parallel ngspice runs (default: the cores this process may use)")
    args = parser.parse_args(argv)
    root, out = Path(args.root), Path(args.out)
    found = corners()
    characteriser = Characteriser(out / "characterise", args.jobs)
    from .clocked import ClockedCharacteriser
    stages = ClockedCharacteriser(characteriser)
    for cell in args.cells:
        if cell not in logic.FUNCTIONS and cell not in logic.CLOCKED:
            raise CharacteriseError(f"no function is given for {cell}")
    by_corner = {}
    for corner in found.values():
        start, runs = time.monotonic(), characteriser.runs
        results = []
        for cell in args.cells:
            subckt = cdl.read(root / "cells" / f"{cell}.cdl", cell)
            netlist = out / "extracted" / f"{cell}.spice"
            lef = out / "lef" / f"{cell}.lef"
            if cell in logic.CLOCKED:
                result = stages.cell(cell, logic.CLOCKED[cell], corner, netlist, lef)
            else:
                inputs = [port for port in subckt.ports
                          if subckt.directions.get(port) == "INPUT"]
                result = characteriser.cell(cell, corner, netlist, lef, inputs,
                                            logic.FUNCTIONS[cell])
            result["ports"] = subckt.ports
            path = out / "characterise" / corner.name / f"{cell}.json"
            path.write_text(json.dumps(result, indent=1) + "\n")
            print(f"{corner.name}: {cell} characterised in {result['runs']} ngspice runs")
            results.append(result)
        by_corner[corner.name] = results
        print(f"{corner.name}: {characteriser.runs - runs} ngspice runs in "
              f"{time.monotonic() - start:.1f} s on {args.jobs} jobs")

    (out / "lib").mkdir(parents=True, exist_ok=True)
    for corner in found.values():
        path = out / "lib" / f"{liberty.library_name(corner.name)}.lib"
        path.write_text(liberty.library_text(corner, by_corner[corner.name],
                                             "build/extracted/*.spice"))
        print(f"wrote {path}")
    (out / "verilog").mkdir(parents=True, exist_ok=True)
    source = f"andorcheck/logic.py and lib/{liberty.library_name(liberty.SPECIFY_CORNER)}.lib"
    for result in by_corner[liberty.SPECIFY_CORNER]:
        path = out / "verilog" / f"{result['cell']}.v"
        path.write_text(liberty.verilog_text(result, result["ports"], source))
        print(f"wrote {path}")
    print(f"characterised {len(args.cells)} cells at {len(found)} corners: "
          f"{characteriser.runs} ngspice runs")
    return 0


if __name__ == "__main__":
    # run the package's copy of this module, since andorcheck.clocked raises its errors
    from andorcheck import characterise
    try:
        sys.exit(characterise.main())
    except (characterise.CharacteriseError, ValueError) as error:
        sys.exit(f"characterise: {error}")
