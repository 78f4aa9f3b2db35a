import pytest

from andorcheck import characterise as char
from andorcheck import clocked, liberty, logic, pipeline
from andorcheck.characterise import Corner
from andorcheck.clocked import ClockedError, Clocking
from andorcheck.figures import FigureError
from andorcheck.liberty import LibertyError

CORNER = Corner("tt_3p30V_25C", "tt", 3.3, 25.0)
VDD = 3.3
RAMP = 10.0
STAGE = logic.Stage("PC", "PCN", ("A", "A_N"), ("X", "X_N"))
PORTS = ["A", "A_N", "PC", "PCN", "X", "X_N", "VDD", "VSS"]

# supply currents of the synthetic runs (A)
CLOCK_CURRENT = 1e-6
GATE_CURRENT = 0.5e-6
VDD_CURRENT = 0.2e-6


def value(points, t):
    """A pwl (t, v) list at time t, held beyond its ends."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t < t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1] if t >= points[-1][0] else points[0][1]


def waveform(extra=(), **traces):
    """A run sampled at every corner of its pwl traces (ns); missing vectors are zero."""
    times = sorted({t for points in traces.values() for t, _ in points} | set(extra))
    vectors = {name: [value(traces.get(name, [(0.0, 0.0)]), t) for t in times]
               for name in clocked.WAVE}
    return pipeline.Waveform([t * 1e-9 for t in times], vectors)


def stage_wave(clocking, items, top=None, false_top=None, residual=None, delay=0.0,
               length=RAMP):
    """PC on straight ramps and outputs that follow it, each edge delay ns late and length ns
    long. top and false_top map a cycle to the level of its true and false output at the top,
    residual to the level that its true output keeps at the trough."""
    top, false_top, residual = top or {}, false_top or {}, residual or {}
    ramp = clocking.ramp
    outputs = {"x": [(0.0, 0.0)], "x_n": [(0.0, 0.0)]}
    for n, item in enumerate(items):
        start = clocking.rise_start(n)
        for name, points in outputs.items():
            true = name == clocked.true_output(item)
            high = top.get(n, VDD) if true else false_top.get(n, 0.0)
            left = residual.get(n, 0.0) if true else 0.0
            points += [(start + delay, points[-1][1]), (start + delay + length, high),
                       (start + 2 * ramp + delay, high),
                       (start + 2 * ramp + delay + length, left)]
    pc = clocking.points(VDD)
    extra = [clocking.top_middle(n) for n in range(clocking.cycles)]
    return waveform(extra, pc=pc, pcn=[(t, VDD - v) for t, v in pc], **outputs,
                    i_pc=[(0.0, -CLOCK_CURRENT)], i_pcn=[(0.0, -GATE_CURRENT)],
                    i_vdd=[(0.0, -VDD_CURRENT)])


# clocking

def test_ramp_and_points_on_grid():
    assert clocked.ramp_ns(0.6) == pytest.approx(1.0)
    assert clocked.ramp_ns(4.0) == pytest.approx(4.0 / 0.6)
    points = [(t, c) for t in clocked.CLOCK_TRANSITIONS_NS for c in char.LOADS_FF]
    assert clocked.CAPACITANCE_POINT in points
    assert liberty.CLOCK_SPECIFY_POINT in points


def test_clocking_geometry():
    clocking = Clocking(10.0, 2)
    assert clocking.period == 30.0
    assert clocking.rise_start(1) == 30.0
    assert clocking.rise_middle(1) == 35.0
    assert clocking.top_middle(1) == 45.0
    assert clocking.fall_middle(1) == 55.0
    assert clocking.trough(0) == 30.0
    assert clocking.trough(1) == 60.0
    assert clocking.stop == 61.0
    assert clocking.points(3.3) == [(0.0, 0.0), (10.0, 3.3), (20.0, 3.3), (30.0, 0.0),
                                    (40.0, 3.3), (50.0, 3.3), (60.0, 0.0), (61.0, 0.0)]


def test_item_changes_at_previous_fall():
    clocking = Clocking(10.0, 3)
    assert clocked.item_changes((0, 1, 1), clocking) == [(25.0, 1), (55.0, 1)]
    assert clocked.item_changes((1,), clocking) == []


def test_item_changes_early_at_previous_top():
    clocking = Clocking(10.0, 3)
    assert clocked.item_changes((0, 1, 1), clocking, "early") == [(15.0, 1), (45.0, 1)]


def test_item_changes_unknown_arrival():
    with pytest.raises(ClockedError):
        clocked.item_changes((0, 1), Clocking(10.0, 2), "late")


def test_data_points():
    changes = [(25.0, 1), (55.0, 1), (85.0, 0)]
    expected = [(0.0, 0.0), (24.0, 0.0), (26.0, 3.3), (84.0, 3.3), (86.0, 0.0)]
    assert clocked.data_points((0, 1, 1, 0), changes, 2.0, 3.3) == expected
    assert clocked.data_points((0, 1, 1, 0), changes[::-1], 2.0, 3.3) == expected
    assert clocked.data_points((1,), [], 2.0, 3.3) == [(0.0, 3.3)]


def test_data_points_overlap():
    # the first ramp ends at 11 ns, where the second may start
    assert clocked.data_points((0,), [(10.0, 1), (12.0, 0)], 2.0, 3.3) == [
        (0.0, 0.0), (9.0, 0.0), (11.0, 3.3), (11.0, 3.3), (13.0, 0.0)]
    with pytest.raises(ClockedError):
        clocked.data_points((0,), [(10.0, 1), (11.999, 0)], 2.0, 3.3)
    with pytest.raises(ClockedError):
        clocked.data_points((0,), [(11.999, 0), (10.0, 1)], 2.0, 3.3)
    assert clocked.data_points((0,), [(1.0, 1)], 2.0, 3.3)[-1] == (2.0, 3.3)
    with pytest.raises(ClockedError):
        clocked.data_points((0,), [(0.999, 1)], 2.0, 3.3)


def test_pwl():
    assert clocked.pwl([(0.0, 0.0), (1.5, 3.3), (36.6, 0.0)]) == "pwl(0n 0 1.5n 3.3 36.6n 0)"


# decks

def test_deck_sources():
    clocking = Clocking(6.0, 2)
    changes = clocked.item_changes((0, 1), clocking)
    text = clocked.deck("ierl_hv_buf", PORTS, STAGE, CORNER, "hv.spice", clocking, (0, 1),
                        changes, 1.0, 20.0, 400)
    lines = text.splitlines()
    assert "xdut a a_n pc pcn x x_n vdd vss ierl_hv_buf" in lines
    assert "vpc pc 0 pwl(0n 0 6n 3.3 12n 3.3 18n 0 24n 3.3 30n 3.3 36n 0 36.6n 0)" in lines
    assert "vpcn pcn 0 pwl(0n 3.3 6n 0 12n 0 18n 3.3 24n 0 30n 0 36n 3.3 36.6n 3.3)" in lines
    assert "va a 0 pwl(0n 0 14.5n 0 15.5n 3.3)" in lines
    assert "va_n a_n 0 pwl(0n 3.3 14.5n 3.3 15.5n 0)" in lines
    assert "cx x 0 20f" in lines and "cx_n x_n 0 20f" in lines
    assert ".tran 0.015n 36.6n 0 0.015n" in lines


def test_deck_writes_wave_vectors():
    clocking = Clocking(6.0, 2)
    text = clocked.deck("ierl_hv_buf", PORTS, STAGE, CORNER, "hv.spice", clocking, (0, 1),
                        [], 1.0, 20.0)
    (line,) = [line for line in text.splitlines() if line.startswith("wrdata")]
    names = []
    for word in line.split()[2:]:
        kind, node = word[0], word[2:-1]
        names.append(node if kind == "v" else "i_" + node[1:])
    assert tuple(names) == clocked.WAVE


def test_leakage_deck_states():
    lines = clocked.leakage_deck("ierl_hv_buf", PORTS, STAGE, CORNER, "hv.spice",
                                 (1, 0)).splitlines()
    for line in ("vpc pc 0 3.3", "vpcn pcn 0 0", "va a 0 0", "va_n a_n 0 3.3",
                 ".nodeset v(x)=0 v(x_n)=3.3",
                 "let leakage = -(3.3 * i(vvdd) + 3.3 * i(vpc) + 0 * i(vpcn) + 0 * i(va)"
                 " + 3.3 * i(va_n))"):
        assert line in lines
    lines = clocked.leakage_deck("ierl_hv_buf", PORTS, STAGE, CORNER, "hv.spice",
                                 (0, 1)).splitlines()
    for line in ("vpc pc 0 0", "vpcn pcn 0 3.3", "va a 0 3.3", "va_n a_n 0 0",
                 ".nodeset v(x)=0 v(x_n)=0"):
        assert line in lines


# waves

def write_wave(path, rows):
    path.write_text("".join(" ".join(f"{t:g} {v:g}" for v in row) + "\n" for t, row in rows))


def test_read_wave(tmp_path):
    write_wave(tmp_path / "wave.txt", [(t * 1e-9, [t + k for k in range(11)]) for t in range(3)])
    wave = clocked.read_wave(tmp_path)
    assert wave.time == pytest.approx([0.0, 1e-9, 2e-9])
    assert wave["pc"] == [0.0, 1.0, 2.0]
    assert wave["i_a_n"] == [10.0, 11.0, 12.0]


def test_read_wave_missing(tmp_path):
    with pytest.raises(ClockedError):
        clocked.read_wave(tmp_path)


@pytest.mark.parametrize("line", ["3e-9 1 " * 10 + "3e-9", "3e-9 1 " * 10 + "3e-9 x",
                                  "1e-9 1 " * 11, "3e-9 1 " * 10 + "3e-9 nan"])
def test_read_wave_garbled(tmp_path, line):
    write_wave(tmp_path / "wave.txt", [(t * 1e-9, [0.0] * 11) for t in range(3)])
    with open(tmp_path / "wave.txt", "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(ClockedError):
        clocked.read_wave(tmp_path)


# cycle judgement

ITEMS = (0, 1, 1, 0)


def faults(judge_residual=True, **levels):
    clocking = Clocking(RAMP, len(ITEMS))
    wave = stage_wave(clocking, ITEMS, **levels)
    return clocked.cycle_faults(wave, clocking, ITEMS, VDD, judge_residual)


def test_cycle_faults_clean():
    assert faults() == []
    # cycle 0 starts from power-up and is not judged
    assert faults(top={0: 0.0}) == []


def test_cycle_faults_true_output():
    assert faults(top={2: clocked.HIGH * VDD}) == []
    assert faults(top={2: clocked.HIGH * VDD - 1e-3}) == [2]
    assert faults(top={1: 0.0, 3: 0.0}) == [1, 3]


def test_cycle_faults_false_output():
    assert faults(false_top={1: clocked.RESIDUAL * VDD}) == []
    assert faults(false_top={1: clocked.RESIDUAL * VDD + 1e-3}) == [1]
    assert faults(false_top={3: clocked.RESIDUAL * VDD + 1e-3}) == [3]


@pytest.mark.parametrize("n", [1, 3])
def test_cycle_faults_residual(n):
    # X is high in cycle 1 and X_N in cycle 3
    assert faults(residual={n: clocked.RESIDUAL * VDD}) == []
    assert faults(residual={n: clocked.RESIDUAL * VDD + 1e-3}) == [n]
    assert faults(False, residual={n: clocked.RESIDUAL * VDD + 1e-3}) == []


# arc figures

def test_edge_figures():
    clocking = Clocking(RAMP, 3)
    wave = stage_wave(clocking, (0, 1, 0), delay=4.0, length=4.0)
    # PC crosses 50% 5 ns into its rise and fall, the output 6 ns, and 0.6 of 4 ns is its slew
    for n, output in ((1, "x"), (2, "x_n")):
        figures = clocked.edge_figures(wave, clocking, n, output, VDD)
        assert figures["delay_rise"] == pytest.approx(1.0)
        assert figures["delay_fall"] == pytest.approx(1.0)
        assert figures["slew_rise"] == pytest.approx(2.4)
        assert figures["slew_fall"] == pytest.approx(2.4)


def test_edge_figures_without_edge():
    clocking = Clocking(RAMP, 3)
    wave = stage_wave(clocking, (0, 1, 0), top={1: 0.0})
    with pytest.raises(ClockedError):
        clocked.edge_figures(wave, clocking, 1, "x", VDD)


def test_vdd_energy_and_charge():
    wave = waveform(pc=[(0.0, 2.0), (2.0, 2.0)], pcn=[(0.0, 1.0)], i_pc=[(0.0, -1e-6)],
                    i_pcn=[(0.0, 1e-6)], i_vdd=[(0.0, -2e-6)])
    # 6 uW from VDD at 3 V; PC and PCN are not counted
    assert clocked.vdd_energy(wave, 0.0, 2.0, 3.0) == pytest.approx(12.0)
    assert clocked.vdd_energy(wave, 0.5, 1.5, 3.0) == pytest.approx(6.0)
    assert clocked.charge(wave, "i_pc", 0.0, 2.0) == pytest.approx(2.0)
    assert clocked.charge(wave, "i_pcn", 0.0, 2.0) == pytest.approx(-2.0)
    with pytest.raises(ClockedError):
        clocked.vdd_energy(wave, 0.0, 3.0, 3.0)
    with pytest.raises(ClockedError):
        clocked.charge(wave, "i_pc", 1.0, 2.5)


def test_arc_figures():
    clocking = Clocking(RAMP, len(clocked.ARC_ITEMS))
    held = 3.0
    top = {n: held for n in range(clocking.cycles)}
    wave = stage_wave(clocking, clocked.ARC_ITEMS, top=top, delay=4.0, length=4.0)
    load, leakage = 2.0, 1e-9
    cycles = clocked.arc_figures(wave, clocking, clocked.ARC_ITEMS, VDD, load, leakage)
    assert [(cycle["n"], cycle["output"], cycle["history"]) for cycle in cycles] == [
        (1, "x", "flip"), (2, "x", "repeat"), (3, "x_n", "flip"), (4, "x_n", "repeat"),
        (5, "x", "flip"), (6, "x_n", "flip")]
    # over half a cycle VDD gives 15 VDD ns; 1 nW over 15 ns is 0.015 fJ
    supply = VDD_CURRENT * 15 * VDD * 1e6
    for cycle in cycles:
        assert cycle["rise_energy"] == pytest.approx(supply - 0.015)
        assert cycle["fall_energy"] == pytest.approx(supply - 0.015)
        assert cycle["clock_charge"] == pytest.approx(CLOCK_CURRENT * 15e6 - load * held)
        assert cycle["gate_charge"] == pytest.approx(GATE_CURRENT * 15e6)
        # the output crosses 1.65 V of its 3 V 2.2 ns into its rise and 1.8 ns into its fall,
        # both 4 ns late, against PC's 5 ns
        assert cycle["delay_rise"] == pytest.approx(1.2)
        assert cycle["delay_fall"] == pytest.approx(0.8)


def test_arc_figures_wrong_output():
    clocking = Clocking(RAMP, len(clocked.ARC_ITEMS))
    wave = stage_wave(clocking, clocked.ARC_ITEMS, top={4: clocked.HIGH * VDD - 1e-3})
    with pytest.raises(ClockedError, match=r"\[4\]"):
        clocked.arc_figures(wave, clocking, clocked.ARC_ITEMS, VDD, 2.0, 0.0)


def test_arc_figures_leave_residual():
    clocking = Clocking(RAMP, len(clocked.ARC_ITEMS))
    wave = stage_wave(clocking, clocked.ARC_ITEMS, residual={2: 0.15 * VDD})
    assert len(clocked.arc_figures(wave, clocking, clocked.ARC_ITEMS, VDD, 2.0, 0.0)) == 6


def test_input_charges():
    # triangles of 2 ns at each edge, and one at 20 ns under a repeated item, which has no edge
    wave = waveform(i_a=[(0.0, 0.0), (9.0, 0.0), (10.0, -2e-6), (11.0, 0.0), (19.0, 0.0),
                         (20.0, -5e-6), (21.0, 0.0), (29.0, 0.0), (30.0, 1e-6), (31.0, 0.0),
                         (40.0, 0.0)],
                    i_a_n=[(0.0, 0.0), (9.0, 0.0), (10.0, 1.5e-6), (11.0, 0.0), (29.0, 0.0),
                           (30.0, -3e-6), (31.0, 0.0)])
    found = clocked.input_charges(wave, (0, 1, 1, 0), [(10.0, 1), (20.0, 1), (30.0, 0)], 2.0)
    assert [entry[0] for entry in found] == [1, 0]
    assert [entry[1:] for entry in found] == [pytest.approx((2.0, -1.5)),
                                              pytest.approx((-1.0, 3.0))]


# tables

def cycle(output, history, delay_rise=1.0, delay_fall=2.0, slew_rise=3.0, slew_fall=4.0,
          rise_energy=10.0, fall_energy=-5.0):
    return {"output": output, "history": history, "delay_rise": delay_rise,
            "delay_fall": delay_fall, "slew_rise": slew_rise, "slew_fall": slew_fall,
            "rise_energy": rise_energy, "fall_energy": fall_energy}


def empty_tables():
    return {output: {name: [[0.0] * 2 for _ in range(2)] for name in clocked.TABLES}
            for output in ("x", "x_n")}


CYCLES = [
    cycle("x", "flip", 1.0, 2.5, 3.0, 4.5, 10.0, -4.0),
    cycle("x", "repeat", 1.5, 2.0, 3.5, 4.0, 20.0, -6.0),
    cycle("x_n", "flip", 6.0, 7.0, 8.0, 9.0, 30.0, 1.0),
    cycle("x_n", "repeat", 5.0, 7.5, 8.5, 8.0, 40.0, 3.0),
]


@pytest.mark.parametrize("cycles", [CYCLES, CYCLES[::-1]])
def test_fill_tables_both_orders(cycles):
    tables = empty_tables()
    clocked.fill_tables(tables, 1, 0, cycles)
    expected = {
        "x": {"cell_rise": 1.5, "cell_fall": 2.5, "rise_transition": 3.5,
              "fall_transition": 4.5, "rise_energy": 15.0, "fall_energy": -5.0},
        "x_n": {"cell_rise": 6.0, "cell_fall": 7.5, "rise_transition": 8.5,
                "fall_transition": 9.0, "rise_energy": 35.0, "fall_energy": 2.0},
    }
    for output, entries in expected.items():
        for name, figure in entries.items():
            assert tables[output][name][1][0] == pytest.approx(figure), (output, name)
            assert tables[output][name][0] == [0.0, 0.0]
            assert tables[output][name][1][1] == 0.0


@pytest.mark.parametrize("dropped", range(4))
def test_fill_tables_without_history(dropped):
    cycles = [entry for k, entry in enumerate(CYCLES) if k != dropped]
    with pytest.raises(ClockedError):
        clocked.fill_tables(empty_tables(), 0, 0, cycles)


def charges(clock=8.0, gate=4.0, history="repeat"):
    return {"history": history, "clock_charge": clock, "gate_charge": gate}


# rising edges of A draw 4 and 5 fC, falling edges give back 3 and 3.5 fC; A_N the other way
EDGES = [(1, 4.0, -2.0), (0, -3.0, 6.0), (1, 5.0, -2.5), (0, -3.5, 5.5)]


@pytest.mark.parametrize("order", [1, -1])
def test_capacitances_both_orders(order):
    cycles = [charges(6.0, 3.0), charges(8.0, 2.0), charges(20.0, 10.0, "flip")][::order]
    found = clocked.capacitances(STAGE, cycles, EDGES[::order], 2.0)
    assert found["PC"] == pytest.approx({"rise": 4.0, "fall": 4.0})
    assert found["PCN"] == pytest.approx({"rise": 1.5, "fall": 1.5})
    assert found["A"] == pytest.approx({"rise": 2.5, "fall": 1.75})
    assert found["A_N"] == pytest.approx({"rise": 3.0, "fall": 1.25})


@pytest.mark.parametrize("cycles, edges", [
    ([charges(history="flip")], EDGES),
    ([charges()], []),
    ([charges()], [edge for edge in EDGES if edge[0] == 1]),
    ([charges()], [edge for edge in EDGES if edge[0] == 0]),
    ([charges(clock=0.0)], EDGES),
    ([charges(gate=-1.0)], EDGES),
    ([charges()], [(1, 4.0, -2.0), (0, 3.0, 6.0)]),
    ([charges()], [(1, 4.0, 2.0), (0, -3.0, 6.0)]),
], ids=["no repeat", "no edge", "no fall", "no rise", "clock zero", "gate negative",
        "falling A draws", "falling A_N draws"])
def test_capacitances_refused(cycles, edges):
    with pytest.raises(ClockedError):
        clocked.capacitances(STAGE, cycles, edges, 2.0)


# setup and hold

def test_constraint_case_setup():
    clocking = Clocking(RAMP, 4)
    assert clocked.constraint_case("setup", "rise", clocking, 1.0, 2.0) == \
        ((0, 0, 1, 1), [(clocking.rise_middle(2) - 2.0, 1)])
    assert clocked.constraint_case("setup", "fall", clocking, 1.0, 2.0) == \
        ((1, 1, 0, 0), [(clocking.rise_middle(2) - 2.0, 0)])
    # one ramp is the pipeline's timing, minus one ramp the middle of the top
    items, changes = clocked.constraint_case("setup", "rise", clocking, 1.0, RAMP)
    assert changes == [(clocking.fall_middle(1), 1)]
    assert changes == clocked.item_changes(items, clocking)[1:2]
    _, changes = clocked.constraint_case("setup", "rise", clocking, 1.0, -RAMP)
    assert changes == [(clocking.top_middle(2), 1)]


def test_constraint_case_hold():
    clocking = Clocking(RAMP, 4)
    assert clocked.constraint_case("hold", "rise", clocking, 1.0, 2.0) == \
        ((1, 1, 0, 1), [(clocking.top_middle(1), 0), (clocking.rise_middle(2) + 2.0, 1)])
    assert clocked.constraint_case("hold", "fall", clocking, 1.0, -3.0) == \
        ((0, 0, 1, 0), [(clocking.top_middle(1), 1), (clocking.rise_middle(2) - 3.0, 0)])
    _, changes = clocked.constraint_case("hold", "rise", clocking, 1.0, -RAMP / 2)
    assert changes[1][0] == clocking.rise_start(2)


@pytest.mark.parametrize("kind", ["recovery", "Setup", ""])
def test_constraint_case_unknown(kind):
    with pytest.raises(ClockedError):
        clocked.constraint_case(kind, "rise", Clocking(RAMP, 4), 1.0, 0.0)


def test_bisect_both_directions():
    found = clocked.bisect(lambda offset: offset >= 3.0, 10.0, 0.0, 10)
    assert 3.0 <= found <= 3.0 + 10.0 / 2**10
    found = clocked.bisect(lambda offset: offset <= 3.0, 0.0, 10.0, 10)
    assert 3.0 - 10.0 / 2**10 <= found <= 3.0
    assert clocked.bisect(lambda offset: offset >= 3.0, 10.0, 0.0, 0) == 10.0


@pytest.mark.parametrize("kind, bad", [("setup", -RAMP), ("hold", -RAMP / 2)])
@pytest.mark.parametrize("share", [0.02, 0.3, 0.61, 0.97, 1.0])
def test_search(kind, bad, share):
    threshold = bad + share * (RAMP - bad)
    tried = []

    def passes(offset):
        tried.append(offset)
        return offset >= threshold

    found = clocked.search(passes, RAMP, kind)
    assert tried[:2] == [RAMP, bad]
    assert len(tried) == clocked.search_trials(kind, RAMP)
    assert passes(found)
    assert threshold <= found <= threshold + clocked.SEARCH_RESOLUTION_NS


def test_search_bad_ends():
    # at -0.75 ramp a setup still fails, but a hold works past its bad end
    assert clocked.search(lambda offset: offset >= -0.75 * RAMP, RAMP, "setup") < -0.6 * RAMP
    with pytest.raises(ClockedError, match="still works"):
        clocked.search(lambda offset: offset >= -0.75 * RAMP, RAMP, "hold")
    with pytest.raises(ClockedError, match="still works"):
        clocked.search(lambda offset: offset >= -RAMP, RAMP, "setup")


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_search_refused(kind):
    with pytest.raises(ClockedError, match="pipeline"):
        clocked.search(lambda offset: False, RAMP, kind)
    with pytest.raises(ClockedError, match="pipeline"):
        clocked.search(lambda offset: offset > RAMP, RAMP, kind)
    with pytest.raises(ClockedError, match="still works"):
        clocked.search(lambda offset: True, RAMP, kind)


# leakage

def leakage_values(state, leakage=1e-12, off=0.0, names=("out_x", "out_x_n")):
    """Outputs at the levels that state holds, the named ones moved off toward the other
    rail."""
    clock, item = state
    values = {"leakage": leakage, "out_x": VDD * clock * item,
              "out_x_n": VDD * clock * (1 - item)}
    for name in names:
        values[name] += -off if values[name] else off
    return values


@pytest.mark.parametrize("state", clocked.LEAKAGE_STATES)
def test_check_leakage_state(state):
    inside = clocked.RESIDUAL * VDD - 1e-3
    outside = clocked.RESIDUAL * VDD + 1e-3
    clocked.check_leakage_state(leakage_values(state), state, VDD, "case")
    clocked.check_leakage_state(leakage_values(state, 0.0, inside), state, VDD, "case")
    for name in ("out_x", "out_x_n"):
        with pytest.raises(ClockedError):
            clocked.check_leakage_state(leakage_values(state, off=outside, names=(name,)),
                                        state, VDD, "case")
    with pytest.raises(ClockedError, match="negative"):
        clocked.check_leakage_state(leakage_values(state, -1e-15), state, VDD, "case")


def test_check_leakage_swapped_outputs():
    with pytest.raises(ClockedError, match="X settles"):
        clocked.check_leakage_state({"leakage": 1e-12, "out_x": 0.0, "out_x_n": VDD}, (1, 1),
                                    VDD, "case")


# characteriser

def test_cell_missing_port(tmp_path):
    netlist = tmp_path / "ierl_hv_buf.spice"
    netlist.write_text(".subckt ierl_hv_buf A A_N PC X X_N\n+ VDD VSS\n.ends\n")
    stages = clocked.ClockedCharacteriser(char.Characteriser(tmp_path / "out", 1))
    with pytest.raises(ClockedError, match="no port PCN"):
        stages.cell("ierl_hv_buf", STAGE, CORNER, netlist, tmp_path / "ierl_hv_buf.lef")


def test_planned_runs(tmp_path):
    stages = clocked.ClockedCharacteriser(char.Characteriser(tmp_path / "out", 1))
    # setup at 4 and 16 ns takes 10 and 12 trials, hold 9 and 11, each for two senses and
    # two input transitions
    assert clocked.search_trials("setup", clocked.ramp_ns(4.0)) == 10
    assert clocked.search_trials("hold", clocked.ramp_ns(16.0)) == 11
    assert stages.planned_runs() == 4 + 2 * 25 + 4 * (10 + 12 + 9 + 11)
    smaller = clocked.ClockedCharacteriser(char.Characteriser(tmp_path / "out", 1),
                                           transitions=(4.0, 8.0), loads=(1.0, 20.0, 40.0))
    assert smaller.planned_runs() == 4 + 2 * 6 + 4 * (10 + 12 + 9 + 11)


def test_characteriser_indices_refused(tmp_path):
    base = char.Characteriser(tmp_path / "out", 1)
    with pytest.raises(FigureError):
        clocked.ClockedCharacteriser(base, transitions=(4.0,))
    with pytest.raises(FigureError):
        clocked.ClockedCharacteriser(base, loads=(20.0, 1.0))


# liberty

TRANSITIONS = [4.0, 8.0, 16.0]
LOADS = [1.0, 20.0, 40.0]
SPECIFY_ROW, SPECIFY_COLUMN = 1, 1


def grid(first, rows=3, columns=3):
    """Entries that differ along rows by 1 and along columns by 0.1."""
    return [[round(first + row + column / 10, 6) for column in range(columns)]
            for row in range(rows)]


def clocked_arc(output, first, pin="PC"):
    return {"output": output, "pin": pin, "sense": "positive_unate",
            "cell_rise": grid(first), "cell_fall": grid(first + 10),
            "rise_transition": grid(first + 20), "fall_transition": grid(first + 30),
            "rise_energy": grid(first + 40), "fall_energy": grid(first + 50)}


def clocked_result(**changes):
    entry = {
        "cell": "ierl_hv_buf", "corner": CORNER.name, "vdd": CORNER.vdd, "temp": CORNER.temp,
        "clocked": {"clock": "PC", "gate": "PCN", "data": ["A", "A_N"],
                    "outputs": ["X", "X_N"]},
        "area_um2": 20.16, "max_capacitance_ff": 20.0, "inputs": ["A", "A_N", "PC", "PCN"],
        "transitions_ns": list(TRANSITIONS), "loads_ff": list(LOADS),
        "data_transition_ns": 1.0, "constraint_clock_ns": [4.0, 16.0],
        "constraint_data_ns": [1.0, 4.0],
        "leakage": [{"clock": clock, "item": item, "watt": 1e-12 * (1 + 2 * clock + item)}
                    for clock in (0, 1) for item in (0, 1)],
        "arcs": [clocked_arc("X", 1), clocked_arc("X_N", 100)],
        "capacitance_ff": {"PC": {"rise": 9.0, "fall": 8.0}, "PCN": {"rise": 4.0, "fall": 4.0},
                           "A": {"rise": 3.0, "fall": 2.0}, "A_N": {"rise": 3.5, "fall": 2.5}},
        "constraints": {"setup_rise": grid(1.5, 2, 2), "setup_fall": grid(2.5, 2, 2),
                        "hold_rise": grid(-1.0, 2, 2), "hold_fall": grid(-2.0, 2, 2)},
        "runs": 0,
    }
    entry.update(changes)
    return entry


def static_result():
    table = [[1.0, 2.0], [3.0, 4.0]]
    arc = {"output": "Y", "pin": "A", "sense": "negative_unate",
           **{name: table for name in liberty.TABLES + ("rise_energy", "fall_energy")}}
    return {"cell": "hv_inv", "corner": CORNER.name, "area_um2": 7.2576, "inputs": ["A"],
            "functions": {"Y": "!A"}, "transitions_ns": [0.1, 1.0], "loads_ff": [1.0, 20.0],
            "arcs": [arc], "leakage": [{"state": {"A": 0}, "watt": 1e-12}],
            "capacitance_ff": {"A": {"rise": 6.0, "fall": 5.0}}}


def library(*results):
    return liberty.parse(liberty.library_text(CORNER, list(results), "x"))


def constraint(cell, pin, kind):
    (found,) = [group for group in cell.one("pin", pin).find("timing")
                if group.attributes["timing_type"] == f"{kind}_rising"]
    return found


def test_clocked_latch_and_functions():
    cell = library(clocked_result()).one("cell", "ierl_hv_buf")
    latch = cell.one("latch")
    assert latch.args == ["IQ", "IQN"]
    assert latch.attributes["enable"] == "PCN & (A ^ A_N)"
    assert latch.attributes["data_in"] == "A"
    assert cell.one("pin", "X").attributes["function"] == "PC & IQ"
    assert cell.one("pin", "X_N").attributes["function"] == "PC & IQN"
    for pin in ("PC", "PCN"):
        assert cell.one("pin", pin).attributes["clock"] == "true"
        assert cell.one("pin", pin).attributes["direction"] == "input"
        assert cell.one("pin", pin).number("max_transition") == 16
    for pin in ("A", "A_N", "X", "X_N"):
        assert "clock" not in cell.one("pin", pin).attributes
    assert cell.one("pin", "A").number("max_transition") == 4
    assert cell.one("pin", "PC").number("capacitance") == pytest.approx(0.0085)
    assert cell.one("pin", "A_N").number("rise_capacitance") == pytest.approx(0.0035)


def test_clocked_leakage_when():
    cell = library(clocked_result()).one("cell", "ierl_hv_buf")
    assert [(group.attributes["when"], group.number("value"))
            for group in cell.find("leakage_power")] == [
        ("!PC&PCN&!A&A_N", 1.0), ("!PC&PCN&A&!A_N", 2.0), ("PC&!PCN&X_N", 3.0),
        ("PC&!PCN&X", 4.0)]
    assert cell.number("cell_leakage_power") == pytest.approx(2.5)


def test_clocked_constraints_round_trip():
    result = clocked_result()
    cell = library(result).one("cell", "ierl_hv_buf")
    constraints = result["constraints"]
    # A_N rises for a new 0, so it takes A's other sense
    for pin, rise, fall in (("A", "rise", "fall"), ("A_N", "fall", "rise")):
        for kind in ("setup", "hold"):
            found = constraint(cell, pin, kind)
            assert found.attributes["related_pin"] == "PC"
            for name, sense in (("rise_constraint", rise), ("fall_constraint", fall)):
                group = found.one(name)
                assert group.args == ["constraint"]
                assert liberty.table(group) == ([4.0, 16.0], [1.0, 4.0],
                                                constraints[f"{kind}_{sense}"]), (pin, name)


def test_clocked_arcs_round_trip():
    cell = library(clocked_result()).one("cell", "ierl_hv_buf")
    for output, first in (("X", 1), ("X_N", 100)):
        (found,) = cell.one("pin", output).find("timing")
        assert found.attributes["related_pin"] == "PC"
        assert found.attributes["timing_sense"] == "positive_unate"
        assert found.attributes["timing_type"] == "combinational"
        for name, offset in (("cell_rise", 0), ("cell_fall", 10), ("rise_transition", 20),
                             ("fall_transition", 30)):
            group = found.one(name)
            assert group.args == ["clock_delay"]
            transitions, loads, rows = liberty.table(group)
            assert transitions == TRANSITIONS
            assert loads == pytest.approx([load * 1e-3 for load in LOADS])
            assert rows == grid(first + offset), (output, name)
        (power,) = cell.one("pin", output).find("internal_power")
        assert power.attributes["related_pin"] == "PC"
        for name, offset in (("rise_power", 40), ("fall_power", 50)):
            assert power.one(name).args == ["clock_energy"]
            rows = liberty.table(power.one(name))[2]
            for row, expected in zip(rows, grid(first + offset), strict=True):
                assert row == pytest.approx([entry * 1e-3 for entry in expected])


def test_clocked_templates():
    top = library(clocked_result())
    assert [group.args for group in top.find("lu_table_template")] == [["clock_delay"],
                                                                     ["constraint"]]
    assert [group.args for group in top.find("power_lut_template")] == [["clock_energy"]]
    delay = top.one("lu_table_template", "clock_delay")
    assert delay.attributes["variable_1"] == "input_net_transition"
    assert delay.complex["index_1"] == ["4, 8, 16"]
    assert delay.complex["index_2"] == ["0.001, 0.02, 0.04"]
    energy = top.one("power_lut_template", "clock_energy")
    assert energy.attributes["variable_1"] == "input_transition_time"
    assert energy.complex["index_2"] == ["0.001, 0.02, 0.04"]
    template = top.one("lu_table_template", "constraint")
    assert template.attributes["variable_1"] == "related_pin_transition"
    assert template.attributes["variable_2"] == "constrained_pin_transition"
    assert template.complex["index_1"] == ["4, 16"]
    assert template.complex["index_2"] == ["1, 4"]


def test_clocked_with_static_cell():
    top = library(static_result(), clocked_result())
    assert [group.args for group in top.find("cell")] == [["hv_inv"], ["ierl_hv_buf"]]
    assert top.one("lu_table_template", "delay_2x2").complex["index_1"] == ["0.1, 1"]
    assert top.one("lu_table_template", "clock_delay").complex["index_1"] == ["4, 8, 16"]
    assert top.find("lu_table_template", "delay_3x3") == []


@pytest.mark.parametrize("key, changed", [
    ("transitions_ns", [4.0, 8.0, 32.0]),
    ("loads_ff", [1.0, 20.0, 30.0]),
    ("constraint_clock_ns", [4.0, 32.0]),
    ("constraint_data_ns", [1.0, 2.0]),
])
@pytest.mark.parametrize("order", [1, -1])
def test_two_clocked_results_on_different_indices(key, changed, order):
    results = [clocked_result(), clocked_result(cell="ierl_hv_buf2", **{key: changed})]
    with pytest.raises(LibertyError, match="different indices"):
        liberty.library_text(CORNER, results[::order], "x")


def test_two_clocked_results_on_one_index():
    top = library(clocked_result(cell="ierl_hv_buf2"), clocked_result())
    assert [group.args for group in top.find("cell")] == [["ierl_hv_buf"], ["ierl_hv_buf2"]]
    assert len(top.find("lu_table_template", "clock_delay")) == 1
    assert len(top.find("lu_table_template", "constraint")) == 1


@pytest.mark.parametrize("key", ["setup_rise", "setup_fall", "hold_rise", "hold_fall"])
def test_clocked_constraint_missing(key):
    constraints = dict(clocked_result()["constraints"])
    del constraints[key]
    with pytest.raises(LibertyError):
        liberty.clocked_cell_text(clocked_result(constraints=constraints))


@pytest.mark.parametrize("key", ["setup_rise", "setup_fall", "hold_rise", "hold_fall"])
def test_clocked_constraint_shape(key):
    # three clock points, so that a transposed table does not fit
    three = {name: grid(1.0, 3, 2) for name in ("setup_rise", "setup_fall", "hold_rise",
                                                 "hold_fall")}
    liberty.clocked_cell_text(clocked_result(constraint_clock_ns=[4.0, 8.0, 16.0],
                                             constraints=three))
    table = three[key]
    for wrong in (table[:-1], [row[:-1] for row in table], [row + [9.0] for row in table],
                  [list(column) for column in zip(*table)], table + [[1.0, 2.0]]):
        constraints = dict(three, **{key: wrong})
        with pytest.raises(LibertyError):
            liberty.clocked_cell_text(clocked_result(constraint_clock_ns=[4.0, 8.0, 16.0],
                                                     constraints=constraints))


@pytest.mark.parametrize("arcs", [
    [clocked_arc("X", 1)],
    [clocked_arc("X_N", 100)],
    [clocked_arc("X", 1), clocked_arc("X_N", 100, pin="PCN")],
    [clocked_arc("X", 1, pin="A"), clocked_arc("X_N", 100)],
    [clocked_arc("X", 1), clocked_arc("X", 50), clocked_arc("X_N", 100)],
    [],
])
def test_clocked_output_without_clock_arc(arcs):
    with pytest.raises(LibertyError):
        liberty.clocked_cell_text(clocked_result(arcs=arcs))


@pytest.mark.parametrize("pin", ["PC", "PCN", "A", "A_N"])
def test_clocked_pin_without_capacitance(pin):
    capacitance = dict(clocked_result()["capacitance_ff"])
    del capacitance[pin]
    with pytest.raises(LibertyError):
        liberty.clocked_cell_text(clocked_result(capacitance_ff=capacitance))


def test_clocked_result_incomplete():
    arc = clocked_arc("X", 1)
    arc["cell_fall"] = arc["cell_fall"][:-1]
    with pytest.raises(LibertyError):
        liberty.clocked_cell_text(clocked_result(arcs=[arc, clocked_arc("X_N", 100)]))
    with pytest.raises(LibertyError):
        liberty.clocked_cell_text(clocked_result(leakage=[]))
    with pytest.raises(LibertyError):
        liberty.cell_text(clocked_result(constraints={}))


# max_capacitance of the outputs

def test_clocked_max_capacitance_from_result():
    cell = library(clocked_result()).one("cell", "ierl_hv_buf")
    for pin in ("X", "X_N"):
        assert cell.one("pin", pin).number("max_capacitance") == pytest.approx(0.02)


@pytest.mark.parametrize("load", [LOADS[0], LOADS[-1]])
def test_clocked_max_capacitance_at_index_ends(load):
    cell = library(clocked_result(max_capacitance_ff=load)).one("cell", "ierl_hv_buf")
    assert cell.one("pin", "X").number("max_capacitance") == pytest.approx(load * 1e-3)


@pytest.mark.parametrize("load", [LOADS[0] - 0.01, LOADS[-1] + 0.01, None, "20fF", True,
                                  float("nan"), 0.0])
def test_clocked_max_capacitance_refused(load):
    with pytest.raises(LibertyError, match=r"ierl_hv_buf: max_capacitance_ff .* is not a load "
                                           r"from 1 to 40 fF"):
        liberty.clocked_cell_text(clocked_result(max_capacitance_ff=load))


def test_clocked_max_capacitance_missing():
    result = clocked_result()
    del result["max_capacitance_ff"]
    with pytest.raises(LibertyError, match="max_capacitance_ff None"):
        liberty.clocked_cell_text(result)


def test_setup_load_is_max_capacitance():
    """the setup tables have no load index, so they are found at the greatest load allowed"""
    assert clocked.MAX_CAPACITANCE_FF == clocked.CONSTRAINT_LOAD_FF["setup"]
    assert clocked.MAX_CAPACITANCE_FF in char.LOADS_FF


# clocked verilog

def test_clocked_specify_point():
    assert liberty.CLOCK_SPECIFY_POINT == (8.0, 20.0)
    assert TRANSITIONS[SPECIFY_ROW] == 8.0 and LOADS[SPECIFY_COLUMN] == 20.0
    delays, setup, hold = liberty.clocked_specify(clocked_result())
    assert delays == [("X", "PC", "2.1", "12.1"), ("X_N", "PC", "101.1", "111.1")]
    assert (setup, hold) == ("3.6", "0.1")


@pytest.mark.parametrize("swap", [False, True])
def test_clocked_specify_greater_sense(swap):
    constraints = clocked_result()["constraints"]
    if swap:
        constraints = {"setup_rise": constraints["setup_fall"],
                       "setup_fall": constraints["setup_rise"],
                       "hold_rise": constraints["hold_fall"],
                       "hold_fall": constraints["hold_rise"]}
    _, setup, hold = liberty.clocked_specify(clocked_result(constraints=constraints))
    assert (setup, hold) == ("3.6", "0.1")


@pytest.mark.parametrize("transitions, loads", [
    ([4.0, 7.9, 16.0], LOADS),
    ([4.0, 8.1, 16.0], LOADS),
    (TRANSITIONS, [1.0, 19.0, 40.0]),
    (TRANSITIONS, [1.0, 21.0, 40.0]),
])
def test_clocked_specify_off_grid(transitions, loads):
    with pytest.raises(LibertyError, match="off the grid"):
        liberty.clocked_specify(clocked_result(transitions_ns=transitions, loads_ff=loads))


def test_clocked_verilog_text():
    text = liberty.verilog_text(clocked_result(), PORTS, "lib/andorcheck_tt.lib")
    lines = text.splitlines()
    assert lines[:9] == [
        "// generated by python3 -m andorcheck.characterise from lib/andorcheck_tt.lib",
        "`timescale 1ns/1ps",
        "module ierl_hv_buf (A, A_N, PC, PCN, X, X_N);",
        "  input A;",
        "  input A_N;",
        "  input PC;",
        "  input PCN;",
        "  output X;",
        "  output X_N;",
    ]
    for line in ("  always @(posedge PC)", "  assign X = PC & state;",
                 "  assign X_N = PC & ~state;", "    (PC => X) = (2.1, 12.1);",
                 "    (PC => X_N) = (101.1, 111.1);",
                 "    $setuphold(posedge PC, A, 3.6, 0.1);",
                 "    $setuphold(posedge PC, A_N, 3.6, 0.1);"):
        assert line in lines
    assert lines[-2:] == ["  endspecify", "endmodule"]


@pytest.mark.parametrize("ports", [
    ["A", "A_N", "PC", "PCN", "X", "VDD", "VSS"],
    ["A", "A_N", "PC", "PCN", "X", "X_N", "B", "VDD", "VSS"],
    ["A", "A_N", "PC", "X", "X_N", "VDD", "VSS"],
    ["A", "PC", "PCN", "X", "X_N", "Y", "VDD", "VSS"],
])
def test_clocked_verilog_ports_refused(ports):
    with pytest.raises(LibertyError):
        liberty.clocked_verilog_text(clocked_result(), ports, "x")


def test_search_steps_reach_the_resolution():
    assert clocked.search_steps(0.8) == 3
    assert clocked.search_steps(0.81) == 4
    assert clocked.search_steps(0.05) == 1
    for bracket in (13.3, 53.3):
        assert bracket / 2 ** clocked.search_steps(bracket) <= clocked.SEARCH_RESOLUTION_NS
        assert bracket / 2 ** (clocked.search_steps(bracket) - 1) > clocked.SEARCH_RESOLUTION_NS
