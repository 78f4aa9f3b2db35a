"""The characterisation of ierl_hv_buf against a second simulation of two of its points, with
a deck written here and measured by ngspice's own meas statements, and its setup and hold
against the pipeline bench's own search."""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from andorcheck import characterise, clocked, logic, stagebench
from support import jobs

ROOT = Path(__file__).resolve().parents[1]
CELL = "ierl_hv_buf"
CORNER = "tt_3p30V_25C"
VDD = 3.3
ITEMS = (0, 1, 1, 0, 0, 1, 0)
DATA_RAMP = 1.0 / 0.6

# agreement of the characteriser's figures with ngspice's meas
DELAY_AGREEMENT_NS = 0.005
RELATIVE_AGREEMENT = 0.02
ENERGY_AGREEMENT_FJ = 1.0


def result(corner=CORNER):
    path = ROOT / "build" / "characterise" / corner / f"{CELL}.json"
    if not path.is_file():
        pytest.fail(f"no {path}; make characterise writes it")
    return json.loads(path.read_text())


def netlist():
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if not path.is_file():
        pytest.fail(f"no {path}; make characterise writes it")
    return path


ARRIVALS = ("pipeline", "early")
TOP = 1.0


def period(ramp, top):
    return (2 + top) * ramp


def clock_points(ramp, top, cycles):
    """Rise, top and fall of every cycle, from 0 V."""
    points = [(0.0, 0.0)]
    for n in range(cycles):
        start = period(ramp, top) * n
        points += [(start + ramp, VDD), (start + (1 + top) * ramp, VDD),
                   (start + period(ramp, top), 0.0)]
    return points


def arrival_time(ramp, top, arrival, n):
    """Item n arrives at the middle of cycle n - 1's fall, or early, at the middle of its top."""
    start = period(ramp, top) * (n - 1)
    if arrival == "pipeline":
        return start + (1.5 + top) * ramp
    return start + (1 + top / 2) * ramp


def data_points(ramp, top, arrival):
    points = [(0.0, VDD * ITEMS[0])]
    for n in range(1, len(ITEMS)):
        if ITEMS[n] != ITEMS[n - 1]:
            middle = arrival_time(ramp, top, arrival, n)
            points += [(middle - DATA_RAMP / 2, VDD * ITEMS[n - 1]),
                       (middle + DATA_RAMP / 2, VDD * ITEMS[n])]
    return points


def pwl(points, invert=False):
    return "pwl(" + " ".join(f"{t:.6g}n {VDD - v if invert else v:.6g}" for t, v in points) + ")"


def second_run(folder, transition, load, arrival, measures):
    ramp = transition / 0.6
    title = f"{CELL} second simulation at {transition:g} ns and {load:g} fF, {arrival} arrival"
    return simulate(folder, title, ramp, load, len(ITEMS), data_points(ramp, TOP, arrival),
                    measures(ramp, TOP, arrival))


def simulate(folder, title, ramp, load, cycles, data, measures, clock=None):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
    clock = clock or clock_points(ramp, TOP, cycles)
    stop = max(period(ramp, TOP) * cycles, clock[-1][0]) + ramp / 10
    lines = [
        f"* {title}",
        f".lib {kit}/ngspice/models/cornerMOShv.lib mos_tt",
        ".temp 25",
        f".include {netlist()}",
        f"xdut a a_n x x_n pc pcn vdd 0 {CELL}",
        f"vvdd vdd 0 {VDD}",
        f"vpc pc 0 {pwl(clock)}",
        f"vpcn pcn 0 {pwl(clock, invert=True)}",
        f"va a 0 {pwl(data)}",
        f"va_n a_n 0 {pwl(data, invert=True)}",
        f"cx x 0 {load:g}f",
        f"cxn x_n 0 {load:g}f",
        ".option method=gear",
        f".tran {ramp / 400:.5g}n {stop:.6g}n 0 {ramp / 400:.5g}n",
        ".control",
        "run",
        *measures,
        ".endc",
        ".end",
        "",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(characterise.spiceinit())
    (folder / "deck.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.e]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def cycles_of(output):
    return [n for n in range(1, len(ITEMS)) if ITEMS[n] == (1 if output == "x" else 0)]


def edge_count(output, n):
    """The number of the output's rise in cycle n, counting from the start."""
    return sum(1 for k in range(n + 1) if ITEMS[k] == (1 if output == "x" else 0))


def delay_measures(ramp, top, arrival):
    lines = []
    for output in ("x", "x_n"):
        for n in cycles_of(output):
            edge = edge_count(output, n)
            start = period(ramp, top) * n
            middle, end = start + (1 + top / 2) * ramp, start + period(ramp, top)
            for sense in ("rise", "fall"):
                lines.append(f"meas tran d{sense}_{output}_{n} trig v(pc) val={VDD / 2} "
                             f"{sense}={n + 1} targ v({output}) val={VDD / 2} {sense}={edge}")
            lines.append(f"meas tran qrise_{output}_{n} integ i(vvdd) from={start:.6g}n "
                         f"to={middle:.6g}n")
            lines.append(f"meas tran qfall_{output}_{n} integ i(vvdd) from={middle:.6g}n "
                         f"to={end:.6g}n")
    return lines


def charge_measures(ramp, top, arrival):
    lines = []
    for n in range(1, len(ITEMS)):
        start = period(ramp, top) * n
        middle = start + (1 + top / 2) * ramp
        output = "x" if ITEMS[n] else "x_n"
        lines.append(f"meas tran qpc_{n} integ i(vpc) from={start:.6g}n to={middle:.6g}n")
        lines.append(f"meas tran top_{n} find v({output}) at={middle:.6g}n")
        if ITEMS[n] != ITEMS[n - 1]:
            edge = arrival_time(ramp, top, arrival, n)
            lines.append(f"meas tran qa_{n} integ i(va) from={edge - DATA_RAMP:.6g}n "
                         f"to={edge + DATA_RAMP:.6g}n")
    return lines


def mean_of_histories(by_run):
    """The mean of the flips' mean and the repeats' mean, over the cycles of both runs."""
    means = []
    for flip in (True, False):
        values = [value for by_cycle in by_run for n, value in by_cycle.items()
                  if (ITEMS[n] != ITEMS[n - 1]) == flip]
        means.append(sum(values) / len(values))
    return sum(means) / 2


def close(own, second, absolute):
    return abs(own - second) <= max(absolute, RELATIVE_AGREEMENT * abs(second))


def test_delays_and_energy_at_one_point(tmp_path):
    found = result()
    transition, load = 8.0, 20.0
    row, column = found["transitions_ns"].index(transition), found["loads_ff"].index(load)
    runs = [second_run(tmp_path / arrival, transition, load, arrival, delay_measures)
            for arrival in ARRIVALS]
    for arc in found["arcs"]:
        output = arc["output"].lower()
        cycles = cycles_of(output)
        for table, sense in (("cell_rise", "rise"), ("cell_fall", "fall")):
            second = max(values[f"d{sense}_{output}_{n}"] for values in runs for n in cycles)
            assert close(arc[table][row][column], second * 1e9, DELAY_AGREEMENT_NS), \
                (output, table, arc[table][row][column], second * 1e9)
        for table, sense in (("rise_energy", "rise"), ("fall_energy", "fall")):
            second = mean_of_histories([{n: -VDD * values[f"q{sense}_{output}_{n}"] * 1e15
                                         for n in cycles} for values in runs])
            assert close(arc[table][row][column], second, ENERGY_AGREEMENT_FJ), \
                (output, table, arc[table][row][column], second)


@pytest.mark.parametrize("corner", ["tt_3p30V_25C", "ss_3p00V_125C"])
def test_every_point_takes_an_early_item(corner):
    """The latch model lets an item arrive at any time while PCN is low."""
    assert result(corner)["early_arrival_faults"] == []


def test_pin_capacitances_at_one_point(tmp_path):
    found = result()
    runs = [second_run(tmp_path / arrival, 4.0, 1.0, arrival, charge_measures)
            for arrival in ARRIVALS]
    repeats = [n for n in range(1, len(ITEMS)) if ITEMS[n] == ITEMS[n - 1]]
    clock = max(-values[f"qpc_{n}"] * 1e15 - 1.0 * values[f"top_{n}"]
                for values in runs for n in repeats) / VDD
    assert close(found["capacitance_ff"]["PC"]["rise"], clock, 0.1)
    changes = [n for n in range(1, len(ITEMS)) if ITEMS[n] != ITEMS[n - 1]]
    rise = max(-values[f"qa_{n}"] * 1e15 for values in runs for n in changes if ITEMS[n]) / VDD
    fall = max(values[f"qa_{n}"] * 1e15 for values in runs for n in changes
               if not ITEMS[n]) / VDD
    assert close(found["capacitance_ff"]["A"]["rise"], rise, 0.05)
    assert close(found["capacitance_ff"]["A"]["fall"], fall, 0.05)


# setup and hold

CONSTRAINT_POINT = (4.0, 1.0)
PIPELINE_RAMP_NS = 20.0
BENCH_AGREEMENT = 0.1


def trial_data(kind, ramp, data_ramp, offset):
    """Items, and the input's pwl, of a rising A timed against PC's 50% rise of cycle 2."""
    rise_middle = 2 * period(ramp, TOP) + ramp / 2
    if kind == "setup":
        items = (0, 0, 1, 1)
        edges = [(rise_middle - offset, 1)]
    else:
        items = (1, 1, 0, 1)
        edges = [(period(ramp, TOP) + (1 + TOP / 2) * ramp, 0), (rise_middle + offset, 1)]
    points, value = [(0.0, VDD * items[0])], items[0]
    for time, new in edges:
        points += [(time - data_ramp / 2, VDD * value), (time + data_ramp / 2, VDD * new)]
        value = new
    return items, points


def trial_works(folder, kind, offset):
    transition, data_transition = CONSTRAINT_POINT
    ramp, data_ramp = transition / 0.6, data_transition / 0.6
    items, data = trial_data(kind, ramp, data_ramp, offset)
    measures = []
    for n in range(1, len(items)):
        top = period(ramp, TOP) * n + (1 + TOP / 2) * ramp
        trough = period(ramp, TOP) * (n + 1)
        for output in ("x", "x_n"):
            measures.append(f"meas tran top_{output}_{n} find v({output}) at={top:.6g}n")
            measures.append(f"meas tran trough_{output}_{n} find v({output}) at={trough:.6g}n")
    values = simulate(folder, f"{CELL} {kind} trial at {offset:.4g} ns", ramp,
                      clocked.CONSTRAINT_LOAD_FF[kind], len(items), data, measures)
    for n in range(1, len(items)):
        true, false = ("x", "x_n") if items[n] else ("x_n", "x")
        if values[f"top_{true}_{n}"] < 0.9 * VDD or values[f"top_{false}_{n}"] > 0.1 * VDD:
            return False
        if max(values[f"trough_x_{n}"], values[f"trough_x_n_{n}"]) > 0.1 * VDD:
            return False
    return True


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraint_at_one_point(kind, tmp_path):
    found = result()
    offset = found["constraints"][f"{kind}_rise"][0][0]
    assert (found["constraint_clock_ns"][0], found["constraint_data_ns"][0]) == CONSTRAINT_POINT
    assert trial_works(tmp_path / "at", kind, offset)
    assert not trial_works(tmp_path / "short", kind, offset - 2 * clocked.SEARCH_RESOLUTION_NS)


def test_setup_and_hold_against_the_pipeline_bench(tmp_path, monkeypatch):
    """The bench times the input's 50% crossing against the start of PC's sinusoidal rise, so
    its figures are moved by half a ramp to PC's 50%. Its input returns to 0 V where the
    characteriser's takes the other value, and its ramps are sinusoids, so the two agree to a
    tenth of the ramp. Both searches run with the bench's load."""
    monkeypatch.setattr(clocked, "CONSTRAINT_LOAD_FF",
                        {kind: float(stagebench.LOAD.rstrip("f")) for kind in ("setup", "hold")})
    ramp = PIPELINE_RAMP_NS
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
    header = tmp_path / "header.sp"
    header.write_text(f".lib {kit}/ngspice/models/cornerMOShv.lib mos_tt\n.temp 25\n")
    setting = stagebench.Setting(tmp_path / "bench", header, netlist(), VDD, ramp * 1e-9)
    bench = stagebench.constraints(setting)
    # setup is counted before the start of PC's rise and hold after it
    bench_setup = bench["setup_ns"] + ramp / 2
    bench_hold = bench["hold_ns"] - ramp / 2

    # a sinusoidal ramp passes 20% to 80% of its swing in 0.41 of its length
    transition = 0.41 * ramp
    base = characterise.Characteriser(tmp_path / "characterise", jobs())
    stages = clocked.ClockedCharacteriser(base)
    corner = characterise.corners()[CORNER]
    stage = logic.CLOCKED[CELL]
    ports = characterise.subckt_ports(netlist(), CELL)
    searches = [(CELL, ports, stage, corner, netlist(), tmp_path / "characterise", kind, sense,
                 transition, transition)
                for kind in ("setup", "hold") for sense in ("rise", "fall")]
    setup_rise, setup_fall, hold_rise, hold_fall = stages._parallel(stages.constraint, searches)
    own_setup, own_hold = max(setup_rise, setup_fall), max(hold_rise, hold_fall)
    assert abs(own_setup - bench_setup) <= BENCH_AGREEMENT * ramp, (own_setup, bench_setup)
    assert abs(own_hold - bench_hold) <= BENCH_AGREEMENT * ramp, (own_hold, bench_hold)


# dwell at 0 V

DWELL_ITEMS = (0, 0, 1, 1, 0, 1)
DWELL_RAMP_NS = 5.0


def dwell_works(folder, dwell, ramp=DWELL_RAMP_NS):
    """A run in the manner of signoff's logic check: straight ramps of PC, held at 0 V and at
    VDD for dwell ns each, 2 fF loads, and each item arriving at the middle of the fall
    before."""
    cycle = 3 * ramp + 2 * dwell
    clock = [(0.0, 0.0)]
    for n in range(len(DWELL_ITEMS)):
        start = n * cycle + dwell
        clock += [(start, 0.0), (start + ramp, VDD), (start + 2 * ramp + dwell, VDD),
                  (start + 3 * ramp + dwell, 0.0)]
    data, value = [(0.0, VDD * DWELL_ITEMS[0])], DWELL_ITEMS[0]
    for n in range(1, len(DWELL_ITEMS)):
        if DWELL_ITEMS[n] != value:
            middle = (n - 1) * cycle + 2 * dwell + 2.5 * ramp
            data += [(middle - DATA_RAMP / 2, VDD * value), (middle + DATA_RAMP / 2,
                                                              VDD * DWELL_ITEMS[n])]
            value = DWELL_ITEMS[n]
    measures = []
    for n in range(1, len(DWELL_ITEMS)):
        top = n * cycle + dwell + 1.5 * ramp + dwell / 2
        measures += [f"meas tran top_x_{n} find v(x) at={top:.6g}n",
                     f"meas tran top_x_n_{n} find v(x_n) at={top:.6g}n"]
    values = simulate(folder, f"{CELL} on {ramp:g} ns ramps, {dwell:g} ns at each rail", ramp, 2.0,
                      len(DWELL_ITEMS), data, measures, clock)
    return all(values[f"top_{'x' if item else 'x_n'}_{n}"] >= 0.9 * VDD
               for n, item in enumerate(DWELL_ITEMS) if n > 0)


def test_stage_flips_after_a_dwell(tmp_path):
    """The stage flips without a dwell and after 100 ns at each rail. Without MN13 and MN14 it
    lost the flip after such a dwell."""
    assert dwell_works(tmp_path / "none", 0.0)
    assert dwell_works(tmp_path / "long", 100.0)


def test_stage_needs_slow_edges(tmp_path):
    """Edges of 0.2 ns with 23.3 ns at each rail, as signoff's logic check drives the cell at
    the step that it takes from the Liberty, are too fast for the inputs to act before PCN has
    fallen."""
    assert not dwell_works(tmp_path / "fast", 23.3, ramp=0.2)
