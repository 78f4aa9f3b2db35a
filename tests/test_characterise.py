import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from andorcheck import characterise as char
from andorcheck.characterise import CharacteriseError, Corner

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
                                  "kind = 'cells'\n", "[[corner]\n"])
def test_corners_refused(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError):
        char.corners(path)


def test_corners_missing_file(tmp_path):
    with pytest.raises(CharacteriseError):
        char.corners(tmp_path / "none.toml")


def test_indices():
    char.check_indices(char.TRANSITIONS_NS, char.LOADS_FF)
    char.check_indices((0.1, 0.2), (1.0, 1.5))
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
    with pytest.raises(CharacteriseError):
        char.check_indices(transitions, loads)


# netlist and abstract

def test_subckt_ports(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* x\n.subckt other A Y\n.ends\n.SUBCKT cell A B\n+ Y VDD VSS\n.ends\n")
    assert char.subckt_ports(path, "cell") == ["A", "B", "Y", "VDD", "VSS"]
    with pytest.raises(CharacteriseError):
        char.subckt_ports(path, "cel")
    with pytest.raises(CharacteriseError):
        char.subckt_ports(tmp_path / "none.spice", "cell")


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
    with pytest.raises(CharacteriseError, match="ngspice"):
        char.run("* garbled\nvx a 0 pwl(0\n.tran 1n\n.end\n", tmp_path / "run",
                 ("delay_rise",), char.spiceinit())


def test_run_without_measure(tmp_path):
    deck = "* no measure\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(CharacteriseError, match="delay_rise"):
        char.run(deck, tmp_path / "run", ("delay_rise",), char.spiceinit())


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
    characteriser = char.Characteriser(out, char.cores(), **SMALL_GRID)
    result = characteriser.cell("hv_inv", TT, NETLIST, ROOT / "lef" / "hv_inv.lef", ["A"],
                                {"Y": "!A"})
    return result, characteriser.runs


def test_hv_inv_runs(hv_inv):
    result, runs = hv_inv
    # two leakage states, then one run per grid point carrying both edges
    assert runs == 2 + 4
    assert result["runs"] == runs
    assert result["area_um2"] == pytest.approx(1.44 * 5.04)


def test_leakage_second_simulation(hv_inv, tmp_path):
    result, _ = hv_inv
    leakage = {entry["state"]["A"]: entry["watt"] for entry in result["leakage"]}
    devices = _case_deck("hv_off_devices.sp", tmp_path)
    # the two states differ by more than twice, so a swap fails
    assert devices["pmos_off"] > 2 * devices["nmos_off"]
    assert leakage[0] == pytest.approx(devices["nmos_off"], rel=0.05)
    assert leakage[1] == pytest.approx(devices["pmos_off"], rel=0.05)


def test_capacitance_hand_calculation(hv_inv):
    result, _ = hv_inv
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
    result, _ = hv_inv
    arc = result["arcs"][0]
    unloaded = {edge: value * 1e15 for edge, value in _case_deck("hv_inv_unloaded.sp",
                                                                   tmp_path).items()}
    # internal energy at 0.1 ns and 20 fF against the supply energy with no load at all
    rise, fall = arc["rise_energy"][0][1], arc["fall_energy"][0][1]
    assert unloaded["rise"] > 40 and unloaded["fall"] < 0
    assert rise == pytest.approx(unloaded["rise"], rel=0.1)
    assert fall == pytest.approx(unloaded["fall"], abs=3.0)


def test_hv_inv_tables(hv_inv):
    result, _ = hv_inv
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
    characteriser = char.Characteriser(out, char.cores(), **SMALL_GRID)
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
