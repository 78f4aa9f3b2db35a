import argparse
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cdl, figures, liberty, logic
from .figures import (INPUT_THRESHOLD, OUTPUT_THRESHOLD, SLEW_LOWER, SLEW_UPPER, SUPPLIES,
                      ramp_ns)

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "andorcheck.limits.toml"

TRANSITIONS_NS = (0.1, 1.0, 5.0, 20.0, 60.0)
LOADS_FF = (1.0, 5.0, 10.0, 20.0, 40.0)

# input pin capacitance is taken at this point of the tables
CAPACITANCE_POINT = (1.0, 5.0)

SETTLE_NS = 10.0
FIRST_EDGE_NS = 2.0
SETTLED_SHARE = 0.01
SEED = 1

# results of one run are gathered here and moved into place once the whole run has succeeded
PARTIAL = "characterise.partial"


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


def _read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not text"
        raise CharacteriseError(f"cannot read {path}: {reason}") from None


# corners

CORNER_KEYS = {"name": str, "process": str, "vdd": float, "temp": float}


def _typed(value, kind):
    if kind is float:
        return isinstance(value, (int, float)) and not isinstance(value, bool)
    return isinstance(value, kind) and value != ""


def corners(path=LIMITS):
    text = _read(path)
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    entries = table.get("corner", [])
    if not isinstance(entries, list):
        raise CharacteriseError(f"{path}: corner is not a list of [[corner]] tables")
    found = {}
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise CharacteriseError(f"{path}: corner number {number} is not a table")
        name = entry.get("name", f"number {number}")
        for key, kind in CORNER_KEYS.items():
            if key not in entry:
                raise CharacteriseError(f"{path}: corner {name} has no {key}")
            if not _typed(entry[key], kind):
                what = "a number" if kind is float else "a name"
                raise CharacteriseError(f"{path}: corner {name} key {key} = {entry[key]!r} "
                                        f"is not {what}")
        if entry["vdd"] <= 0:
            raise CharacteriseError(f"{path}: corner {name} key vdd = {entry['vdd']!r} is not "
                                    "above 0 V")
        found[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    if not found:
        raise CharacteriseError(f"{path} names no corner")
    return found


# netlist

# a number and an optional scale, as Magic writes them. ngspice would read 5X as 5 and drop
# the X
SPICE_NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?"
                          r"(?:meg|mil|[tgkmunpfa])?", re.I)
VALUE_ELEMENTS = "CRL"


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def _check_values(netlist, number, words):
    element = words[0]
    if element[0].upper() in VALUE_ELEMENTS:
        if len(words) < 4:
            raise CharacteriseError(f"{netlist}:{number}: {element} has no value")
        values = [words[3]] + [word.split("=", 1)[1] for word in words[4:] if "=" in word]
    else:
        if len(words) < 3:
            raise CharacteriseError(f"{netlist}:{number}: {element} is cut short")
        values = [word.split("=", 1)[1] for word in words[1:] if "=" in word]
    for value in values:
        if not SPICE_NUMBER.fullmatch(value):
            raise CharacteriseError(f"{netlist}:{number}: {element} has a garbled value "
                                    f"{value!r}")


def subckt_ports(netlist, cell):
    """ports of the cell, after its subcircuit is checked through to its .ends"""
    lines = _logical_lines(_read(netlist))
    ports = None
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) >= 2 and words[1] == cell:
                ports = words[2:]
            continue
        if keyword == ".ends":
            if len(words) > 1 and words[1] != cell:
                raise CharacteriseError(f"{netlist}:{number}: .ends {words[1]} closes {cell}")
            return ports
        if keyword.startswith("."):
            raise CharacteriseError(f"{netlist}:{number}: {words[0]} inside {cell}")
        _check_values(netlist, number, words)
    if ports is None:
        raise CharacteriseError(f"{netlist} holds no subcircuit {cell}")
    last = lines[-1][0] if lines else 0
    raise CharacteriseError(f"{netlist}:{last}: {cell} has no .ends, so the netlist is cut "
                            "short")


def lef_area(lef, cell):
    match = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;",
                      _read(lef), re.S)
    if not match:
        raise CharacteriseError(f"{lef} gives no SIZE for {cell}")
    return float(match.group(1)) * float(match.group(2))


# decks

def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def models():
    return kit() / "models" / "cornerMOShv.lib"


def header(corner, netlist):
    return "\n".join([
        f".lib {models()} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".option seed={SEED}",
        f".include {Path(netlist).resolve()}",
    ])


def instance(cell, ports):
    return f"xdut {' '.join(port.lower() for port in ports)} {cell}"


def edge_times(transition):
    """start of the first and second input edge, and the end of the run (ns)"""
    half = 2 * ramp_ns(transition) + SETTLE_NS
    first = FIRST_EDGE_NS
    return first, first + half, first + 2 * half


def arc_deck(cell, ports, corner, netlist, arc, side, transition, load):
    vdd = corner.vdd
    ramp = ramp_ns(transition)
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
    return _read(kit() / ".spiceinit") + "\nset num_threads=1\n"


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
        cause = next((line.strip() for line in (result.stdout + result.stderr).splitlines()
                      if re.match(r"^\s*error", line, re.I)), "see run.log")
        raise CharacteriseError(f"ngspice failed in {folder} (exit {result.returncode}): "
                                f"{cause}")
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
    _check_shapes(tables)
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


def greatest_capacitance(samples):
    if not samples:
        raise CharacteriseError("no capacitance sample")
    if any(value <= 0 for sample in samples for value in sample):
        raise CharacteriseError(f"capacitance must be positive: {samples}")
    return {"rise": max(sample[0] for sample in samples),
            "fall": max(sample[1] for sample in samples)}


def internal_energy(charge, vdd, load_ff, charges_load, leakage_w, window_ns):
    """fJ drawn from VDD over one edge, less leakage and the load's CV2"""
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
        figures.check_indices(transitions, loads)
        self.out = Path(out)
        self.jobs = jobs
        self.transitions = tuple(transitions)
        self.loads = tuple(loads)
        self.init = spiceinit()
        self.runs = 0
        self.lock = threading.Lock()
        self.label, self.done, self.total = "", 0, 0

    def start(self, label, total):
        self.label, self.done, self.total = label, 0, total

    def finished(self):
        with self.lock:
            self.runs += 1
            self.done += 1
            print(f"  {self.label}: {self.done}/{self.total} ngspice runs", flush=True)

    def _run_one(self, deck, folder, names):
        values = run(deck, folder, names, self.init)
        self.finished()
        return values

    def _run_all(self, tasks):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(lambda task: self._run_one(*task), tasks))

    def cell(self, cell, corner, netlist, lef, inputs, functions):
        ports = subckt_ports(netlist, cell)
        check_ports(netlist, cell, ports, SUPPLIES + tuple(inputs) + tuple(functions))
        folder = self.out / corner.name / cell
        shutil.rmtree(folder, ignore_errors=True)
        runs_before = self.runs
        result = {"cell": cell, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                  "area_um2": round(lef_area(lef, cell), 6), "inputs": list(inputs),
                  "functions": dict(functions), "transitions_ns": list(self.transitions),
                  "loads_ff": list(self.loads), "arcs": [], "leakage": [], "capacitance_ff": {}}

        states = [tuple(zip(inputs, bits))
                  for bits in itertools.product((0, 1), repeat=len(inputs))]
        arcs = [arc for output, text in functions.items()
                for arc in logic.arcs((output, text), inputs)]
        points = [(t, c) for t in self.transitions for c in self.loads]
        if CAPACITANCE_POINT not in points:
            raise CharacteriseError(f"the capacitance point {CAPACITANCE_POINT} is off the grid")
        self.start(f"{corner.name} {cell}", len(states) + len(points) * sum(
            len(arc.side_states) for arc in arcs))

        # leakage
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


# inputs and outputs

def check_ports(netlist, cell, ports, names):
    for name in names:
        if name not in ports:
            raise CharacteriseError(f"{netlist}: {cell} has no port {name}")


def read_cdl(path, cell):
    try:
        return cdl.read(path, cell)
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror}") from None
    except (cdl.CdlError, UnicodeDecodeError) as error:
        message = str(error)
        raise CharacteriseError(message if str(path) in message else f"{path}: {message}") \
            from None


def cell_inputs(subckt):
    return [port for port in subckt.ports if subckt.directions.get(port) == "INPUT"]


def check_inputs(root, out, cell):
    if cell not in logic.FUNCTIONS and cell not in logic.CLOCKED:
        raise CharacteriseError(f"no function is given for {cell}")
    subckt = read_cdl(root / "cells" / f"{cell}.cdl", cell)
    netlist = out / "extracted" / f"{cell}.spice"
    lef = out / "lef" / f"{cell}.lef"
    if cell in logic.CLOCKED:
        stage = logic.CLOCKED[cell]
        names = SUPPLIES + (stage.clock, stage.gate) + tuple(stage.data) + tuple(stage.outputs)
    else:
        names = SUPPLIES + tuple(cell_inputs(subckt)) + tuple(logic.FUNCTIONS[cell])
    check_ports(netlist, cell, subckt_ports(netlist, cell), names)
    lef_area(lef, cell)
    return subckt, netlist, lef


def check_kit():
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on the PATH")
    if not models().is_file():
        raise CharacteriseError(f"cannot read {models()}: no such file")
    spiceinit()


def prepare(out, corner_names):
    """a fresh partial folder, once every folder that results go to takes a file"""
    for folder in [out] + [out / "characterise" / name for name in corner_names] + [
            out / "lib", out / "verilog"]:
        if folder.exists() and not folder.is_dir():
            raise CharacteriseError(f"cannot write in {folder}: not a folder")
        try:
            folder.mkdir(parents=True, exist_ok=True)
            with tempfile.TemporaryFile(dir=folder):
                pass
        except OSError as error:
            raise CharacteriseError(f"cannot write in {folder}: {error.strerror}") from None
    partial = out / PARTIAL
    try:
        if partial.is_dir() and not partial.is_symlink():
            shutil.rmtree(partial)
        elif partial.exists() or partial.is_symlink():
            partial.unlink()
        partial.mkdir()
    except OSError as error:
        raise CharacteriseError(f"cannot clear {partial}: {error.strerror}") from None
    return partial


def install(partial, out, names):
    """moves each result into place, then drops what it replaced"""
    replaced = partial / "replaced"
    replaced.mkdir()
    for number, name in enumerate(names):
        target = out / name
        try:
            if target.exists() or target.is_symlink():
                target.rename(replaced / str(number))
            (partial / name).rename(target)
        except OSError as error:
            raise CharacteriseError(f"cannot move {partial / name} to {target}: "
                                    f"{error.strerror}") from None
    shutil.rmtree(partial, ignore_errors=True)


def main(argv=None):
    from .clocked import ClockedCharacteriser

    parser = argparse.ArgumentParser(prog="python3 -m andorcheck.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".", help="project folder holding cells/")
    parser.add_argument("--out", default="build",
                        help="build folder, from whose extracted/ and lef/ the netlists and "
                        "abstracts are read, and to whose characterise/, lib/ and verilog/ "
                        "the results go")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file naming the corners")
    parser.add_argument("--jobs", type=int, default=cores(),
                        help="parallel ngspice runs (default: the cores this process may use)")
    args = parser.parse_args(argv)
    root, out = Path(args.root), Path(args.out)
    if args.jobs < 1:
        raise CharacteriseError(f"--jobs {args.jobs} is below 1")

    # corners, kit and inputs
    found = corners(args.limits)
    if liberty.SPECIFY_CORNER not in found:
        raise CharacteriseError(f"{args.limits} has no corner {liberty.SPECIFY_CORNER}, at "
                                "which the Verilog delays are taken")
    check_kit()
    cells = {cell: check_inputs(root, out, cell) for cell in args.cells}
    partial = prepare(out, found)

    # runs
    characteriser = Characteriser(partial / "characterise", args.jobs)
    stages = ClockedCharacteriser(characteriser)
    by_corner = {}
    moves = []
    for corner in found.values():
        start, runs = time.monotonic(), characteriser.runs
        results = []
        for cell, (subckt, netlist, lef) in cells.items():
            if cell in logic.CLOCKED:
                result = stages.cell(cell, logic.CLOCKED[cell], corner, netlist, lef)
            else:
                result = characteriser.cell(cell, corner, netlist, lef, cell_inputs(subckt),
                                            logic.FUNCTIONS[cell])
            figures.check_figures(result)
            result["ports"] = subckt.ports
            name = Path("characterise", corner.name, f"{cell}.json")
            (partial / name).write_text(json.dumps(result, indent=1) + "\n")
            moves += [Path("characterise", corner.name, cell), name]
            print(f"{corner.name}: {cell} characterised in {result['runs']} ngspice runs",
                  flush=True)
            results.append(result)
        by_corner[corner.name] = results
        print(f"{corner.name}: {characteriser.runs - runs} ngspice runs in "
              f"{time.monotonic() - start:.1f} s on {args.jobs} jobs", flush=True)

    # liberty and verilog
    (partial / "lib").mkdir()
    for corner in found.values():
        name = Path("lib", f"{liberty.library_name(corner.name)}.lib")
        (partial / name).write_text(liberty.library_text(corner, by_corner[corner.name],
                                                         "build/extracted/*.spice"))
        moves.append(name)
    (partial / "verilog").mkdir()
    source = f"andorcheck/logic.py and lib/{liberty.library_name(liberty.SPECIFY_CORNER)}.lib"
    for result in by_corner[liberty.SPECIFY_CORNER]:
        name = Path("verilog", f"{result['cell']}.v")
        (partial / name).write_text(liberty.verilog_text(result, result["ports"], source))
        moves.append(name)

    install(partial, out, moves)
    for name in moves:
        if name.parts[0] != "characterise":
            print(f"wrote {out / name}")
    print(f"characterised {len(cells)} cells at {len(found)} corners: "
          f"{characteriser.runs} ngspice runs")
    return 0


if __name__ == "__main__":
    # run the package's copy of this module, since andorcheck.clocked raises its errors
    from andorcheck import characterise
    try:
        sys.exit(characterise.main())
    except (characterise.CharacteriseError, ValueError, OSError) as error:
        sys.exit(f"characterise: {error}")
