from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from andorcheck import characterise, clocked, liberty, logic
from andorcheck.figures import ramp_ns
from support import jobs

ROOT = Path(__file__).resolve().parents[1]
CELL = "ierl_hv_buf"
STAGE = logic.CLOCKED[CELL]

# a flip on every cycle, each new item timed at the table's setup before PC's 50% rise
ITEMS = (0, 1, 0, 1, 0, 1, 0, 1)


def committed_cell(corner):
    path = ROOT / "lib" / f"andorcheck_{corner}.lib"
    try:
        library = liberty.parse(path.read_text())
    except (OSError, liberty.LibertyError) as error:
        pytest.fail(f"{path}: {error}")
    return library.one("cell", CELL)


def allowed_loads_ff(cell):
    """least load of the delay tables of X and X_N and their max_capacitance, in fF; the trial
    loads both outputs alike"""
    found = {}
    for name in STAGE.outputs:
        pin = cell.one("pin", name)
        timing = [group for group in pin.find("timing")
                  if group.attributes.get("related_pin") == STAGE.clock]
        if len(timing) != 1:
            pytest.fail(f"{CELL}: pin {name} has {len(timing)} timing groups from {STAGE.clock}")
        least = liberty.table(timing[0].one("cell_rise"))[1][0]
        found[name] = (least * 1e3, pin.number("max_capacitance") * 1e3)
    if len(set(found.values())) != 1:
        pytest.fail(f"{CELL}: the outputs differ in least load or max_capacitance: {found}")
    least, greatest = found[STAGE.outputs[0]]
    if not 0 < least <= greatest:
        pytest.fail(f"{CELL}: max_capacitance {greatest:g} fF lies below the least load "
                    f"{least:g} fF of the tables")
    return least, greatest


def setup_table(cell, sense):
    """A's setup_rising table against PC: PC transitions, pair transitions, rows"""
    pin = cell.one("pin", STAGE.data[0])
    groups = [group for group in pin.find("timing")
              if group.attributes.get("timing_type") == "setup_rising"
              and group.attributes.get("related_pin") == STAGE.clock]
    if len(groups) != 1:
        pytest.fail(f"{CELL}: pin {STAGE.data[0]} has {len(groups)} setup_rising groups")
    return liberty.table(groups[0].one(f"{sense}_constraint"))


def setup_ns(cell, sense, clock_transition, data_transition):
    clock_index, data_index, rows = setup_table(cell, sense)
    return rows[clock_index.index(clock_transition)][data_index.index(data_transition)]


def constraint_points(cell):
    clock_index, data_index, _ = setup_table(cell, "rise")
    return [(clock, data) for clock in clock_index for data in data_index]


def netlist():
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if not path.is_file():
        pytest.fail(f"no {path}; make characterise writes it")
    return path


def trial_faults(folder, corner, cell, clock_transition, data_transition, load):
    """cycles that lose their item, or leave an output above 10% of VDD at the trough"""
    clocking = clocked.Clocking(ramp_ns(clock_transition), len(ITEMS))
    changes = []
    for n in range(1, len(ITEMS)):
        sense = "rise" if ITEMS[n] else "fall"
        offset = setup_ns(cell, sense, clock_transition, data_transition)
        changes.append((clocking.rise_middle(n) - offset, ITEMS[n]))
    ports = characterise.subckt_ports(netlist(), CELL)
    deck = clocked.deck(CELL, ports, STAGE, corner, netlist(), clocking, ITEMS, changes,
                        ramp_ns(data_transition), load, clocked.TRIAL_STEPS)
    characterise.run(deck, folder, (), characterise.spiceinit())
    return clocked.cycle_faults(clocked.read_wave(folder), clocking, ITEMS, corner.vdd)


@pytest.mark.parametrize("corner_name", ["tt_3p30V_25C", "ss_3p00V_125C"])
def test_setup_holds_at_every_allowed_load(corner_name, tmp_path):
    """A timer applies the setup tables, which have no load index, to every load up to
    max_capacitance. Setup grows with the load, so the stage must take every item at each
    table entry with the least load of the tables and with max_capacitance on both outputs."""
    corner = characterise.corners()[corner_name]
    cell = committed_cell(corner_name)
    runs = [(point, load) for point in constraint_points(cell)
            for load in allowed_loads_ff(cell)]
    assert runs

    def one(run):
        (clock, data), load = run
        folder = tmp_path / f"setup_{clock:g}ns_{data:g}ns_{load:g}fF"
        return trial_faults(folder, corner, cell, clock, data, load)

    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        faults = dict(zip(runs, pool.map(one, runs)))
    failing = [f"PC {clock:g} ns, pair {data:g} ns, {load:g} fF: cycles {cycles}"
               for ((clock, data), load), cycles in faults.items() if cycles]
    assert not failing, (f"{CELL} at {corner_name} loses items at the tabulated setup: "
                         + "; ".join(failing))
