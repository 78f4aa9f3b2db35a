import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from andorcheck import characterise as char
from andorcheck import figures
from andorcheck.characterise import CharacteriseError, Corner
from andorcheck.figures import FigureError
from support import jobs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "hv_inv.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"
TT = Corner("tt_3p30V_25C", "tt", 3.3, 25.0)
SMALL_GRID = {"transitions": (0.1, 1.0), "loads": (5.0, 20.0)}


# corners and indices

def test_corners_from_limits():
    found = char.corners()
    assert found["tt_3p30V_25C"] == TT
    assert found["ss_3p00V_125C"] == Corner("ss_3p00V_125C", "ss", 3.0, 125.0)


@pytest.mark.parametrize("text", ["[[corner]]\nname = 'tt'\nvdd = 3.3\ntemp = 25\n",
                                  "kind = 'cells'\n", "[[corner]\n", "corner = [1, 2]\n",
                                  "corner = 'tt'\n"])
def test_corners_refused(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError):
        char.corners(path)


@pytest.mark.parametrize("old, new, key", [
    ("vdd = 3.3\n", 'vdd = "3.3V"\n', "vdd"),
    ("temp = 25\n", "temp = true\n", "temp"),
    ('process = "tt"\n', "process = 1\n", "process"),
    ("vdd = 3.3\n", "vdd = 0\n", "vdd"),
    ("vdd = 3.3\n", "", "vdd"),
])
def test_corner_key_refused(tmp_path, old, new, key):
    path = tmp_path / "limits.toml"
    path.write_text(char.LIMITS.read_text().replace(old, new, 1))
    with pytest.raises(CharacteriseError, match=f"{path}.*tt_3p30V_25C.*{key}"):
        char.corners(path)


def test_corners_missing_file(tmp_path):
    with pytest.raises(CharacteriseError):
        char.corners(tmp_path / "none.toml")


def test_indices():
    figures.check_indices(char.TRANSITIONS_NS, char.LOADS_FF)
    figures.check_indices((0.1, 0.2), (1.0, 1.5))
    assert char.TRANSITIONS_NS[0] == 0.1 and char.TRANSITIONS_NS[-1] == 60.0
    assert char.LOADS_FF[0] == 1.0 and char.LOADS_FF[-1] == 40.0
    assert 20.0 in char.LOADS_FF and 1.0 in char.TRANSITIONS_NS


@pytest.mark.parametrize("transitions, loads", [
    ((0.1,), (1.0, 40.0)),
    ((0.1, 60.0), (40.0,)),
    ((0.1, 60.0), (0.0, 40.0)),
    ((0.0, 60.0), (1.0, 40.0)),
    ((0.1, 60.0), (1.0, 1.0)),
    ((60.0, 0.1), (1.0, 40.0)),
])
def test_indices_refused(transitions, loads):
    with pytest.raises(FigureError):
        figures.check_indices(transitions, loads)


# netlist and abstract

def test_subckt_ports(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* x\n.subckt other A Y\n.ends\n.SUBCKT cell A B\n+ Y VDD VSS\n.ends\n")
    assert char.subckt_ports(path, "cell") == ["A", "B", "Y", "VDD", "VSS"]
    with pytest.raises(CharacteriseError):
        char.subckt_ports(path, "cel")
    with pytest.raises(CharacteriseError):
        char.subckt_ports(tmp_path / "none.spice", "cell")


SUBCKT = """* cell, extracted
.subckt cell A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u w=1u l=0.45u
+ pre_layout=0
Cw0 A VDD 7.313e-17
Rsubstrate sub 0 1m
Rfloat0 sub 0 1e15
.ends cell
"""


def test_netlist_values_read(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(SUBCKT)
    assert char.subckt_ports(path, "cell") == ["A", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("old, new, message", [
    ("7.313e-17", "5X", ":5: Cw0 has a garbled value '5X'"),
    ("7.313e-17", "7.3e-17pF", ":5: Cw0 has a garbled value"),
    ("Cw0 A VDD 7.313e-17", "Cw0 A VDD", ":5: Cw0 has no value"),
    ("1e15", "1e15meg5", ":7: Rfloat0 has a garbled value"),
    ("w=1u", "w=1X", ":3: X0 has a garbled value '1X'"),
    ("pre_layout=0", "pre_layout=", ":3: X0 has a garbled value ''"),
    ("X0 Y A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u w=1u l=0.45u\n+ pre_layout=0", "X0 Y",
     ":3: X0 is cut short"),
    (".ends cell\n", ".ends other\n", ":8: .ends other closes cell"),
    (".ends cell\n", "", ":7: cell has no .ends"),
    ("Rfloat0 sub 0 1e15\n.ends cell\n", "Rfl", ":7: Rfl has no value"),
    ("Cw0 A VDD", ".param x=1\nCw0 A VDD", ":5: .param inside cell"),
])
def test_netlist_garbled(tmp_path, old, new, message):
    path = tmp_path / "cell.spice"
    assert old in SUBCKT
    path.write_text(SUBCKT.replace(old, new))
    with pytest.raises(CharacteriseError) as found:
        char.subckt_ports(path, "cell")
    assert str(found.value).startswith(f"{path}{message}")


def test_lef_area(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell\n  SIZE 2.4 BY 6.72 ;\nEND cell\n")
    assert char.lef_area(path, "cell") == pytest.approx(16.128)
    with pytest.raises(CharacteriseError):
        char.lef_area(path, "cel")
    path.write_text("MACRO cell\n  SIZE 2.4 6.72 ;\nEND cell\n")
    with pytest.raises(CharacteriseError):
        char.lef_area(path, "cell")


# measures

def test_parse_measures():
    text = "delay_rise          =  1.916743e-10 targ=  5.8e-09 trig=  5.6e-09\nq = -2.5e-14\n"
    assert char.parse_measures(text, ("delay_rise", "q")) == {"delay_rise": 1.916743e-10,
                                                             "q": -2.5e-14}
    with pytest.raises(CharacteriseError):
        char.parse_measures(text, ("delay_rise", "delay_fall"))
    with pytest.raises(CharacteriseError):
        char.parse_measures("Error: measure delay_fall failed\n" + text, ("delay_rise",))


def test_slowest_both_orders():
    fast = [[1.0, 5.0], [2.0, 3.0]]
    slow = [[2.0, 4.0], [2.5, 3.5]]
    assert char.slowest([fast, slow]) == [[2.0, 5.0], [2.5, 3.5]]
    assert char.slowest([slow, fast]) == [[2.0, 5.0], [2.5, 3.5]]
    with pytest.raises(CharacteriseError):
        char.slowest([])
    with pytest.raises(CharacteriseError):
        char.slowest([fast, [[2.0, 4.0]]])
    with pytest.raises(CharacteriseError):
        char.slowest([fast, [[2.0, 4.0], [2.5]]])


def test_greatest_capacitance_both_orders():
    assert char.greatest_capacitance([(5.0, 6.5), (6.0, 6.1)]) == {"rise": 6.0, "fall": 6.5}
    assert char.greatest_capacitance([(6.0, 6.1), (5.0, 6.5)]) == {"rise": 6.0, "fall": 6.5}
    with pytest.raises(CharacteriseError):
        char.greatest_capacitance([])
    with pytest.raises(CharacteriseError):
        char.greatest_capacitance([(5.0, 0.0)])


def test_internal_energy_edges():
    # 10 fC from a 3.3 V supply is 33 fJ, and a rising output also charged 2 fF to 3.3 V
    assert char.internal_energy(-10e-15, 3.3, 2.0, True, 0.0, 10.0) == pytest.approx(33 - 21.78)
    assert char.internal_energy(-10e-15, 3.3, 2.0, False, 0.0, 10.0) == pytest.approx(33)
    # 1 uW over 10 ns is 10 fJ
    assert char.internal_energy(-10e-15, 3.3, 2.0, False, 1e-6, 10.0) == pytest.approx(23)


def test_settled():
    vdd = 3.3
    char.check_settled({"out_1": 3.3 * 0.991, "out_2": 0.032}, vdd, True, "case")
    char.check_settled({"out_1": 0.032, "out_2": 3.27}, vdd, False, "case")
    with pytest.raises(CharacteriseError):
        char.check_settled({"out_1": 3.3 * 0.989, "out_2": 0.0}, vdd, True, "case")
    with pytest.raises(CharacteriseError):
        char.check_settled({"out_1": 3.3, "out_2": 0.034}, vdd, True, "case")
    with pytest.raises(CharacteriseError):
        char.check_settled({"out_1": 3.3, "out_2": 0.0}, vdd, False, "case")


def test_ramp_and_thresholds():
    arc = char.logic.Arc("Y", "A", "negative_unate", ((),))
    deck = char.arc_deck("hv_inv", ["A", "Y", "VDD", "VSS"], TT, NETLIST, arc, (), 1.0, 20.0)
    # a straight ramp whose 20% to 80% time is the transition
    assert "va a 0 pwl(0 0 2n 0 3.66667n 3.3 " in deck
    assert "trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1" in deck
    assert "trig v(y) val=2.64 fall=1 targ v(y) val=0.66 fall=1" in deck
    assert "trig v(y) val=0.66 rise=1 targ v(y) val=2.64 rise=1" in deck
    assert "cload y 0 20f" in deck
    first, second, end = char.edge_times(1.0)
    assert second - first == pytest.approx(2 * 1.0 / 0.6 + char.SETTLE_NS)


# ngspice runs

def test_failed_run(tmp_path):
    with pytest.raises(CharacteriseError, match="ngspice failed in .*: [Ee]rror"):
        char.run("* garbled\nvx a 0 pwl(0\n.tran 1n\n.end\n", tmp_path / "run",
                 ("delay_rise",), char.spiceinit())


def test_run_without_measure(tmp_path):
    deck = "* no measure\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(CharacteriseError, match="delay_rise"):
        char.run(deck, tmp_path / "run", ("delay_rise",), char.spiceinit())


def test_progress_lines(tmp_path, capsys):
    characteriser = char.Characteriser(tmp_path / "out", 2)
    characteriser.start("tt hv_inv", 3)
    characteriser.finished()
    characteriser.finished()
    assert capsys.readouterr().out.splitlines() == ["  tt hv_inv: 1/3 ngspice runs",
                                                    "  tt hv_inv: 2/3 ngspice runs"]
    assert characteriser.runs == 2


@pytest.mark.parametrize("text, message", [
    (".subckt hv_buf A X VDD VSS\n.ends\n", "no subcircuit hv_inv"),
    (".subckt hv_inv A Y VDD\n.ends\n", "no port VSS"),
])
def test_netlist_refused(tmp_path, text, message):
    path = tmp_path / "hv_inv.spice"
    path.write_text(text)
    characteriser = char.Characteriser(tmp_path / "out", 2, **SMALL_GRID)
    with pytest.raises(CharacteriseError, match=message):
        characteriser.cell("hv_inv", TT, path, ROOT / "lef" / "hv_inv.lef", ["A"], {"Y": "!A"})


def _case_deck(name, tmp_path):
    text = (CASES / name).read_text().format(models=MODELS, netlist=NETLIST)
    folder = tmp_path / name.split(".")[0]
    folder.mkdir()
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(char.spiceinit())
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout + result.stderr
    return {match.group(1): float(match.group(2)) for match in
            re.finditer(r"^(\w+) = ([-+0-9.e]+)$", result.stdout, re.M)}


@pytest.fixture(scope="module")
def hv_inv(tmp_path_factory):
    assert NETLIST.exists(), "run make characterise first: build/extracted/hv_inv.spice is missing"
    out = tmp_path_factory.mktemp("characterise")
    characteriser = char.Characteriser(out, jobs(), **SMALL_GRID)
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        result = characteriser.cell("hv_inv", TT, NETLIST, ROOT / "lef" / "hv_inv.lef", ["A"],
                                    {"Y": "!A"})
    return result, characteriser.runs, printed.getvalue().splitlines()


def test_hv_inv_runs(hv_inv):
    result, runs, progress = hv_inv
    # two leakage states, then one run per grid point carrying both edges
    assert runs == 2 + 4
    assert progress == [f"  tt_3p30V_25C hv_inv: {done}/6 ngspice runs" for done in range(1, 7)]
    assert result["runs"] == runs
    assert result["area_um2"] == pytest.approx(1.44 * 5.04)


def test_leakage_second_simulation(hv_inv, tmp_path):
    result, _, _ = hv_inv
    leakage = {entry["state"]["A"]: entry["watt"] for entry in result["leakage"]}
    devices = _case_deck("hv_off_devices.sp", tmp_path)
    # the two states differ by more than twice, so a swap fails
    assert devices["pmos_off"] > 2 * devices["nmos_off"]
    assert leakage[0] == pytest.approx(devices["nmos_off"], rel=0.05)
    assert leakage[1] == pytest.approx(devices["pmos_off"], rel=0.05)


def test_capacitance_hand_calculation(hv_inv):
    result, _, _ = hv_inv
    # gate area times the inversion capacitance given in the andorcheck architecture (process
    # and operating points), plus the extracted wiring of A, with the A to Y coupling counted
    # twice for the opposite swing
    nmos = 1.0 * 0.45 * 5.6
    pmos = 2.0 * 0.4 * 4.7
    wiring = 0.0
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and "A" in words[1:3]:
            wiring += float(words[3]) * 1e15 * (2 if "Y" in words[1:3] else 1)
    assert wiring > 0
    hand = nmos + pmos + wiring
    for edge in ("rise", "fall"):
        measured = result["capacitance_ff"]["A"][edge]
        # the gate sits below inversion for part of the swing, so the figure is lower
        assert 0.7 * hand < measured < hand, (edge, measured, hand)


def test_energy_second_simulation(hv_inv, tmp_path):
    result, _, _ = hv_inv
    arc = result["arcs"][0]
    unloaded = {edge: value * 1e15 for edge, value in _case_deck("hv_inv_unloaded.sp",
                                                                   tmp_path).items()}
    # internal energy at 0.1 ns and 20 fF against the supply energy with no load at all
    rise, fall = arc["rise_energy"][0][1], arc["fall_energy"][0][1]
    assert unloaded["rise"] > 40 and unloaded["fall"] < 0
    assert rise == pytest.approx(unloaded["rise"], rel=0.1)
    assert fall == pytest.approx(unloaded["fall"], abs=3.0)


def test_hv_inv_tables(hv_inv):
    result, _, _ = hv_inv
    arc = result["arcs"][0]
    assert (arc["output"], arc["pin"], arc["sense"]) == ("Y", "A", "negative_unate")
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        values = arc[table]
        # slower with load, and the transitions slower with the input
        assert values[0][0] < values[0][1] and values[1][0] < values[1][1], table
    assert arc["rise_transition"][0][0] < arc["rise_transition"][1][0]
    # the PMOS is the weaker side
    assert arc["cell_rise"][0][1] > arc["cell_fall"][0][1]


@pytest.fixture(scope="module")
def aoi21(tmp_path_factory):
    out = tmp_path_factory.mktemp("aoi21")
    lef = out / "case_aoi21.lef"
    lef.write_text("MACRO case_aoi21\n  SIZE 3.36 BY 6.72 ;\nEND case_aoi21\n")
    characteriser = char.Characteriser(out, jobs(), **SMALL_GRID)
    return characteriser.cell("case_aoi21", TT, CASES / "case_aoi21.spice", lef,
                              ["A1", "A2", "B1"], {"Y": "!((A1&A2)|B1)"})


def test_slowest_side_state(aoi21):
    arc = next(arc for arc in aoi21["arcs"] if arc["pin"] == "B1")
    assert [side["state"] for side in arc["sides"]] == [
        {"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    rises = [side["cell_rise"][0][1] for side in arc["sides"]]
    # both A1 and A2 low pull up through two PMOS in parallel, the faster side state
    assert rises[0] < min(rises[1:])
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        expected = char.slowest([side[table] for side in arc["sides"]])
        assert arc[table] == expected


def test_side_state_capacitance(aoi21):
    assert set(aoi21["capacitance_ff"]) == {"A1", "A2", "B1"}
    assert len(aoi21["leakage"]) == 8


@pytest.mark.parametrize("cell, message", [
    ("nosuchcell", "no function is given for nosuchcell"),
    ("ierl_hv_buf", "cannot read"),
    ("hv_inv", "cannot read"),
])
def test_command_refuses_in_one_line(cell, message, tmp_path):
    done = subprocess.run([sys.executable, "-m", "andorcheck.characterise", cell, "--out",
                           str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode != 0
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("characterise: ") and message in lines[0]
    if message == "cannot read":
        assert str(tmp_path / "extracted" / f"{cell}.spice") in lines[0]


# command under bad input

CORNERS = ("tt_3p30V_25C", "ss_3p00V_125C")


def command(*args):
    return subprocess.run([sys.executable, "-m", "andorcheck.characterise", *args], cwd=ROOT,
                          capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))


def refused(done, *parts):
    assert done.returncode != 0, done.stdout
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("characterise: "), done.stderr
    for part in parts:
        assert part in lines[0], (part, lines[0])


@pytest.fixture
def earlier(tmp_path):
    out = tmp_path / "build"
    for folder in ("extracted", "lef"):
        shutil.copytree(ROOT / "build" / folder, out / folder)
    for corner in CORNERS:
        run = out / "characterise" / corner / "hv_inv" / "leakage_A0"
        run.mkdir(parents=True)
        (run / "run.log").write_text("earlier run\n")
        (out / "characterise" / corner / "hv_inv.json").write_text("{}\n")
        (out / "characterise" / corner / "hv_tap.json").write_text("{}\n")
    for folder, name in (("lib", "andorcheck_tt_3p30V_25C.lib"), ("verilog", "hv_inv.v")):
        (out / folder).mkdir()
        (out / folder / name).write_text("earlier\n")
    return out


def results(out):
    return {path.relative_to(out): path.read_bytes() for path in sorted(out.rglob("*"))
            if path.is_file() and path.relative_to(out).parts[0] in ("characterise", "lib",
                                                                       "verilog")}


def test_garbled_value_refused(earlier):
    netlist = earlier / "extracted" / "hv_inv.spice"
    netlist.write_text(netlist.read_text().replace("Cw0 A VDD 7.313e-17", "Cw0 A VDD 5X"))
    before = results(earlier)
    refused(command("hv_inv", "--out", str(earlier), "--jobs", "2"), f"{netlist}:5", "5X")
    assert results(earlier) == before


def test_truncated_netlist_keeps_earlier_results(earlier):
    netlist = earlier / "extracted" / "hv_inv.spice"
    netlist.write_text(netlist.read_text()[:400])
    before = results(earlier)
    refused(command("hv_inv", "--out", str(earlier), "--jobs", "2"), str(netlist), ".ends")
    assert results(earlier) == before


def test_missing_cdl_refused(earlier, tmp_path):
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    before = results(earlier)
    refused(command("hv_tap", "--root", str(root), "--out", str(earlier)),
            str(root / "cells" / "hv_tap.cdl"))
    assert results(earlier) == before


def test_truncated_cdl_refused(earlier, tmp_path):
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    text = (ROOT / "cells" / "hv_inv.cdl").read_text()
    (root / "cells" / "hv_inv.cdl").write_text(text[:text.index(".ENDS")])
    refused(command("hv_inv", "--root", str(root), "--out", str(earlier)),
            str(root / "cells" / "hv_inv.cdl"))


@pytest.mark.parametrize("folder", ["lib", "verilog", "characterise/ss_3p00V_125C"])
def test_unwritable_out_refused(earlier, folder):
    blocked = earlier / folder
    shutil.rmtree(blocked)
    blocked.write_text("a file where a folder must go\n")
    before = results(earlier)
    refused(command("hv_tap", "--out", str(earlier)), str(blocked))
    assert results(earlier) == before


def test_limits_value_refused(earlier, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((ROOT / "signoff" / "andorcheck.limits.toml").read_text()
                      .replace("vdd = 3.3\n", 'vdd = "3.3V"\n'))
    before = results(earlier)
    refused(command("hv_tap", "--out", str(earlier), "--limits", str(limits)), str(limits),
            "vdd", "3.3V")
    assert results(earlier) == before


def test_run_replaces_only_its_own_results(earlier):
    done = command("hv_tap", "--out", str(earlier), "--jobs", "2")
    assert done.returncode == 0, done.stderr
    lines = [line.strip() for line in done.stdout.splitlines()]
    for corner in CORNERS:
        assert f"{corner} hv_tap: 1/1 ngspice runs" in lines
        assert (earlier / "characterise" / corner / "hv_inv" / "leakage_A0" / "run.log").exists()
        assert (earlier / "characterise" / corner / "hv_inv.json").read_text() == "{}\n"
        assert '"cell": "hv_tap"' in (earlier / "characterise" / corner / "hv_tap.json").read_text()
        assert (earlier / "characterise" / corner / "hv_tap" / "leakage_none" / "run.log").exists()
    assert "cell (hv_tap)" in (earlier / "lib" / "andorcheck_tt_3p30V_25C.lib").read_text()
    assert (earlier / "verilog" / "hv_tap.v").exists()
    assert (earlier / "verilog" / "hv_inv.v").read_text() == "earlier\n"
    assert sorted(path.name for path in earlier.iterdir()) == ["characterise", "extracted",
                                                               "lef", "lib", "verilog"]


def test_failed_run_keeps_earlier_results(earlier):
    netlist = earlier / "extracted" / "hv_inv.spice"
    netlist.write_text(netlist.read_text().replace("sg13_hv_pmos", "nomodel"))
    before = results(earlier)
    done = command("hv_inv", "--out", str(earlier), "--jobs", "2")
    refused(done, "ngspice failed in", str(earlier / char.PARTIAL))
    assert results(earlier) == before
