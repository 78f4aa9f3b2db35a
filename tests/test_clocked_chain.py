"""Four stages of the extracted ierl_hv_buf on the clocks of its characterisation: straight
ramps of PC with a top of one ramp and no dwell at 0 V, PCN its complement."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from andorcheck import characterise, clocked

ROOT = Path(__file__).resolve().parents[1]
CELL = "ierl_hv_buf"
ITEMS = (0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0)
LOAD_FF = 20.0
STAGES = 4


def chain_deck(corner, transition):
    vdd = corner.vdd
    clocking = clocked.Clocking(clocked.ramp_ns(transition), len(ITEMS) + 2)
    data = clocked.data_points(ITEMS, clocked.item_changes(ITEMS, clocking),
                               clocked.ramp_ns(clocked.DATA_TRANSITION_NS), vdd)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        pytest.fail(f"no {netlist}; make characterise writes it")
    lines = [
        f"* {CELL} chain of four at {corner.name}, {transition:g} ns",
        f".lib {kit}/ngspice/models/cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".include {netlist}",
        f"vvdd vdd 0 {vdd:g}",
        f"vpc pc 0 {clocked.pwl(clocking.points(vdd))}",
        f"vpcn pcn 0 {clocked.pwl([(t, vdd - v) for t, v in clocking.points(vdd)])}",
        f"va a 0 {clocked.pwl(data)}",
        f"va_n a_n 0 {clocked.pwl([(t, vdd - v) for t, v in data])}",
        f"x1 a a_n x1 x1_n pc pcn vdd 0 {CELL}",
        f"x2 x1 x1_n x2 x2_n pcn pc vdd 0 {CELL}",
        f"x3 x2 x2_n x3 x3_n pc pcn vdd 0 {CELL}",
        f"x4 x3 x3_n x4 x4_n pcn pc vdd 0 {CELL}",
    ]
    lines += [f"c{k}{rail} x{k}{rail} 0 {LOAD_FF:g}f" for k in range(1, STAGES + 1)
              for rail in ("", "_n")]
    measures = []
    for n in range(1, len(ITEMS)):
        for stage in range(1, STAGES + 1):
            # odd stages peak at the middle of PC's top, even ones where PC is at 0 V
            if stage % 2:
                peak = clocking.top_middle(n + stage // 2)
            else:
                peak = clocking.rise_start(n + stage // 2)
            for rail in ("", "_n"):
                measures.append(f"meas tran s{stage}{rail}_{n} find v(x{stage}{rail}) "
                                f"at={peak:.6g}n")
    step = clocking.ramp / 200
    lines += [".option method=gear", f".tran {step:.4g}n {clocking.stop:.6g}n 0 {step:.4g}n",
              ".control", "run", *measures, ".endc", ".end", ""]
    return "\n".join(lines)


def wrong_outputs(corner, transition, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(characterise.spiceinit())
    (folder / "deck.sp").write_text(chain_deck(corner, transition))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^\s*(s\d(?:_n)?_\d+)\s*=\s*([-+0-9.e]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    wrong = []
    vdd = corner.vdd
    for n in range(1, len(ITEMS)):
        for stage in range(1, STAGES + 1):
            true, false = ("", "_n") if ITEMS[n] else ("_n", "")
            if f"s{stage}{true}_{n}" not in values:
                pytest.fail(f"ngspice printed no s{stage}{true}_{n}")
            if (values[f"s{stage}{true}_{n}"] < 0.9 * vdd
                    or values[f"s{stage}{false}_{n}"] > 0.1 * vdd):
                wrong.append((stage, n))
    return wrong


@pytest.mark.parametrize("corner", ["tt_3p30V_25C", "ss_3p00V_125C"])
@pytest.mark.parametrize("transition", clocked.CLOCK_TRANSITIONS_NS)
def test_chain_on_characterisation_clocks(corner, transition, tmp_path):
    assert wrong_outputs(characterise.corners()[corner], transition, tmp_path) == []
