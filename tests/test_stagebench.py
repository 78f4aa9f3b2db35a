import re
from pathlib import Path

import pytest

from andorcheck import pipeline, stagebench
from andorcheck.pipeline import PipelineError
from andorcheck.stagebench import BenchError, Setting

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "ierl_probe_netlist.spice"
DECK = ROOT / "benches" / "pipeline.sp"

T = 20e-9
VDD = 3.3
RESOLUTION = T / 2 ** stagebench.SEARCH_STEPS
ENVIRONMENT = {"SIGNOFF_DIR": "build/stage", "SIGNOFF_HEADER": "build/header.sp",
               "SIGNOFF_NETLIST": "build/ierl_hv_buf.spice", "SIGNOFF_VDD": "3.3",
               "SIGNOFF_TR": "20n"}


def setting(tmp_path, ramp=T):
    return Setting(tmp_path, tmp_path / "header.sp", tmp_path / "netlist.spice", VDD, ramp)


def without(text, name):
    return "".join(line for line in text.splitlines(keepends=True)
                   if not line.startswith(name + " "))


def device_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line.strip() and line[0] not in ".*"}


# bisection

@pytest.mark.parametrize("good, bad, edge", [(0.0, 1.0, 0.3), (0.0, -1.0, -0.3), (1.0, 0.0, 0.7),
                                             (0.0, 1.0, 0.9), (0.0, -1.0, -0.1)])
def test_bisect_shift(good, bad, edge):
    def passes(shift):
        return shift <= edge if bad > good else shift >= edge

    steps = 10
    found = stagebench.bisect_shift(passes, good, bad, steps)
    assert passes(found)
    assert abs(found - edge) < abs(bad - good) / 2 ** steps


def test_bisect_shift_without_steps():
    assert stagebench.bisect_shift(lambda shift: True, 0.0, 1.0, 0) == 0.0


# setup and hold

def interval_trial(low, high, calls=None):
    def trial(setting, shift, count):
        if calls is not None:
            calls.append(count)
        return low <= shift <= high
    return trial


@pytest.mark.parametrize("low, high", [(-0.3 * T, 0.4 * T), (-0.45 * T, 0.15 * T)])
def test_constraints(tmp_path, capsys, low, high):
    calls = []
    found = stagebench.constraints(setting(tmp_path), interval_trial(low, high, calls))
    setup = (T / 2 - high) * 1e9
    hold = (T / 2 + low) * 1e9
    assert 0 <= found["setup_ns"] - setup < RESOLUTION * 1e9
    assert 0 <= found["hold_ns"] - hold < RESOLUTION * 1e9
    assert found["search_runs"] == 3 + 2 * stagebench.SEARCH_STEPS
    assert calls == list(range(1, found["search_runs"] + 1))

    # margins are the survived shifts as a share of T, so they sit just inside the interval
    assert 0 <= 100 * high / T - found["setup_margin_pct"] < 100 * RESOLUTION / T
    assert 0 <= -100 * low / T - found["hold_margin_pct"] < 100 * RESOLUTION / T

    # a line per finished run, which signoff must not take for a figure
    lines = capsys.readouterr().out.splitlines()
    total = found["search_runs"]
    assert [line.split(",")[0] for line in lines] == [f"stagebench: search {k}/{total}"
                                                      for k in range(1, total + 1)]
    assert not any(re.match(r"\s*[A-Za-z_]\w*\s*=", line) for line in lines)


@pytest.mark.parametrize("low, high, message", [
    (0.1 * T, 0.5 * T, "fails with the data of its own pipeline"),
    (-0.5 * T, -0.1 * T, "fails with the data of its own pipeline"),
    (-0.5 * T, T, "still works"),
    (-T, 0.5 * T, "still works"),
])
def test_constraints_refused(tmp_path, low, high, message):
    with pytest.raises(BenchError, match=message):
        stagebench.constraints(setting(tmp_path), interval_trial(low, high))


# data source

def pwl_points(line):
    match = re.fullmatch(r"vd d 0 pwl\((.*)\)", line)
    assert match
    numbers = [float(word) for word in match.group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


@pytest.mark.parametrize("shift", [2e-9, -3e-9])
def test_data_source(shift):
    points = pwl_points(stagebench.data_source((0, 1, 1, 0, 1), T, shift))
    expected = [(0, 0)]
    for n, (before, after) in ((1, (0, 1)), (3, (1, 0)), (4, (0, 1))):
        t = (2 * n - 1) * T + shift
        expected += [(t - 1e-12, before), (t, after)]
    assert points == [(pytest.approx(t, abs=1e-15), value) for t, value in expected]


def test_data_source_without_change():
    assert stagebench.data_source((1, 1, 1), T, 0.0) == "vd d 0 pwl(0 1)"


# judgement of a stage

def stage_wave(items=stagebench.SEARCH_ITEMS):
    """Ideal stage 1: item n held at (2n + 1)T, both rails at 0 V at every 2nT."""
    time = [k * T for k in range(2 * len(items) + 1)]
    x1, x1_n = [], []
    for k in range(len(time)):
        item = items[(k - 1) // 2] if k % 2 else None
        x1.append(VDD if item == 1 else 0.0)
        x1_n.append(VDD if item == 0 else 0.0)
    return pipeline.Waveform(time, {"x1": x1, "x1_n": x1_n})


def set_level(wave, name, k, value):
    wave.vectors[name][k] = value
    return wave


def judge(wave):
    return stagebench.works(wave, VDD, T, stagebench.SEARCH_ITEMS)


def test_works():
    assert judge(stage_wave())


# item 1 is a 1 and item 2 a 0, so each rail is the true one once
@pytest.mark.parametrize("n, rail", [(1, "x1"), (2, "x1_n")])
@pytest.mark.parametrize("offset, passed", [(0.0, True), (1e-3, True), (-1e-3, False)])
def test_works_true_rail_at_peak(n, rail, offset, passed):
    wave = set_level(stage_wave(), rail, 2 * n + 1, pipeline.HIGH * VDD + offset)
    assert judge(wave) is passed


@pytest.mark.parametrize("n, rail", [(1, "x1_n"), (2, "x1")])
@pytest.mark.parametrize("offset, passed", [(0.0, True), (-1e-3, True), (1e-3, False)])
def test_works_false_rail_at_peak(n, rail, offset, passed):
    wave = set_level(stage_wave(), rail, 2 * n + 1, pipeline.LOW * VDD + offset)
    assert judge(wave) is passed


@pytest.mark.parametrize("rail, other", [("x1", "x1_n"), ("x1_n", "x1")])
@pytest.mark.parametrize("offset, passed", [(0.0, True), (-1e-3, True), (1e-3, False)])
def test_works_residual(rail, other, offset, passed):
    trough = 2 * 3 + 2
    wave = stage_wave()
    set_level(wave, rail, trough, stagebench.RESIDUAL_LIMIT * VDD + offset)
    set_level(wave, other, trough, 0.02 * VDD)
    assert judge(wave) is passed


def test_works_ignores_first_item():
    assert judge(set_level(stage_wave(), "x1", 1, 0.5 * VDD))


def test_works_on_a_short_run():
    wave = stage_wave(stagebench.SEARCH_ITEMS[:-1])
    with pytest.raises(PipelineError):
        judge(wave)


# probed cell

def test_probed_cell():
    text, probes = stagebench.probed_cell(NETLIST.read_text())
    assert probes == {"n4": ["vpn4_0"], "n10": ["vpn10_0", "vpn10_1", "vpn10_2"],
                      "n2": ["vpn2_0"]}
    lines = text.splitlines()
    assert lines[0] == ".subckt ierl_hv_buf_probe A A_N X X_N PC PCN VDD VSS"
    assert lines[-1] == ".ends ierl_hv_buf_probe"
    found = device_lines(text)

    # each source runs from the cell's node into the probe, which replaces that terminal
    assert found["vpn4_0"] == ["vpn4_0", "X_N", "pn4_0", "0"]
    assert found["X4"][1:4] == ["pn4_0", "A_N", "c4"]
    assert found["vpn2_0"] == ["vpn2_0", "X_N", "pn2_0", "0"]
    assert found["X2"][1:4] == ["VSS", "X", "pn2_0"]
    for k in range(3):
        assert found[f"vpn10_{k}"] == [f"vpn10_{k}", "PC", f"pn10_{k}", "0"]
    assert found["X10"][1:4] == ["c4", "PCN", "pn10_0"]
    assert found["X12"][1:4] == ["pn10_1", "PCN", "c4"]
    assert found["X15"][1:4] == ["c4", "PCN", "pn10_2"]


def test_probed_cell_leaves_other_devices():
    original = device_lines(NETLIST.read_text())
    found = device_lines(stagebench.probed_cell(NETLIST.read_text())[0])
    for name in ("X0", "X1", "X3", "X5", "X7", "X9", "X11", "X14", "Cw18", "Cw29"):
        assert found[name] == original[name]
    assert len(found) == len(original) + 5


@pytest.mark.parametrize("name", ["X4", "X2", "X12"])
def test_probed_cell_missing_device(name):
    with pytest.raises(BenchError, match="probed devices"):
        stagebench.probed_cell(without(NETLIST.read_text(), name))


def test_probed_cell_with_a_fourth_finger():
    text = NETLIST.read_text().replace(".ends", "X16 PC PCN c4 VSS sg13_hv_nmos w=1u l=0.45u\n.ends")
    with pytest.raises(BenchError, match="probed devices"):
        stagebench.probed_cell(text)


def test_probed_cell_without_subcircuit():
    text = NETLIST.read_text().replace(".subckt ierl_hv_buf ", ".subckt hv_inv ")
    with pytest.raises(BenchError, match="no subcircuit"):
        stagebench.probed_cell(text)


# flip deck

def flipped(tmp_path, deck_text):
    _, probes = stagebench.probed_cell(NETLIST.read_text())
    return stagebench.flip_deck(setting(tmp_path), deck_text, probes)


def bench_body():
    return DECK.read_text().split("\n", 1)[1]


def test_flip_deck_probes_stage_two(tmp_path):
    lines = flipped(tmp_path, bench_body()).splitlines()
    stages = [line for line in lines if re.match(r"x\d ", line)]
    assert stages == ["x1 a a_n x1 x1_n pc pcn vdd vss1 ierl_hv_buf",
                      "x2 x1 x1_n x2 x2_n pcn pc vdd vss2 ierl_hv_buf_probe",
                      "x3 x2 x2_n x3 x3_n pc pcn vdd vss3 ierl_hv_buf",
                      "x4 x3 x3_n x4 x4_n pcn pc vdd vss4 ierl_hv_buf"]
    assert [line for line in lines if line.startswith(".end")] == [".endc", ".end"]
    assert lines[-1] == ".end"
    assert "delay_meas_s" in "\n".join(lines)


def test_flip_deck_measures(tmp_path):
    text = flipped(tmp_path, bench_body())
    assert ".param vdd=3.3 tr=2.000000e-08" in text.splitlines()
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\.meas tran (q_\w+) integ par\('(-?)\((.*)\)'\) from=(\S+) to=(\S+)",
                             line)
        if match:
            found[match.group(1)] = (match.group(2), match.group(3).split(" + "),
                                     float(match.group(4)), float(match.group(5)))
    flip, repeat = (6 * T, 7 * T), (4 * T, 5 * T)
    fingers = [f"i(v.x2.vpn10_{k})" for k in range(3)]
    assert found == {
        "q_n4_flip": ("-", ["i(v.x2.vpn4_0)"], *map(pytest.approx, flip)),
        "q_n4_repeat": ("-", ["i(v.x2.vpn4_0)"], *map(pytest.approx, repeat)),
        "q_n10_flip": ("", fingers, *map(pytest.approx, flip)),
        "q_n10_repeat": ("", fingers, *map(pytest.approx, repeat)),
        "q_n2_flip": ("", ["i(v.x2.vpn2_0)"], *map(pytest.approx, flip)),
        "q_n2_repeat": ("", ["i(v.x2.vpn2_0)"], *map(pytest.approx, repeat)),
    }


def test_flip_deck_without_stage_two(tmp_path):
    deck = re.sub(r"^x2 .*\n", "", bench_body(), flags=re.M)
    with pytest.raises(BenchError, match="no single stage x2"):
        flipped(tmp_path, deck)


def test_flip_deck_with_two_stage_twos(tmp_path):
    deck = bench_body().replace("x3 x2 x2_n x3 x3_n", "x2 x2 x2_n x3 x3_n")
    with pytest.raises(BenchError, match="no single stage x2"):
        flipped(tmp_path, deck)


# environment

def set_environment(monkeypatch, **changes):
    for name, value in dict(ENVIRONMENT, **changes).items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


def test_setting_from_environment(monkeypatch):
    set_environment(monkeypatch)
    found = Setting.from_environment()
    assert found.folder == Path("build/stage") and found.netlist == Path("build/ierl_hv_buf.spice")
    assert found.header == Path("build/header.sp")
    assert found.vdd == 3.3 and found.ramp == pytest.approx(20e-9)


@pytest.mark.parametrize("name", sorted(ENVIRONMENT))
@pytest.mark.parametrize("value", [None, ""])
def test_setting_missing_variable(monkeypatch, name, value):
    set_environment(monkeypatch, **{name: value})
    with pytest.raises(BenchError, match=f"{name} not set"):
        Setting.from_environment()


@pytest.mark.parametrize("name, value", [("SIGNOFF_TR", "fast"), ("SIGNOFF_TR", "20 ns"),
                                         ("SIGNOFF_VDD", "3.3V")])
def test_setting_garbled_variable(monkeypatch, name, value):
    set_environment(monkeypatch, **{name: value})
    with pytest.raises(BenchError):
        Setting.from_environment()


@pytest.mark.parametrize("mode", ["constraints", "flip"])
def test_main_without_environment(monkeypatch, capsys, mode):
    set_environment(monkeypatch, SIGNOFF_NETLIST=None, SIGNOFF_TR=None)
    assert stagebench.main([mode]) != 0
    assert "SIGNOFF_NETLIST, SIGNOFF_TR not set" in capsys.readouterr().err


@pytest.mark.parametrize("name, value", [("SIGNOFF_TR", "fast"), ("SIGNOFF_VDD", "3.3V")])
def test_main_with_garbled_variable(monkeypatch, capsys, name, value):
    set_environment(monkeypatch, **{name: value})
    assert stagebench.main(["constraints"]) != 0
    assert capsys.readouterr().err.startswith("stagebench: ")


def test_search_run_covers_last_trough():
    setting = stagebench.Setting("/tmp", "/tmp/header.spice", "/tmp/cells.spice", 3.3, 50e-9)
    deck = stagebench.search_deck(setting, 0.0)
    stop = float(re.search(r"^\.tran \S+ (\S+)$", deck, re.M).group(1))
    last_trough = (2 * (len(stagebench.SEARCH_ITEMS) - 1) + 2) * setting.ramp
    assert stop >= last_trough + setting.ramp / 2


# unreadable netlists and failed runs

def truncated(tmp_path):
    text = NETLIST.read_text()
    path = tmp_path / "cut.spice"
    path.write_text(text[:text.index(".ends")])
    return path, text.splitlines().index(next(line for line in text.splitlines()
                                               if line.startswith(".subckt ierl_hv_buf"))) + 1


def test_check_netlist(tmp_path):
    assert stagebench.check_netlist(NETLIST) == NETLIST.read_text()
    path, line = truncated(tmp_path)
    with pytest.raises(BenchError, match=rf"cut.spice:{line}: .subckt ierl_hv_buf has no .ends"):
        stagebench.check_netlist(path)
    other = tmp_path / "other.spice"
    other.write_text(NETLIST.read_text().replace(".subckt ierl_hv_buf ", ".subckt hv_inv "))
    with pytest.raises(BenchError, match="other.spice: no .subckt ierl_hv_buf"):
        stagebench.check_netlist(other)
    with pytest.raises(BenchError, match="cannot read netlist .*absent.spice"):
        stagebench.check_netlist(tmp_path / "absent.spice")


@pytest.mark.parametrize("mode", ["constraints", "flip"])
def test_main_names_a_truncated_netlist(monkeypatch, capsys, tmp_path, mode):
    path, line = truncated(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    set_environment(monkeypatch, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header),
                    SIGNOFF_NETLIST=str(path))
    assert stagebench.main([mode]) == 1
    assert capsys.readouterr().err == (f"stagebench: {path}:{line}: .subckt ierl_hv_buf has no "
                                       ".ends, the netlist is cut short\n")


def test_failed_ngspice_run_names_netlist_and_cause(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n")
    deck = f"* run\n.include {netlist}\nx1 a b nosuch\n.tran 1n 10n\n.end\n"
    with pytest.raises(BenchError) as raised:
        stagebench.run(deck, tmp_path / "search01", netlist)
    message = str(raised.value)
    assert message.startswith(f"ngspice on {netlist} failed in {tmp_path}/search01/run.log: ")
    assert message.endswith("Error: unknown subckt: x1 a b nosuch")
    assert "\n" not in message


def test_flip_prints_its_run(monkeypatch, capsys, tmp_path):
    def run(deck, folder, netlist):
        folder.mkdir(parents=True)
        charges = (("n4", 30), ("n10", 30), ("n2", 5))
        (folder / "run.log").write_text("".join(f"q_{role}_{kind} = {value}e-15\n"
                                                for role, value in charges
                                                for kind in ("flip", "repeat")))
        return folder

    monkeypatch.setattr(stagebench, "run", run)
    test_setting = Setting(tmp_path, tmp_path / "header.sp", NETLIST, VDD, T)
    figures = stagebench.flip(test_setting, DECK)
    assert figures["chain_difference_fc"] == pytest.approx(0)
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "stagebench: flip run 1/1 done"
    assert not any(re.match(r"\s*[A-Za-z_]\w*\s*=", line) for line in lines)
