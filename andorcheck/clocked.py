import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import characterise as char
from . import pipeline
from .figures import (INPUT_THRESHOLD, OUTPUT_THRESHOLD, SLEW_LOWER, SLEW_UPPER, SUPPLIES,
                      check_indices, ramp_ns)
from .stagebench import bisect_shift as bisect

# transition index of PC (ns). A sinusoidal ramp of length T has a 20% to 80% time of 0.41 T,
# so 4 ns stands for T of about 10 ns and 60 ns for about 150 ns. At 2 ns the stage at ss
# leaves a 40 fF load above 20% of VDD at the trough, so the index starts at 4 ns
CLOCK_TRANSITIONS_NS = (4.0, 8.0, 16.0, 32.0, 60.0)

# input pair in the arc runs
DATA_TRANSITION_NS = 1.0

# constraint tables: PC transition, then the input pair's transition (ns)
CONSTRAINT_CLOCK_NS = (4.0, 16.0)
CONSTRAINT_DATA_NS = (1.0, 4.0)
# constraints are bisected until the bracket is no wider than this (ns)
SEARCH_RESOLUTION_NS = 0.1
# load on both outputs in the constraint trials. Setup grows with the load and hold as the load
# shrinks (at tt and 4 ns, setup 0.94 to 1.20 ns and hold -0.37 to -0.76 ns from 1 to 40 fF), so
# hold is taken at the least load of the index and setup at the max_capacitance of X and X_N.
# That is the pipeline's 20 fF, because at ss and 4 ns the stage leaves 40 fF above 10% of VDD
# at the trough
CONSTRAINT_LOAD_FF = {"setup": 20.0, "hold": 1.0}
MAX_CAPACITANCE_FF = CONSTRAINT_LOAD_FF["setup"]

# items of the arc runs. Item 0 starts from power-up and is not measured, and each output then
# rises once after a flip and once after a repeat
ARC_ITEMS = (0, 1, 1, 0, 0, 1, 0)

# pin capacitances are taken from the arc run at this PC transition (ns) and load (fF)
CAPACITANCE_POINT = (4.0, 1.0)

# time steps in one ramp of PC: arc runs, and constraint trials, which judge only levels. At
# 100 steps a hold trial at tt, 4 ns and 1 ns still worked 0.1 ns shorter than at 200, 400
# and 800, which agree
ARC_STEPS = 400
TRIAL_STEPS = 200

# a stage works when its true output is above 90% of VDD at the middle of the top and both
# outputs are below 10% of VDD at the trough
HIGH = pipeline.HIGH
RESIDUAL = 0.1


class ClockedError(char.CharacteriseError):
    pass


@dataclass(frozen=True)
class Clocking:
    """straight ramps of PC with no dwell at 0 V"""
    ramp: float        # ns
    cycles: int

    @property
    def period(self):
        return 3 * self.ramp

    def rise_start(self, n):
        return n * self.period

    def rise_middle(self, n):
        return self.rise_start(n) + self.ramp / 2

    def top_middle(self, n):
        return self.rise_start(n) + 1.5 * self.ramp

    def fall_middle(self, n):
        return self.rise_start(n) + 2.5 * self.ramp

    def trough(self, n):
        return self.rise_start(n + 1)

    @property
    def stop(self):
        """a tenth of a ramp past the last trough"""
        return self.trough(self.cycles - 1) + self.ramp / 10

    def points(self, vdd):
        points = [(0.0, 0.0)]
        for n in range(self.cycles):
            start = self.rise_start(n)
            points += [(start + self.ramp, vdd), (start + 2 * self.ramp, vdd),
                       (start + 3 * self.ramp, 0.0)]
        points.append((self.stop, 0.0))
        return points


def data_points(items, changes, ramp, vdd):
    """pwl of A from items[0] and changes of (50% time in ns, new value)"""
    points = [(0.0, vdd * items[0])]
    value = items[0]
    for time, new in sorted(changes):
        if new == value:
            continue
        start = time - ramp / 2
        if start < points[-1][0]:
            raise ClockedError(f"input changes at {time:g} ns overlap")
        points += [(start, vdd * value), (start + ramp, vdd * new)]
        value = new
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


# arrival of each item in the arc runs: at the middle of the previous cycle's fall, as the
# stage before brings it in a pipeline, or early, at the middle of the previous cycle's top,
# where PCN already holds the inputs off and the next item stands through the whole fall
ARRIVALS = ("pipeline", "early")


def item_changes(items, clocking, arrival="pipeline"):
    if arrival == "pipeline":
        times = [clocking.fall_middle(n - 1) for n in range(1, len(items))]
    elif arrival == "early":
        times = [clocking.top_middle(n - 1) for n in range(1, len(items))]
    else:
        raise ClockedError(f"unknown arrival {arrival}")
    return list(zip(times, items[1:]))


def deck(cell, ports, stage, corner, netlist, clocking, items, changes, data_ramp, load,
         steps=400):
    """one run of the stage, with steps time steps in each ramp of PC"""
    vdd = corner.vdd
    a, a_n = (name.lower() for name in stage.data)
    x, x_n = (name.lower() for name in stage.outputs)
    pc, pcn = stage.clock.lower(), stage.gate.lower()
    data = data_points(items, changes, data_ramp, vdd)
    step = clocking.ramp / steps
    lines = [
        f"* {cell} on straight ramps of PC of {clocking.ramp:.4g} ns, {load:g} fF, "
        f"items {' '.join(str(item) for item in items)}",
        char.header(corner, netlist),
        char.instance(cell, ports),
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        f"vpc {pc} 0 {pwl(clocking.points(vdd))}",
        f"vpcn {pcn} 0 {pwl([(t, vdd - v) for t, v in clocking.points(vdd)])}",
        f"va {a} 0 {pwl(data)}",
        f"va_n {a_n} 0 {pwl([(t, vdd - v) for t, v in data])}",
        f"cx {x} 0 {load:g}f",
        f"cx_n {x_n} 0 {load:g}f",
        ".option method=gear",
        f".tran {step:.4g}n {clocking.stop:.6g}n 0 {step:.4g}n",
        ".control",
        "run",
        f"wrdata wave.txt v({pc}) v({pcn}) v({a}) v({a_n}) v({x}) v({x_n}) "
        "i(vpc) i(vpcn) i(vvdd) i(va) i(va_n)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


WAVE = ("pc", "pcn", "a", "a_n", "x", "x_n", "i_pc", "i_pcn", "i_vdd", "i_a", "i_a_n")


def read_wave(folder):
    try:
        return pipeline.read_wrdata(folder / "wave.txt", WAVE)
    except pipeline.PipelineError as error:
        raise ClockedError(str(error)) from None


def true_output(item):
    return "x" if item else "x_n"


def cycle_faults(wave, clocking, items, vdd, residual=True):
    """cycles from 1 on that miss their item at the top or, with residual, leave an output
    above RESIDUAL at the trough"""
    faults = []
    for n in range(1, len(items)):
        true = true_output(items[n])
        false = true_output(1 - items[n])
        top, trough = clocking.top_middle(n) * 1e-9, clocking.trough(n) * 1e-9
        if wave.at(true, top) < HIGH * vdd or wave.at(false, top) > RESIDUAL * vdd:
            faults.append(n)
        elif residual and max(wave.at("x", trough), wave.at("x_n", trough)) > RESIDUAL * vdd:
            faults.append(n)
    return faults


def _cross(wave, name, level, start, end, rising):
    try:
        return pipeline.crossing(wave, name, level, start * 1e-9, end * 1e-9, rising)
    except pipeline.PipelineError as error:
        raise ClockedError(str(error)) from None


def edge_figures(wave, clocking, n, output, vdd):
    """delays and slews of cycle n in ns"""
    start, middle, end = clocking.rise_start(n), clocking.top_middle(n), clocking.trough(n)
    half = vdd * OUTPUT_THRESHOLD / 100
    low, high = vdd * SLEW_LOWER / 100, vdd * SLEW_UPPER / 100
    clock_half = vdd * INPUT_THRESHOLD / 100
    figures = {}
    for edge, (t0, t1) in (("rise", (start, middle)), ("fall", (middle, end))):
        rising = edge == "rise"
        clock = _cross(wave, "pc", clock_half, t0, t1, rising)
        out = _cross(wave, output, half, t0, t1, rising)
        first = _cross(wave, output, low if rising else high, t0, t1, rising)
        second = _cross(wave, output, high if rising else low, t0, t1, rising)
        figures[f"delay_{edge}"] = (out - clock) * 1e9
        figures[f"slew_{edge}"] = (second - first) * 1e9
    return figures


def vdd_energy(wave, t0, t1, vdd):
    """fJ from VDD between t0 and t1 in ns"""
    current = wave["i_vdd"]
    try:
        return -vdd * wave.integral(lambda i: current[i], t0 * 1e-9, t1 * 1e-9) * 1e15
    except pipeline.PipelineError as error:
        raise ClockedError(str(error)) from None


def charge(wave, name, t0, t1):
    """fC out of the source's positive node into the circuit"""
    current = wave[name]
    try:
        return -wave.integral(lambda i: current[i], t0 * 1e-9, t1 * 1e-9) * 1e15
    except pipeline.PipelineError as error:
        raise ClockedError(str(error)) from None


def arc_figures(wave, clocking, items, vdd, load, leakage_w):
    # the residual after recovery is the pipeline bench's to judge; at the fastest ramps and the
    # greatest loads it exceeds the bench's limit
    faults = cycle_faults(wave, clocking, items, vdd, residual=False)
    if faults:
        raise ClockedError(f"the stage gives wrong outputs in cycles {faults}")
    found = []
    for n in range(1, len(items)):
        output = true_output(items[n])
        figures = edge_figures(wave, clocking, n, output, vdd)
        start, middle, end = clocking.rise_start(n), clocking.top_middle(n), clocking.trough(n)
        # internal energy is drawn from VDD, the supply pin of Liberty. PC and PCN are input pins
        # there, and the energy that they give the stage and its loads is their drivers'
        held = wave.at(output, middle * 1e-9)
        figures["rise_energy"] = (vdd_energy(wave, start, middle, vdd)
                                  - leakage_w * (middle - start) * 1e6)
        figures["fall_energy"] = (vdd_energy(wave, middle, end, vdd)
                                  - leakage_w * (end - middle) * 1e6)
        # the stage's own charge from PC as it rises, and into PCN as PCN rises, less what the
        # loads took
        figures["clock_charge"] = charge(wave, "i_pc", start, middle) - load * held
        figures["gate_charge"] = charge(wave, "i_pcn", middle, end)
        figures["n"] = n
        figures["output"] = output
        figures["history"] = "repeat" if items[n] == items[n - 1] else "flip"
        found.append(figures)
    return found


def input_charges(wave, items, changes, data_ramp):
    """fC drawn by A and A_N over each edge of the pair, with A's new value"""
    found = []
    value = items[0]
    for time, new in sorted(changes):
        if new == value:
            continue
        t0, t1 = time - data_ramp, time + data_ramp
        found.append((new, charge(wave, "i_a", t0, t1), charge(wave, "i_a_n", t0, t1)))
        value = new
    return found


# setup and hold

def constraint_case(kind, sense, clocking, data_ramp, offset):
    """In a setup trial item 2 carries the new value, whose 50% crossing comes offset ns
    before PC's 50% rise of cycle 2. In a hold trial item 2 is the old value, which arrives at
    the middle of the top of cycle 1, where PCN holds the inputs off, and leaves offset ns after
    PC's 50% rise of cycle 2. The sense is that of A's timed edge."""
    new = 1 if sense == "rise" else 0
    old = 1 - new
    if kind == "setup":
        items = (old, old, new, new)
        changes = [(clocking.rise_middle(2) - offset, new)]
    elif kind == "hold":
        items = (new, new, old, new)
        changes = [(clocking.top_middle(1), old), (clocking.rise_middle(2) + offset, new)]
    else:
        raise ClockedError(f"unknown constraint {kind}")
    return items, changes


def search_steps(bracket):
    """steps that narrow a bracket in ns to SEARCH_RESOLUTION_NS"""
    return max(1, math.ceil(math.log2(bracket / SEARCH_RESOLUTION_NS)))


def bad_offset(kind, ramp):
    return -ramp if kind == "setup" else -ramp / 2


def search_trials(kind, ramp):
    """both ends of the bracket, then every bisection step"""
    return 2 + search_steps(ramp - bad_offset(kind, ramp))


def search(passes, ramp, kind):
    """The least offset that still works, to SEARCH_RESOLUTION_NS. An offset of one ramp is the
    stage's own pipeline timing and must work. A setup offset of minus one ramp brings the
    input at the middle of the top, and a hold offset of minus half a ramp takes it away as PC
    starts to rise; both must fail."""
    bad = bad_offset(kind, ramp)
    if not passes(ramp):
        raise ClockedError(f"{kind}: the stage fails with its input at the pipeline's timing")
    if passes(bad):
        raise ClockedError(f"{kind}: the stage still works with the offset at {bad:.4g} ns")
    return bisect(passes, ramp, bad, search_steps(ramp - bad))


def leakage_deck(cell, ports, stage, corner, netlist, state):
    """power from every source with PC at one rail, and X and X_N as the stage holds them"""
    clock, item = state
    vdd = corner.vdd
    a, a_n = (name.lower() for name in stage.data)
    x, x_n = (name.lower() for name in stage.outputs)
    pc, pcn = stage.clock.lower(), stage.gate.lower()
    high = vdd if clock else 0.0
    lines = [
        f"* {cell} leakage at {corner.name}, {stage.clock}={clock} item={item}",
        char.header(corner, netlist),
        char.instance(cell, ports),
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        f"vpc {pc} 0 {high:g}",
        f"vpcn {pcn} 0 {vdd - high:g}",
        f"va {a} 0 {vdd * item:g}",
        f"va_n {a_n} 0 {vdd * (1 - item):g}",
        f".nodeset v({x})={high * item:g} v({x_n})={high * (1 - item):g}",
        ".control",
        "op",
        f"let leakage = -({vdd:g} * i(vvdd) + {high:g} * i(vpc) + {vdd - high:g} * i(vpcn)"
        f" + {vdd * item:g} * i(va) + {vdd * (1 - item):g} * i(va_n))",
        f"let out_x = v({x})",
        f"let out_x_n = v({x_n})",
        "print leakage out_x out_x_n",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


LEAKAGE_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


def check_leakage_state(values, state, vdd, where):
    clock, item = state
    expected = {"out_x": vdd * clock * item, "out_x_n": vdd * clock * (1 - item)}
    for name, level in expected.items():
        if abs(values[name] - level) > RESIDUAL * vdd:
            raise ClockedError(f"{where}: {name[4:].upper()} settles at {values[name]:.3f} V, "
                               f"not {level:g} V")
    if values["leakage"] < 0:
        raise ClockedError(f"{where}: negative leakage")


class ClockedCharacteriser:
    """runs go through the static characteriser, which holds the folder, jobs and count"""

    def __init__(self, base, transitions=CLOCK_TRANSITIONS_NS, loads=char.LOADS_FF):
        check_indices(transitions, loads)
        self.base = base
        self.transitions = tuple(transitions)
        self.loads = tuple(loads)

    def planned_runs(self):
        """exact, since every search takes all of its bisection steps"""
        constraints = sum(search_trials(kind, ramp_ns(clock))
                          for kind in ("setup", "hold") for _ in ("rise", "fall")
                          for clock in CONSTRAINT_CLOCK_NS for _ in CONSTRAINT_DATA_NS)
        return (len(LEAKAGE_STATES) + len(ARRIVALS) * len(self.transitions) * len(self.loads)
                + constraints)

    def _run(self, deck_text, folder, names=()):
        values = char.run(deck_text, folder, names, self.base.init)
        self.base.finished()
        return values

    def _parallel(self, function, jobs):
        with ThreadPoolExecutor(max_workers=self.base.jobs) as pool:
            return list(pool.map(lambda job: function(*job), jobs))

    def cell(self, cell, stage, corner, netlist, lef):
        ports = char.subckt_ports(netlist, cell)
        names = SUPPLIES + (stage.clock, stage.gate) + stage.data + stage.outputs
        for name in names:
            if name not in ports:
                raise ClockedError(f"{netlist}: {cell} has no port {name}")
        folder = self.base.out / corner.name / cell
        shutil.rmtree(folder, ignore_errors=True)
        runs_before = self.base.runs
        self.base.start(f"{corner.name} {cell}", self.planned_runs())
        vdd = corner.vdd
        where = f"{cell} at {corner.name}"
        result = {"cell": cell, "corner": corner.name, "vdd": vdd, "temp": corner.temp,
                  "clocked": {"clock": stage.clock, "gate": stage.gate,
                              "data": list(stage.data), "outputs": list(stage.outputs)},
                  "area_um2": round(char.lef_area(lef, cell), 6),
                  "max_capacitance_ff": MAX_CAPACITANCE_FF,
                  "inputs": list(stage.data) + [stage.clock, stage.gate],
                  "transitions_ns": list(self.transitions), "loads_ff": list(self.loads),
                  "data_transition_ns": DATA_TRANSITION_NS,
                  "constraint_clock_ns": list(CONSTRAINT_CLOCK_NS),
                  "constraint_data_ns": list(CONSTRAINT_DATA_NS)}

        # leakage
        jobs = [(leakage_deck(cell, ports, stage, corner, netlist, state),
                 folder / f"leakage_pc{state[0]}_item{state[1]}",
                 ("leakage", "out_x", "out_x_n")) for state in LEAKAGE_STATES]
        leakage = []
        for state, values in zip(LEAKAGE_STATES, self._parallel(self._run, jobs)):
            check_leakage_state(values, state, vdd,
                                f"{where}, {stage.clock}={state[0]} item {state[1]}")
            leakage.append({"clock": state[0], "item": state[1], "watt": values["leakage"]})
        result["leakage"] = leakage
        mean_leakage = sum(entry["watt"] for entry in leakage) / len(leakage)

        # arcs
        points = [(t, c) for t in self.transitions for c in self.loads]
        if CAPACITANCE_POINT not in points:
            raise ClockedError(f"the capacitance point {CAPACITANCE_POINT} is off the grid")
        data_ramp = ramp_ns(DATA_TRANSITION_NS)
        runs = []
        for transition, load in points:
            clocking = Clocking(ramp_ns(transition), len(ARC_ITEMS))
            for arrival in ARRIVALS:
                changes = item_changes(ARC_ITEMS, clocking, arrival)
                run_folder = folder / f"arc_{transition:g}ns_{load:g}fF_{arrival}"
                runs.append((transition, load, clocking, arrival, changes, run_folder))
        self._parallel(self._run, [
            (deck(cell, ports, stage, corner, netlist, clocking, ARC_ITEMS, changes, data_ramp,
                  load, ARC_STEPS), run_folder)
            for transition, load, clocking, arrival, changes, run_folder in runs])
        tables = {output: {name: [[0.0] * len(self.loads) for _ in self.transitions]
                           for name in TABLES}
                  for output in ("x", "x_n")}
        capacitance = None
        early_faults = []
        for transition, load in points:
            row, column = self.transitions.index(transition), self.loads.index(load)
            here = f"{where}, {stage.clock} {transition:g} ns, {load:g} fF"
            cycles, charges = [], []
            for _, _, clocking, arrival, changes, run_folder in [
                    run for run in runs if run[:2] == (transition, load)]:
                try:
                    wave = read_wave(run_folder)
                    faults = cycle_faults(wave, clocking, ARC_ITEMS, vdd, residual=False)
                    if faults and arrival == "early":
                        early_faults.append({"transition_ns": transition, "load_ff": load,
                                             "cycles": faults})
                        continue
                    cycles += arc_figures(wave, clocking, ARC_ITEMS, vdd, load, mean_leakage)
                    charges += input_charges(wave, ARC_ITEMS, changes, data_ramp)
                except ClockedError as error:
                    raise ClockedError(f"{here}, {arrival} arrival: {error}") from None
            try:
                fill_tables(tables, row, column, cycles)
                if (transition, load) == CAPACITANCE_POINT:
                    capacitance = capacitances(stage, cycles, charges, vdd)
            except ClockedError as error:
                raise ClockedError(f"{here}: {error}") from None
        result["arcs"] = [{"output": stage.outputs[index], "pin": stage.clock,
                           "sense": "positive_unate", **tables[output]}
                          for index, output in enumerate(("x", "x_n"))]
        result["capacitance_ff"] = capacitance
        # points at which an item that arrives early is lost; their tables hold the pipeline's
        # arrival alone
        result["early_arrival_faults"] = early_faults

        # constraints
        jobs = [(cell, ports, stage, corner, netlist, folder, kind, sense, clock, data)
                for kind in ("setup", "hold") for sense in ("rise", "fall")
                for clock in CONSTRAINT_CLOCK_NS for data in CONSTRAINT_DATA_NS]
        offsets = iter(self._parallel(self.constraint, jobs))
        result["constraints"] = {
            f"{kind}_{sense}": [[next(offsets) for _ in CONSTRAINT_DATA_NS]
                                for _ in CONSTRAINT_CLOCK_NS]
            for kind in ("setup", "hold") for sense in ("rise", "fall")}
        result["runs"] = self.base.runs - runs_before
        return result

    def constraint(self, cell, ports, stage, corner, netlist, folder, kind, sense,
                   clock_transition, data_transition):
        """setup or hold of one table entry in ns"""
        clocking = Clocking(ramp_ns(clock_transition), 4)
        data_ramp = ramp_ns(data_transition)
        count = [0]
        name = f"{kind}_{sense}_{clock_transition:g}ns_{data_transition:g}ns"

        def passes(offset):
            count[0] += 1
            items, changes = constraint_case(kind, sense, clocking, data_ramp, offset)
            run_folder = folder / f"{name}_{count[0]:02d}"
            self._run(deck(cell, ports, stage, corner, netlist, clocking, items, changes,
                           data_ramp, CONSTRAINT_LOAD_FF[kind], TRIAL_STEPS), run_folder)
            return not cycle_faults(read_wave(run_folder), clocking, items, corner.vdd)

        try:
            return search(passes, clocking.ramp, kind)
        except ClockedError as error:
            raise ClockedError(f"{cell} at {corner.name}, {name}: {error}") from None


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy",
          "fall_energy")


def fill_tables(tables, row, column, cycles):
    """Delays and slews are those of the slowest cycle. Energies are the mean of the flips'
    mean and the repeats' mean, as random data would weigh them."""
    for output, entry in tables.items():
        mine = [cycle for cycle in cycles if cycle["output"] == output]
        if {cycle["history"] for cycle in mine} != {"flip", "repeat"}:
            raise ClockedError(f"{output} has no flip or no repeat")
        for table, figure in (("cell_rise", "delay_rise"), ("cell_fall", "delay_fall"),
                              ("rise_transition", "slew_rise"),
                              ("fall_transition", "slew_fall")):
            entry[table][row][column] = max(cycle[figure] for cycle in mine)
        for table in ("rise_energy", "fall_energy"):
            means = []
            for history in ("flip", "repeat"):
                values = [cycle[table] for cycle in mine if cycle["history"] == history]
                means.append(sum(values) / len(values))
            entry[table][row][column] = sum(means) / len(means)


def capacitances(stage, cycles, input_charges_fc, vdd):
    """Charge over swing in fF. PC and PCN are taken over the repeated items only, because a
    flip adds the current of the two sides fighting. A and A_N take the greatest edge."""
    repeats = [cycle for cycle in cycles if cycle["history"] == "repeat"]
    if not repeats or not input_charges_fc:
        raise ClockedError("the capacitance run gave no repeated item or no input edge")
    new_values = {new for new, _, _ in input_charges_fc}
    if new_values != {0, 1}:
        raise ClockedError("the capacitance run has no rising or no falling input edge")
    clock = max(cycle["clock_charge"] for cycle in repeats) / vdd
    gate = max(cycle["gate_charge"] for cycle in repeats) / vdd
    # A rises as A_N falls, and the other way round
    true_rise = [a for new, a, _ in input_charges_fc if new == 1]
    true_fall = [-a for new, a, _ in input_charges_fc if new == 0]
    false_rise = [a_n for new, _, a_n in input_charges_fc if new == 0]
    false_fall = [-a_n for new, _, a_n in input_charges_fc if new == 1]
    found = {
        stage.clock: {"rise": clock, "fall": clock},
        stage.gate: {"rise": gate, "fall": gate},
        stage.data[0]: {"rise": max(true_rise) / vdd, "fall": max(true_fall) / vdd},
        stage.data[1]: {"rise": max(false_rise) / vdd, "fall": max(false_fall) / vdd},
    }
    for name, value in found.items():
        if min(value.values()) <= 0:
            raise ClockedError(f"capacitance of {name} is not positive: {value}")
    return found
