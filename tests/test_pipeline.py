import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from andorcheck import pipeline
from andorcheck.pipeline import PipelineError

ROOT = Path(__file__).resolve().parents[1]

T = 20e-9
VDD = 3.3
SAMPLES = 20
STAGES = 4
DATA = [0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0]

# delays of whole samples keep the crossings of X1 exact
DELAY = 1e-9

CLOCK_CURRENT = 2e-6
VSS_CURRENTS = [0.2e-6, 0.4e-6, 0.6e-6, 0.8e-6]
STATIC_CURRENT = 1e-6

# measures of the ideal run
PC_ENERGY = 1.188e-12
VSS1_ENERGY = 8.91e-14
VDD_ENERGY = 1.188e-12

MEASURES = {"residual_meas_v": 0.0, "delay_meas_s": DELAY, "energy_pc_meas_j": PC_ENERGY,
            "energy_vss1_meas_j": VSS1_ENERGY}


def level(clock, t):
    swing = math.cos(math.pi * t / T)
    return VDD / 2 * (1 - swing) if clock == "pc" else VDD / 2 * (1 + swing)


def item(data, n):
    return data[n] if 0 <= n < len(data) else 0


def index(ramps):
    return round(ramps * SAMPLES)


def axis(length):
    return [i * T / SAMPLES for i in range(index(length) + 1)]


def ierl_run(data=DATA, length=29, delays=None, clock_current=CLOCK_CURRENT):
    """Ideal stages: stage k holds item n over (2n + k - 1)T to (2n + k + 1)T, and stage 1
    follows PC late by its delay."""
    delays = delays or {}
    time = axis(length)
    vectors = {name: [] for name in pipeline.IERL_VECTORS}
    for i, t in enumerate(time):
        vectors["pc"].append(level("pc", t))
        vectors["pcn"].append(level("pcn", t))
        vectors["d"].append(float(item(data, (i + SAMPLES) // (2 * SAMPLES))))
        vectors["i_pc"].append(-clock_current)
        vectors["i_pcn"].append(-clock_current)
        for k in range(1, STAGES + 1):
            clock = "pc" if k % 2 else "pcn"
            n = (i - (k - 1) * SAMPLES) // (2 * SAMPLES)
            shift = delays.get(n, DELAY) if k == 1 else 0
            true, false = (f"x{k}", f"x{k}_n") if item(data, n) else (f"x{k}_n", f"x{k}")
            vectors[true].append(level(clock, t - shift) if n >= 0 else 0.0)
            vectors[false].append(0.0)
            vectors[f"i_vss{k}"].append(VSS_CURRENTS[k - 1] * level(clock, t) / VDD)
    return time, vectors


def static_run():
    time = axis(29)
    vectors = {name: [] for name in pipeline.STATIC_VECTORS}
    for i, t in enumerate(time):
        value = item(DATA, (i + SAMPLES) // (2 * SAMPLES))
        vectors["ref"].append(level("pc", t))
        vectors["vdd"].append(VDD)
        vectors["d"].append(VDD * value)
        for k in range(1, STAGES + 1):
            vectors[f"y{k}"].append(VDD * (value ^ k % 2))
        vectors["i_vdd"].append(-STATIC_CURRENT)
    return time, vectors


def write_wrdata(path, time, vectors, names):
    rows = (" ".join(f" {t!r} {vectors[name][i]!r}" for name in names)
            for i, t in enumerate(time))
    path.write_text("\n".join(rows) + "\n")
    return path


def write_log(path, **values):
    lines = ["Circuit: * ierl_hv_buf: four-stage pipeline on a two-phase sinusoidal power clock",
             "", "Measurements for Transient Analysis", ""]
    for name, value in values.items():
        if value is None:
            continue
        text = value if isinstance(value, str) else f"{value:.6e}"
        lines.append(f"{name:<20}=  {text}")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(folder, run=None, **measures):
    time, vectors = run or ierl_run()
    write_wrdata(folder / "pipeline.txt", time, vectors, pipeline.IERL_VECTORS)
    write_log(folder / "run.log", **{**MEASURES, **measures})
    return folder


def post(folder, run=None, **measures):
    return pipeline.post_ierl(write_run(folder, run, **measures), VDD)


def write_static(folder, run=None, energy=VDD_ENERGY):
    time, vectors = run or static_run()
    write_wrdata(folder / "pipeline.txt", time, vectors, pipeline.STATIC_VECTORS)
    write_log(folder / "run.log", energy_vdd_meas_j=energy)
    return folder


def post_static(folder, run=None, energy=VDD_ENERGY):
    return pipeline.post_static(write_static(folder, run, energy), VDD)


def exit_code(argv):
    try:
        return pipeline.main(argv)
    except SystemExit as stop:
        return stop.code


def printed(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines())}


# ideal run

def test_ideal_run_has_no_mismatch_or_residual(tmp_path):
    figures = post(tmp_path)
    assert figures["ramp_ns"] == pytest.approx(20, rel=1e-9)
    assert figures["mismatches"] == 0
    assert figures["residual_v"] < 0.021
    assert figures["delay_ps"] == pytest.approx(1000, abs=1e-6)
    assert sorted(figures["delays"]) == [1, 2, 5, 7, 8]


def test_energy_per_stage_per_period_and_vss_share(tmp_path):
    # 2 uA from each clock at a mean of 1.65 V for 9 periods of 40 ns, over 4 stages
    figures = post(tmp_path)
    assert figures["energy_fj"] == pytest.approx(66.0, rel=1e-6)
    assert figures["pc_energy_j"] == pytest.approx(1.188e-12, rel=1e-6)

    # stage k sinks k * 0.2 uA * clock / VDD, 2 uA * 3/8 VDD in all against 4 uA * VDD/2
    assert figures["vss1_energy_j"] == pytest.approx(8.91e-14, rel=1e-6)
    assert figures["vss_share_pct"] == pytest.approx(37.5, rel=1e-6)


def test_clocks_without_energy_raise(tmp_path):
    with pytest.raises(PipelineError, match="no energy"):
        post(tmp_path, ierl_run(clock_current=-CLOCK_CURRENT))


# data match at the peak of the clock

@pytest.mark.parametrize("fraction, mismatches", [(0.901, []), (0.899, [(2, 5)])])
def test_true_rail_against_high_threshold(tmp_path, fraction, mismatches):
    time, vectors = ierl_run()
    vectors["x2"][index(12)] = fraction * VDD
    figures = post(tmp_path, (time, vectors))
    assert figures["mismatch_list"] == mismatches
    assert figures["mismatches"] == len(mismatches)


@pytest.mark.parametrize("fraction, mismatches", [(0.099, []), (0.101, [(2, 5)])])
def test_false_rail_against_low_threshold(tmp_path, fraction, mismatches):
    time, vectors = ierl_run()
    vectors["x2_n"][index(12)] = fraction * VDD
    figures = post(tmp_path, (time, vectors))
    assert figures["mismatch_list"] == mismatches


@pytest.mark.parametrize("lows, lowest", [
    ({(2, 12): 0.95, (3, 17): 0.97}, 95.0),
    ({(2, 12): 0.97, (3, 17): 0.95}, 95.0),
])
def test_lowest_high_output_both_orders(tmp_path, lows, lowest):
    """x2 holds item 5, a 1, at its peak 12T and x3 item 7, a 1, at 17T."""
    time, vectors = ierl_run()
    for (stage, ramps), fraction in lows.items():
        rail = "x2" if stage == 2 else "x3"
        vectors[rail][index(ramps)] = fraction * VDD
    figures = post(tmp_path, (time, vectors))
    assert figures["lowest_high_pct"] == pytest.approx(lowest, rel=1e-9)
    assert figures["mismatches"] == 0


def test_swapped_rails_count_once_per_stage_and_item(tmp_path):
    time, vectors = ierl_run()
    vectors["x3"][index(9)], vectors["x3_n"][index(9)] = VDD, 0.0
    assert post(tmp_path, (time, vectors))["mismatch_list"] == [(3, 3)]


# residual at the trough

@pytest.mark.parametrize("bumps, worst", [
    ({(1, 3, "x1"): 0.2, (4, 3, "x4"): 0.1}, (0.2, 1, 3, "x1")),
    ({(1, 3, "x1"): 0.1, (4, 3, "x4"): 0.2}, (0.2, 4, 3, "x4")),
    ({(3, 4, "x3"): 0.2, (3, 4, "x3_n"): 0.1}, (0.2, 3, 4, "x3")),
    ({(3, 4, "x3"): 0.1, (3, 4, "x3_n"): 0.2}, (0.2, 3, 4, "x3_n")),
])
def test_worst_residual_both_orders(tmp_path, bumps, worst):
    time, vectors = ierl_run()
    for (stage, n, rail), value in bumps.items():
        vectors[rail][index(2 * n + stage + 1)] = value
    figures = post(tmp_path, (time, vectors))
    found = (figures["residual_stage"], figures["residual_item"], figures["residual_rail"])
    assert found == worst[1:]
    assert figures["residual_v"] == pytest.approx(worst[0], abs=1e-9)
    assert figures["residual_pct"] == pytest.approx(100 * worst[0] / VDD, rel=1e-6)


# agreement with ngspice's measures

@pytest.mark.parametrize("offset, agrees", [(0.0019, True), (-0.0019, True),
                                            (0.0021, False), (-0.0021, False)])
def test_residual_agreement_limit(tmp_path, offset, agrees):
    time, vectors = ierl_run()
    vectors["x4_n"][index(17)] = 0.05
    run = (time, vectors)
    if agrees:
        post(tmp_path, run, residual_meas_v=0.05 + offset)
    else:
        with pytest.raises(PipelineError, match="residual of x4_n"):
            post(tmp_path, run, residual_meas_v=0.05 + offset)


@pytest.mark.parametrize("name, value, message", [
    ("energy_pc_meas_j", PC_ENERGY, "energy from PC"),
    ("energy_vss1_meas_j", VSS1_ENERGY, "energy of stage 1 to VSS"),
])
@pytest.mark.parametrize("error, agrees", [(0.0099, True), (-0.0099, True),
                                           (0.0101, False), (-0.0101, False)])
def test_energy_agreement_limit(tmp_path, name, value, message, error, agrees):
    # ngspice's figure is the reference of the relative limit
    measures = {name: value / (1 + error)}
    if agrees:
        post(tmp_path, **measures)
    else:
        with pytest.raises(PipelineError, match=message):
            post(tmp_path, **measures)


@pytest.mark.parametrize("offset, agrees", [(1.9e-12, True), (-1.9e-12, True),
                                            (2.1e-12, False), (-2.1e-12, False)])
def test_delay_agreement_limit(tmp_path, offset, agrees):
    if agrees:
        post(tmp_path, delay_meas_s=DELAY + offset)
    else:
        with pytest.raises(PipelineError, match="delay of stage 1"):
            post(tmp_path, delay_meas_s=DELAY + offset)


# delay over items

@pytest.mark.parametrize("delays, slowest", [({1: 2e-9, 7: 1e-9}, 1),
                                             ({1: 1e-9, 7: 2e-9}, 7)])
def test_greatest_delay_both_orders(tmp_path, delays, slowest):
    figures = post(tmp_path, ierl_run(delays=delays), delay_meas_s=delays[1])
    assert figures["delay_ps"] == pytest.approx(2000, abs=1e-6)
    assert max(figures["delays"], key=figures["delays"].get) == slowest


def test_data_without_a_one_raises(tmp_path):
    with pytest.raises(PipelineError, match="never evaluates a 1"):
        post(tmp_path, ierl_run(data=[0] * 12))


def test_item_one_not_a_one_raises(tmp_path):
    with pytest.raises(PipelineError, match="item 1 is not a 1"):
        post(tmp_path, ierl_run(data=[0, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0]))


def test_failing_stage_one_gives_no_delay_for_its_item(tmp_path):
    time, vectors = ierl_run()
    vectors["x1"][index(2):index(4)] = [0.0] * (index(4) - index(2))
    figures = post(tmp_path, (time, vectors), delay_meas_s=None)
    assert figures["mismatch_list"] == [(1, 1)]
    assert sorted(figures["delays"]) == [2, 5, 7, 8]


# ramp time

def stretched_clock(stretch):
    """PC with the half period after the crossing at 10.5 T longer by stretch."""
    start, end = 10.5 * T, 10.5 * T + (1 + stretch) * T
    values = []
    for t in axis(29):
        if t < start:
            phase = t / T
        elif t < end:
            phase = 10.5 + (t - start) / ((1 + stretch) * T)
        else:
            phase = t / T - stretch
        values.append(VDD / 2 * (1 - math.cos(math.pi * phase)))
    return values


def clock_wave(tmp_path, values):
    path = write_wrdata(tmp_path / "pipeline.txt", axis(29), {"pc": values}, ["pc"])
    return pipeline.read_wrdata(path, ["pc"])


@pytest.mark.parametrize("stretch", [0.009, -0.009])
def test_ramp_time_within_periodicity_limit(tmp_path, stretch):
    wave = clock_wave(tmp_path, stretched_clock(stretch))
    assert pipeline.ramp_time(wave, "pc", VDD) == pytest.approx(T, rel=1e-6)


@pytest.mark.parametrize("stretch", [0.011, -0.011])
def test_ramp_time_past_periodicity_limit(tmp_path, stretch):
    wave = clock_wave(tmp_path, stretched_clock(stretch))
    with pytest.raises(PipelineError, match="not periodic"):
        pipeline.ramp_time(wave, "pc", VDD)


# runs too short to judge

@pytest.mark.parametrize("length, message", [
    (2, "crosses VDD/2 only"),
    (3.8, "too short to judge"),
    (21, "outside the run"),
])
def test_short_run_raises(tmp_path, length, message):
    with pytest.raises(PipelineError, match=message):
        post(tmp_path, ierl_run(length=length))


def test_run_past_energy_window_passes(tmp_path):
    assert post(tmp_path, ierl_run(length=23))["mismatches"] == 0


# unreadable waveforms

def put(row, column, word):
    def edit(rows):
        rows[row][column] = word
    return edit


def drop_word(rows):
    rows[100].pop()


def add_word(rows):
    rows[100].append("0")


def repeat_row(rows):
    rows.insert(100, list(rows[100]))


def swap_rows(rows):
    rows[100], rows[101] = rows[101], rows[100]


def keep_two(rows):
    del rows[2:]


GARBLES = {
    "short row": (drop_word, "33 columns, expected 34"),
    "long row": (add_word, "35 columns, expected 34"),
    "word": (put(100, 5, "1.2.3"), "unreadable number"),
    "nan": (put(100, 5, "nan"), "not finite"),
    "infinity": (put(100, 5, "-inf"), "not finite"),
    "time apart": (put(100, 2, "1e-9"), "different time points"),
    "time repeated": (repeat_row, "time does not increase"),
    "time backwards": (swap_rows, "time does not increase"),
    "two rows": (keep_two, "holds 2 time points"),
    "empty": (lambda rows: rows.clear(), "holds 0 time points"),
}


def garble(path, edit):
    rows = [line.split() for line in path.read_text().splitlines()]
    edit(rows)
    path.write_text("".join(" ".join(words) + "\n" for words in rows))


@pytest.mark.parametrize("name", GARBLES)
def test_garbled_waveform_raises(tmp_path, name):
    write_run(tmp_path)
    edit, message = GARBLES[name]
    garble(tmp_path / "pipeline.txt", edit)
    with pytest.raises(PipelineError, match=message):
        pipeline.post_ierl(tmp_path, VDD)


def test_missing_waveform_raises(tmp_path):
    write_log(tmp_path / "run.log", **MEASURES)
    with pytest.raises(PipelineError, match="no waveform file"):
        pipeline.post_ierl(tmp_path, VDD)


# run.log

@pytest.mark.parametrize("name", MEASURES)
def test_log_without_measure_raises(tmp_path, name):
    with pytest.raises(PipelineError, match=name):
        post(tmp_path, **{name: None})


@pytest.mark.parametrize("text", ["failed", "1.2.3", "nan"])
def test_log_with_garbled_measure_raises(tmp_path, text):
    with pytest.raises(PipelineError, match="energy_pc_meas_j"):
        post(tmp_path, energy_pc_meas_j=text)


def test_measures_read_from_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Measurements for Transient Analysis\n\n"
                    "delay_meas_s        =  1.000000e-09 targ=  5.100000e-08 trig=  5.000000e-08\n"
                    "energy_pc_meas_j    =  1.188000e-12 from=  8.000000e-08 to=  4.400000e-07\n"
                    "residual_meas_v     =  failed\n"
                    "No. of Data Rows : 581\n")
    assert pipeline.measures(path) == {"delay_meas_s": 1e-9, "energy_pc_meas_j": 1.188e-12}


# static chain

def test_static_chain_energy_per_stage_per_period(tmp_path):
    # 1 uA from 3.3 V for 9 periods of 40 ns, over 4 stages
    figures = post_static(tmp_path)
    assert figures["mismatches"] == 0
    assert figures["energy_fj"] == pytest.approx(33.0, rel=1e-6)
    assert figures["vdd_energy_j"] == pytest.approx(1.188e-12, rel=1e-6)


@pytest.mark.parametrize("stage, fraction, mismatches", [
    (2, 0.901, []), (2, 0.899, [(2, 5)]), (1, 0.099, []), (1, 0.101, [(1, 5)]),
])
def test_static_outputs_against_thresholds(tmp_path, stage, fraction, mismatches):
    time, vectors = static_run()
    vectors[f"y{stage}"][index(10)] = fraction * VDD
    assert post_static(tmp_path, (time, vectors))["mismatch_list"] == mismatches


@pytest.mark.parametrize("error, agrees", [(0.0099, True), (-0.0099, True),
                                           (0.0101, False), (-0.0101, False)])
def test_static_energy_agreement_limit(tmp_path, error, agrees):
    energy = VDD_ENERGY / (1 + error)
    if agrees:
        post_static(tmp_path, energy=energy)
    else:
        with pytest.raises(PipelineError, match="energy from VDD"):
            post_static(tmp_path, energy=energy)


def test_static_log_without_measure_raises(tmp_path):
    with pytest.raises(PipelineError, match="energy_vdd_meas_j"):
        post_static(tmp_path, energy=None)


# command line

def test_command_line_prints_figures(tmp_path, capsys):
    time, vectors = ierl_run()
    vectors["x4_n"][index(17)] = 0.066
    write_run(tmp_path, (time, vectors), residual_meas_v=0.066)
    assert exit_code(["post", "--folder", str(tmp_path), "--vdd", "3.3"]) == 0
    figures = printed(capsys.readouterr().out)
    assert list(figures) == ["mismatches", "residual_pct", "residual_stage", "delay_ps",
                             "energy_fj", "vss_share_pct"]
    assert figures == pytest.approx({"mismatches": 0, "residual_pct": 2.0, "residual_stage": 4,
                                     "delay_ps": 1000, "energy_fj": 66, "vss_share_pct": 37.5},
                                    rel=1e-5)


def test_command_line_leaves_out_delay_of_failing_stage_one(tmp_path, capsys):
    time, vectors = ierl_run()
    vectors["x1"] = [0.0] * len(time)
    write_run(tmp_path, (time, vectors), delay_meas_s=None)
    assert exit_code(["post", "--folder", str(tmp_path), "--vdd", "3.3"]) == 0
    figures = printed(capsys.readouterr().out)
    assert "delay_ps" not in figures
    assert figures["mismatches"] == 5


def test_command_line_static_prints_figures(tmp_path, capsys):
    write_static(tmp_path)
    assert exit_code(["post-static", "--folder", str(tmp_path), "--vdd", "3.3"]) == 0
    assert printed(capsys.readouterr().out) == pytest.approx({"mismatches": 0, "energy_fj": 33},
                                                             rel=1e-5)


def test_command_line_reads_signoff_environment(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert exit_code(["post"]) == 0
    assert printed(capsys.readouterr().out)["energy_fj"] == pytest.approx(66, rel=1e-5)


@pytest.mark.parametrize("given, missing", [({}, "SIGNOFF_DIR"),
                                            ({"SIGNOFF_VDD": "3.3"}, "SIGNOFF_DIR"),
                                            ({"SIGNOFF_DIR": "run"}, "SIGNOFF_VDD")])
def test_command_line_without_environment_fails(monkeypatch, capsys, given, missing):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    for name, value in given.items():
        monkeypatch.setenv(name, value)
    assert exit_code(["post"]) == 1
    assert missing in capsys.readouterr().err


def test_command_line_without_mode_fails():
    assert exit_code([]) not in (0, None)


@pytest.mark.parametrize("damage", ["waveform", "log", "measure", "garbled"])
def test_command_line_unreadable_run_fails(tmp_path, capsys, damage):
    write_run(tmp_path, **({"delay_meas_s": None} if damage == "measure" else {}))
    if damage == "waveform":
        (tmp_path / "pipeline.txt").unlink()
    elif damage == "log":
        (tmp_path / "run.log").unlink()
    elif damage == "garbled":
        garble(tmp_path / "pipeline.txt", GARBLES["nan"][0])
    assert exit_code(["post", "--folder", str(tmp_path), "--vdd", "3.3"]) == 1
    assert capsys.readouterr().err.startswith("pipeline: ")


def test_module_runs(tmp_path):
    write_run(tmp_path)
    result = subprocess.run([sys.executable, "-m", "andorcheck.pipeline", "post",
                             "--folder", str(tmp_path), "--vdd", "3.3"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(result.stdout.splitlines()) == 6


# energy window and residual item of the decks

def test_window_and_item_of_the_deck():
    assert pipeline.energy_window() == (4.0, 22.0)
    assert pipeline.residual_item() == 6


def test_decks_state_no_window_of_their_own():
    for deck in (pipeline.DECK, pipeline.STATIC_DECK):
        meas = [line for line in deck.read_text().splitlines() if line.startswith(".meas")]
        assert meas and not any(re.search(r"(from|to|at)=\{\d", line) for line in meas)
    assert pipeline.energy_window(pipeline.STATIC_DECK) == pipeline.energy_window()


def deck(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text("* bench\n.param tr=20n\n" + text + ".end\n")
    return path


@pytest.mark.parametrize("text, window", [
    (".param energy_from=4 energy_to=22\n", (4, 22)),
    (".PARAM Energy_From = 2.5  energy_to=8\n", (2.5, 8)),
    (".param energy_to=8\n.param energy_from=0\n", (0, 8)),
])
def test_energy_window_read(tmp_path, text, window):
    assert pipeline.energy_window(deck(tmp_path, text)) == window


@pytest.mark.parametrize("text, message", [
    (".param energy_from=4\n", "deck.sp: no .param energy_to"),
    ("* .param energy_from=4 energy_to=22\n", "deck.sp: no .param energy_from"),
    (".param energy_from=4n energy_to=22\n", r"deck.sp:3: .param energy_from is not a number"),
    (".param energy_from= energy_to=22\n", r"deck.sp:3: .param energy_from is not a number"),
    (".param energy_from=4 energy_to=nan\n", r"deck.sp:3: .param energy_to is not finite"),
    (".param energy_from=4 energy_to=22\n.param energy_to=20\n",
     r"deck.sp:4: .param energy_to a second time"),
    (".param energy_from=22 energy_to=22\n", "window 22T to 22T is empty"),
    (".param energy_from=-1 energy_to=22\n", "window -1T to 22T is empty"),
])
def test_energy_window_refused(tmp_path, text, message):
    with pytest.raises(PipelineError, match=message):
        pipeline.energy_window(deck(tmp_path, text))


def test_energy_window_of_a_missing_deck(tmp_path):
    with pytest.raises(PipelineError, match="cannot read .*absent.sp"):
        pipeline.energy_window(tmp_path / "absent.sp")


@pytest.mark.parametrize("text, message", [
    ("", "no .param residual_item"),
    (".param residual_item=0\n", "residual_item 0 is not an item"),
    (".param residual_item=6.5\n", "residual_item 6.5 is not an item"),
    (".param residual_item=six\n", "deck.sp:3: .param residual_item is not a number"),
])
def test_residual_item_refused(tmp_path, text, message):
    with pytest.raises(PipelineError, match=message):
        pipeline.residual_item(deck(tmp_path, text))


def test_residual_item_read_from_the_deck(tmp_path):
    """A deck that measures item 7 makes the post compare x4_n after item 7, at 19T."""
    path = deck(tmp_path, ".param energy_from=4 energy_to=22 residual_item=7\n")
    time, vectors = ierl_run()
    vectors["x4_n"][index(19)] = 0.05
    folder = tmp_path / "run"
    folder.mkdir()
    write_run(folder, (time, vectors), residual_meas_v=0.05)
    pipeline.post_ierl(folder, VDD, path)
    with pytest.raises(PipelineError, match="residual of x4_n after item 6"):
        pipeline.post_ierl(folder, VDD)


def test_energy_window_read_from_the_deck(tmp_path):
    # 2 uA from each clock at a mean of 1.65 V, per stage per period, whatever the window
    path = deck(tmp_path, ".param energy_from=6 energy_to=16 residual_item=6\n")
    folder = tmp_path / "run"
    folder.mkdir()
    energy = PC_ENERGY * (16 - 6) / (22 - 4)
    write_run(folder, energy_pc_meas_j=energy, energy_vss1_meas_j=VSS1_ENERGY * 10 / 18)
    figures = pipeline.post_ierl(folder, VDD, path)
    assert figures["pc_energy_j"] == pytest.approx(energy, rel=1e-6)
    assert figures["energy_fj"] == pytest.approx(66.0, rel=1e-6)


def test_static_deck_with_another_window_fails(tmp_path):
    static = deck(tmp_path, ".param energy_from=4 energy_to=20\n")
    folder = tmp_path / "run"
    folder.mkdir()
    write_static(folder)
    with pytest.raises(PipelineError, match="deck.sp: energy window 4T to 20T, not the 4T to 22T"):
        pipeline.post_static(folder, VDD, static_deck=static)


def test_command_line_with_garbled_deck_fails(tmp_path, capsys, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setattr(pipeline, "DECK", deck(tmp_path, ".param energy_from=4 energy_to=x\n"))
    assert exit_code(["post", "--folder", str(tmp_path), "--vdd", "3.3"]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "deck.sp:3: .param energy_to is not a number" in err


# interpolation and crossings on unequal time steps

def uneven_wave():
    """Steps of 1, 2 and 0.5 ns, with values on a line of slope 2 V/ns plus 1 V."""
    time = [0.0, 1e-9, 3e-9, 3.5e-9]
    values = [1.0, 3.0, 7.0, 8.0]
    return pipeline.Waveform(time, {"v": values, "w": [1.0, 2.0, 6.0, 5.0]})


@pytest.mark.parametrize("t, value", [(0.5e-9, 1.5), (2e-9, 4.0), (3.25e-9, 5.5), (3e-9, 6.0),
                                      (0.0, 1.0), (3.5e-9, 5.0)])
def test_at_interpolates_between_unequal_steps(t, value):
    assert uneven_wave().at("w", t) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("t", [-1e-12, 3.5e-9 + 1e-12])
def test_at_outside_the_run(t):
    with pytest.raises(PipelineError, match="outside the run"):
        uneven_wave().at("w", t)


@pytest.mark.parametrize("t0, t1", [(0.5e-9, 3.25e-9), (2e-9, 3.25e-9), (0.0, 3.5e-9),
                                    (1e-9, 3e-9), (1.5e-9, 2.5e-9)])
def test_integral_of_a_line_between_unequal_steps(t0, t1):
    # the trapezoids are exact on a line, so only the interpolated ends can be wrong
    wave = uneven_wave()
    values = wave["v"]
    exact = ((t1 - t0) * 1.0 + (t1 ** 2 - t0 ** 2) * 1e9) * 1e9
    assert wave.integral(lambda i: values[i], t0, t1) * 1e9 == pytest.approx(exact, rel=1e-12)


@pytest.mark.parametrize("t0, t1", [(1e-9, 1e-9), (2e-9, 1e-9), (-1e-12, 1e-9),
                                    (1e-9, 3.5e-9 + 1e-12)])
def test_integral_outside_the_run_or_empty(t0, t1):
    wave = uneven_wave()
    with pytest.raises(PipelineError, match="lies outside the run"):
        wave.integral(lambda i: wave["v"][i], t0, t1)


def edged_clock(vdd=VDD, crossings=8):
    """A clock crossing vdd/2 at every T, rising first, with its samples 0.1T before and 0.3T
    after one crossing and 0.3T before and 0.1T after the next."""
    level = vdd / 2
    time, values = [0.0], [0.0]
    for k in range(1, crossings + 1):
        before, after = (0.1, 0.3) if k % 2 else (0.3, 0.1)
        sign = 1 if k % 2 else -1
        time += [(k - before) * T, (k + after) * T]
        values += [level - sign * before * vdd, level + sign * after * vdd]
    time.append((crossings + 0.5) * T)
    values.append(values[-1])
    return pipeline.Waveform(time, {"pc": values})


def test_ramp_time_from_crossings_between_unequal_steps():
    assert pipeline.ramp_time(edged_clock(), "pc", VDD) == pytest.approx(T, rel=1e-9)


@pytest.mark.parametrize("k, rising", [(1, True), (2, False), (5, True), (6, False)])
def test_crossing_between_unequal_steps(k, rising):
    wave = edged_clock()
    found = pipeline.crossing(wave, "pc", VDD / 2, (k - 0.5) * T, (k + 0.5) * T, rising)
    assert found == pytest.approx(k * T, rel=1e-9)


def test_crossing_in_the_other_direction_is_not_found():
    with pytest.raises(PipelineError, match="does not cross"):
        pipeline.crossing(edged_clock(), "pc", VDD / 2, 1.5 * T, 2.5 * T, rising=True)


# judgement at the limits

def flat(vectors, name, ramps, value):
    for i in range(index(ramps) - 1, index(ramps) + 2):
        vectors[name][i] = value


def test_levels_exactly_at_the_thresholds_match(tmp_path):
    """x2 holds item 5, a 1, at its peak 12T: HIGH on the true rail and LOW on the false one
    still count as right."""
    time, vectors = ierl_run()
    flat(vectors, "x2", 12, pipeline.HIGH * VDD)
    flat(vectors, "x2_n", 12, pipeline.LOW * VDD)
    figures = post(tmp_path, (time, vectors))
    assert figures["mismatch_list"] == []
    assert figures["lowest_high_pct"] == pytest.approx(100 * pipeline.HIGH, rel=1e-12)


def test_waveform_of_three_points_is_read(tmp_path):
    path = write_wrdata(tmp_path / "pipeline.txt", [0.0, 1e-9, 2e-9], {"pc": [0.0, 1.0, 0.0]},
                        ["pc"])
    assert pipeline.read_wrdata(path, ["pc"]).time == [0.0, 1e-9, 2e-9]


# the delay windows of stage 1

def test_delay_of_an_item_that_ends_just_inside_the_run(tmp_path):
    """Item 13 is a 1 and stage 1 returns it by 28T, so a run of 28.5T measures its delay."""
    data = DATA + [0, 1]
    figures = post(tmp_path, ierl_run(data=data, length=28.5))
    assert sorted(figures["delays"]) == [1, 2, 5, 7, 8, 13]
    assert figures["delays"][13] == pytest.approx(DELAY, abs=1e-15)


def test_delay_of_an_item_past_the_end_of_the_run(tmp_path):
    data = DATA + [0, 1]
    figures = post(tmp_path, ierl_run(data=data, length=27.5))
    assert sorted(figures["delays"]) == [1, 2, 5, 7, 8]


def test_clock_edge_is_looked_for_only_in_the_first_ramp_time_of_the_item():
    """PC late by 0.6T rises through VDD/2 at (2n + 1.1)T, past the evaluation of item n."""
    time, vectors = ierl_run()
    vectors["pc"] = [level("pc", t - 0.6 * T) for t in time]
    wave = pipeline.Waveform(time, vectors)
    with pytest.raises(PipelineError, match="pc does not cross"):
        pipeline.ierl_figures(wave, VDD, (4, 22))


def test_output_edge_is_looked_for_only_until_the_item_returns():
    """X1 stays high from item 1 through item 2 and only rises again at 6.5T, after 6T."""
    time, vectors = ierl_run()
    x1 = vectors["x1"]
    for i in range(index(3), index(6) + 1):
        x1[i] = VDD
    for i in range(index(6) + 1, index(7) + 1):
        x1[i] = VDD if i == index(6.5) else 0.0
    wave = pipeline.Waveform(time, vectors)
    with pytest.raises(PipelineError, match="x1 does not cross"):
        pipeline.ierl_figures(wave, VDD, (4, 22))
