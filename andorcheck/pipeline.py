"""pipeline bench figures"""

import argparse
import bisect
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pipeline.sp"
STATIC_DECK = ROOT / "benches" / "pipeline_inv.sp"

STAGES = 4
HIGH = 0.9
LOW = 0.1

# agreement with ngspice's own measures of the same run
RESIDUAL_AGREEMENT_V = 0.002
ENERGY_AGREEMENT = 0.01
DELAY_AGREEMENT_S = 2e-12

IERL_VECTORS = (["pc", "pcn", "d"] + [f"x{k}{rail}" for k in range(1, STAGES + 1)
                                      for rail in ("", "_n")]
                + ["i_pc", "i_pcn"] + [f"i_vss{k}" for k in range(1, STAGES + 1)])
STATIC_VECTORS = ["ref", "vdd", "d"] + [f"y{k}" for k in range(1, STAGES + 1)] + ["i_vdd"]


class PipelineError(ValueError):
    pass


def deck_params(deck, names):
    """Values of the named .params of a deck, each given once as a plain number."""
    deck = Path(deck)
    try:
        lines = deck.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PipelineError(f"cannot read {deck}: {error}") from None
    found = {}
    for number, line in enumerate(lines, 1):
        words = line.split(None, 1)
        if not words or words[0].lower() != ".param":
            continue
        rest = words[1] if len(words) > 1 else ""
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s=]*)", rest):
            name = name.lower()
            if name not in names:
                continue
            if name in found:
                raise PipelineError(f"{deck}:{number}: .param {name} a second time")
            try:
                found[name] = float(value)
            except ValueError:
                raise PipelineError(f"{deck}:{number}: .param {name} is not a number: "
                                    f"{value!r}") from None
            if not math.isfinite(found[name]):
                raise PipelineError(f"{deck}:{number}: .param {name} is not finite")
    for name in names:
        if name not in found:
            raise PipelineError(f"{deck}: no .param {name}")
    return found


def energy_window(deck=DECK):
    """Start and end of the energy window, in ramp times T."""
    found = deck_params(deck, ("energy_from", "energy_to"))
    start, end = found["energy_from"], found["energy_to"]
    if not 0 <= start < end:
        raise PipelineError(f"{deck}: energy window {start:g}T to {end:g}T is empty")
    return start, end


def residual_item(deck=DECK):
    """The item whose residual at X_N of the last stage the deck measures."""
    item = deck_params(deck, ("residual_item",))["residual_item"]
    if item < 1 or item != int(item):
        raise PipelineError(f"{deck}: .param residual_item {item:g} is not an item of the data")
    return int(item)


class Waveform:
    """Vectors of one transient run on a common time axis."""

    def __init__(self, time, vectors):
        self.time = time
        self.vectors = vectors

    def __getitem__(self, name):
        return self.vectors[name]

    @property
    def stop(self):
        return self.time[-1]

    def at(self, name, t):
        time = self.time
        if not time[0] <= t <= time[-1]:
            raise PipelineError(f"{name} is asked for at {t:.4g} s, outside the run")
        values = self.vectors[name]
        index = bisect.bisect_left(time, t)
        if time[index] == t:
            return values[index]
        t0, t1 = time[index - 1], time[index]
        v0, v1 = values[index - 1], values[index]
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0)

    def integral(self, function, t0, t1):
        """Trapezoidal integral over [t0, t1] of function(index), interpolated at the ends."""
        time = self.time
        if not time[0] <= t0 < t1 <= time[-1]:
            raise PipelineError(f"integral over {t0:.4g} to {t1:.4g} s lies outside the run")
        first = bisect.bisect_right(time, t0)
        last = bisect.bisect_left(time, t1)
        points = [(t0, _interpolate(time, function, t0))]
        points += [(time[i], function(i)) for i in range(first, last)]
        points.append((t1, _interpolate(time, function, t1)))
        return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def _interpolate(time, function, t):
    index = bisect.bisect_left(time, t)
    if time[index] == t:
        return function(index)
    t0, t1 = time[index - 1], time[index]
    return function(index - 1) + (function(index) - function(index - 1)) * (t - t0) / (t1 - t0)


def read_wrdata(path, names):
    """Reads ngspice's wrdata file, one time and value column pair for each name."""
    path = Path(path)
    if not path.is_file():
        raise PipelineError(f"no waveform file {path}")
    time = []
    vectors = {name: [] for name in names}
    width = 2 * len(names)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise PipelineError(f"{path}:{number}: {len(words)} columns, expected {width}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PipelineError(f"{path}:{number}: unreadable number") from None
        if any(value != value or value in (float("inf"), float("-inf")) for value in values):
            raise PipelineError(f"{path}:{number}: value is not finite")
        t = values[0]
        if any(values[i] != t for i in range(0, width, 2)):
            raise PipelineError(f"{path}:{number}: vectors on different time points")
        if time and t <= time[-1]:
            raise PipelineError(f"{path}:{number}: time does not increase")
        time.append(t)
        for i, name in enumerate(names):
            vectors[name].append(values[2 * i + 1])
    if len(time) < 3:
        raise PipelineError(f"{path} holds {len(time)} time points")
    return Waveform(time, vectors)


def ramp_time(wave, clock, vdd):
    """The ramp time T of a sinusoidal clock, from the spacing of its mid-level crossings."""
    time, values = wave.time, wave[clock]
    level = vdd / 2
    crossings = []
    for i in range(1, len(time)):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0) != (b < 0):
            crossings.append(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b))
    spacings = [b - a for a, b in zip(crossings, crossings[1:])]
    if len(spacings) < 3:
        raise PipelineError(f"{clock} crosses VDD/2 only {len(crossings)} times")
    spacings.sort()
    ramp = spacings[len(spacings) // 2]
    if spacings[-1] - spacings[0] > 0.01 * ramp:
        raise PipelineError(f"{clock} is not periodic: half periods from {spacings[0]:.4g} "
                            f"to {spacings[-1]:.4g} s")
    return ramp


def crossing(wave, name, level, start, end, rising=True):
    """First time in [start, end] at which name crosses level in the given direction."""
    time, values = wave.time, wave[name]
    first = max(bisect.bisect_left(time, start), 1)
    for i in range(first, len(time)):
        if time[i] > end:
            break
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0 <= b) if rising else (a >= 0 > b):
            return time[i - 1] + (time[i] - time[i - 1]) * a / (a - b)
    raise PipelineError(f"{name} does not cross {level:.3g} V between {start:.4g} and {end:.4g} s")


def stage_clock(stage):
    return "pc" if stage % 2 else "pcn"


def data_items(wave, ramp):
    """Data item n is presented at 2nT, when PCN peaks, and changes only at odd multiples of T."""
    items = []
    n = 0
    while 2 * n * ramp <= wave.stop:
        items.append(wave.at("d", 2 * n * ramp) > 0.5)
        n += 1
    return items


def ierl_figures(wave, vdd, window):
    """Every output of every stage is judged at the peak of its own clock, where it must equal
    the data, and at the trough that follows, where it must have returned near 0 V. Stage k
    holds item n at (2n + k)T."""
    ramp = ramp_time(wave, "pc", vdd)
    items = data_items(wave, ramp)
    mismatches = []
    residuals = []
    highs = []
    for stage in range(1, STAGES + 1):
        for n in range(1, len(items)):
            peak = (2 * n + stage) * ramp
            trough = peak + ramp
            if trough > wave.stop:
                break
            true, false = (f"x{stage}", f"x{stage}_n") if items[n] else (f"x{stage}_n", f"x{stage}")
            highs.append(wave.at(true, peak))
            if highs[-1] < HIGH * vdd or wave.at(false, peak) > LOW * vdd:
                mismatches.append((stage, n))
            for rail in (f"x{stage}", f"x{stage}_n"):
                residuals.append((wave.at(rail, trough), stage, n, rail))
    if not residuals:
        raise PipelineError("the run is too short to judge any stage")
    worst = max(residuals)

    start, end = (value * ramp for value in window)
    cycles = (end - start) / (2 * ramp)
    pc_energy = wave.integral(lambda i: -wave["pc"][i] * wave["i_pc"][i], start, end)
    pcn_energy = wave.integral(lambda i: -wave["pcn"][i] * wave["i_pcn"][i], start, end)
    vss_energies = []
    for stage in range(1, STAGES + 1):
        clock, current = wave[stage_clock(stage)], wave[f"i_vss{stage}"]
        vss_energies.append(wave.integral(lambda i: clock[i] * current[i], start, end))
    vss_energy = sum(vss_energies)

    # stage 1 evaluates item n while PC rises from 2nT to (2n + 1)T; a stage that fails
    # has no delay to give, and its mismatches are reported without one
    delays = {}
    for n in range(1, len(items)):
        if items[n] and (2 * n + 2) * ramp <= wave.stop and (1, n) not in mismatches:
            clock = crossing(wave, "pc", vdd / 2, 2 * n * ramp, (2 * n + 1) * ramp)
            output = crossing(wave, "x1", vdd / 2, 2 * n * ramp, (2 * n + 2) * ramp)
            delays[n] = output - clock
    if not delays and not mismatches:
        raise PipelineError("stage 1 never evaluates a 1, so no delay is measured")
    total = pc_energy + pcn_energy
    if total <= 0:
        raise PipelineError(f"the clocks delivered {total:.4g} J, no energy")
    return {
        "ramp_ns": ramp * 1e9,
        "mismatches": len(mismatches),
        "mismatch_list": mismatches,
        "residual_v": worst[0],
        "residual_pct": 100 * worst[0] / vdd,
        "residual_stage": worst[1],
        "residual_item": worst[2],
        "residual_rail": worst[3],
        "residual_table": residuals,
        "lowest_high_pct": 100 * min(highs) / vdd,
        "energy_fj": total / STAGES / cycles * 1e15,
        "pc_energy_j": pc_energy,
        "vss_share_pct": 100 * vss_energy / total,
        "vss1_energy_j": vss_energies[0],
        "delay_ps": max(delays.values()) * 1e12 if delays else None,
        "delays": delays,
    }


def static_figures(wave, vdd, window):
    """The inverter chain is judged in the middle of each data item, where stage k holds the
    item inverted k times, and its energy is drawn from VDD over the same window."""
    ramp = ramp_time(wave, "ref", vdd)
    items = data_items(wave, ramp)
    mismatches = []
    for stage in range(1, STAGES + 1):
        for n in range(1, len(items)):
            value = wave.at(f"y{stage}", 2 * n * ramp)
            expected = items[n] ^ (stage % 2 == 1)
            if (value < HIGH * vdd) if expected else (value > LOW * vdd):
                mismatches.append((stage, n))
    start, end = (value * ramp for value in window)
    cycles = (end - start) / (2 * ramp)
    energy = wave.integral(lambda i: -wave["vdd"][i] * wave["i_vdd"][i], start, end)
    return {"ramp_ns": ramp * 1e9, "mismatches": len(mismatches), "mismatch_list": mismatches,
            "energy_fj": energy / STAGES / cycles * 1e15, "vdd_energy_j": energy}


def measures(log):
    """name = value lines that ngspice's .meas printed."""
    found = {}
    if not Path(log).is_file():
        raise PipelineError(f"no ngspice log {log}")
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def _agree(name, own, meas, absolute=None, relative=None):
    error = abs(own - meas)
    limit = absolute if absolute is not None else relative * abs(meas)
    if error > limit:
        raise PipelineError(f"{name}: post-processing gives {own:.6g}, ngspice's meas "
                            f"{meas:.6g}")


def post_ierl(folder, vdd, deck=None):
    folder, deck = Path(folder), deck or DECK
    window, item = energy_window(deck), residual_item(deck)
    wave = read_wrdata(folder / "pipeline.txt", IERL_VECTORS)
    figures = ierl_figures(wave, vdd, window)
    meas = measures(folder / "run.log")
    needed = ["residual_meas_v", "energy_pc_meas_j", "energy_vss1_meas_j"]
    if 1 in figures["delays"]:
        needed.append("delay_meas_s")
    for name in needed:
        if name not in meas:
            raise PipelineError(f"{folder}/run.log has no {name}")
    own = {(stage, n, rail): value for value, stage, n, rail in figures["residual_table"]}
    rail = f"x{STAGES}_n"
    key = (STAGES, item, rail)
    if key not in own:
        raise PipelineError("the run ends before the residual that ngspice measures")
    _agree(f"residual of {rail} after item {item}", own[key],
           meas["residual_meas_v"], absolute=RESIDUAL_AGREEMENT_V)
    _agree("energy from PC", figures["pc_energy_j"], meas["energy_pc_meas_j"],
           relative=ENERGY_AGREEMENT)
    _agree("energy of stage 1 to VSS", figures["vss1_energy_j"], meas["energy_vss1_meas_j"],
           relative=ENERGY_AGREEMENT)
    if 1 not in figures["delays"]:
        if figures["mismatches"]:
            return figures
        raise PipelineError("item 1 is not a 1, so the delay cannot be checked")
    _agree("delay of stage 1 for item 1", figures["delays"][1], meas["delay_meas_s"],
           absolute=DELAY_AGREEMENT_S)
    return figures


def post_static(folder, vdd, deck=None, static_deck=None):
    folder, deck, static_deck = Path(folder), deck or DECK, static_deck or STATIC_DECK
    window, own = energy_window(deck), energy_window(static_deck)
    if own != window:
        raise PipelineError(f"{static_deck}: energy window {own[0]:g}T to {own[1]:g}T, not the "
                            f"{window[0]:g}T to {window[1]:g}T of {deck}")
    wave = read_wrdata(folder / "pipeline.txt", STATIC_VECTORS)
    figures = static_figures(wave, vdd, window)
    meas = measures(folder / "run.log")
    if "energy_vdd_meas_j" not in meas:
        raise PipelineError(f"{folder}/run.log has no energy_vdd_meas_j")
    _agree("energy from VDD", figures["vdd_energy_j"], meas["energy_vdd_meas_j"],
           relative=ENERGY_AGREEMENT)
    return figures


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise PipelineError(f"{name} is not set; run this as a signoff bench post")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m andorcheck.pipeline")
    parser.add_argument("mode", choices=("post", "post-static"))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        folder = args.folder or _environment("SIGNOFF_DIR")
        vdd = args.vdd if args.vdd is not None else float(_environment("SIGNOFF_VDD"))
        if args.mode == "post":
            figures = post_ierl(folder, vdd)
            names = ("mismatches", "residual_pct", "residual_stage", "delay_ps", "energy_fj",
                     "vss_share_pct")
        else:
            figures = post_static(folder, vdd)
            names = ("mismatches", "energy_fj")
    except (PipelineError, OSError, ValueError) as error:
        print(f"pipeline: {error}", file=sys.stderr)
        return 1
    for name in names:
        if figures[name] is not None:
            print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
