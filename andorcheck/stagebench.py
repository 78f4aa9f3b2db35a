"""stage constraints and recovery charges of ierl_hv_buf"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import pipeline, window
from .characterise import spiceinit

CELL = "ierl_hv_buf"
LOAD = "20f"
RESIDUAL_LIMIT = 0.1
SEARCH_STEPS = 5

# data of the search: a flip at every item, so both edges are judged at each shift
SEARCH_ITEMS = (0, 1, 0, 1, 0, 1, 0)

# the recovery probed: stage 2 returns item 2 (a 1) between 6T and 7T while stage 1 evaluates
# item 3 (a 0); between 4T and 5T it returns item 1 while item 2 repeats it
FLIP_WINDOW = (6, 7)
REPEAT_WINDOW = (4, 5)
PROBE_STAGE = "x2"

# n4 and n10 conduct the same charge in series. Each also moves charge capacitively as PCN and
# A_N swing, about 28 fC for n10 at tt whatever T is, so the comparison takes off what each
# moves in a recovery where nothing flips
CHAIN_AGREEMENT_FC = 10.0


class BenchError(RuntimeError):
    pass


class Setting:
    def __init__(self, folder, header, netlist, vdd, ramp):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        self.ramp = ramp

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; run this as a signoff command bench")
        ramp = spice_number(os.environ["SIGNOFF_TR"])
        vdd = spice_number(os.environ["SIGNOFF_VDD"])
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], vdd, ramp)


def spice_number(text):
    try:
        return window.number(text)
    except window.WindowError as error:
        raise BenchError(str(error)) from None


def clocks(setting):
    vdd, ramp = setting.vdd, setting.ramp
    frequency = 1 / (2 * ramp)
    return [f"vpc pc 0 sin({vdd / 2:g} {-vdd / 2:g} {frequency:.6g} 0 0 90)",
            f"vpcn pcn 0 sin({vdd / 2:g} {vdd / 2:g} {frequency:.6g} 0 0 90)",
            f"vdd vdd 0 {vdd:g}"]


def data_source(items, ramp, shift):
    """Data item n centred at 2nT + shift, changing where the shifted PCN is at 0 V."""
    points = [f"0 {items[0]}"]
    for n in range(1, len(items)):
        if items[n] != items[n - 1]:
            t = (2 * n - 1) * ramp + shift
            points.append(f"{t - 1e-12:.6e} {items[n - 1]} {t:.6e} {items[n]}")
    return "vd d 0 pwl(" + " ".join(points) + ")"


def check_netlist(path):
    """The netlist's text, refused when it holds no whole subcircuit of the cell."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read netlist {path}: {error}") from None
    lines = text.splitlines()
    start = next((number for number, line in enumerate(lines, 1)
                  if re.match(rf"\.subckt\s+{CELL}\s", line + " ", re.I)), None)
    if start is None:
        raise BenchError(f"{path}: no .subckt {CELL}")
    if not any(re.match(r"\.ends\b", line, re.I) for line in lines[start:]):
        raise BenchError(f"{path}:{start}: .subckt {CELL} has no .ends, the netlist is cut short")
    return text


def run(deck, folder, netlist):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)

    # a measure that finds no crossing is left to the caller, which asks only for the ones
    # that a working cell must give
    errors = [line.strip() for line in output.splitlines()
              if re.match(r"\s*error", line, re.I)
              and not re.match(r"\s*error: measure", line, re.I)]
    if done.returncode != 0 or errors:
        cause = errors[0] if errors else f"exit {done.returncode}"
        raise BenchError(f"ngspice on {netlist} failed in {folder}/run.log: {cause}")
    return folder


# setup and hold

def search_deck(setting, shift):
    vdd, ramp = setting.vdd, setting.ramp
    stop = (2 * (len(SEARCH_ITEMS) - 1) + 3) * ramp
    lines = [f"* {CELL} stage under a data shift of {shift:.4e} s",
             f".include {setting.header}",
             f".include {setting.netlist}",
             *clocks(setting),
             data_source(SEARCH_ITEMS, ramp, shift),
             f"ba a 0 v=v(d)*{vdd / 2:g}*(1+cos(pi*(time-{shift:.6e})/{ramp:.6e}))",
             f"ban a_n 0 v=(1-v(d))*{vdd / 2:g}*(1+cos(pi*(time-{shift:.6e})/{ramp:.6e}))",
             f"x1 a a_n x1 x1_n pc pcn vdd 0 {CELL}",
             f"x2 x1 x1_n x2 x2_n pcn pc vdd 0 {CELL}",
             f"c1 x1 0 {LOAD}", f"c1n x1_n 0 {LOAD}", f"c2 x2 0 {LOAD}", f"c2n x2_n 0 {LOAD}",
             # at the default reltol one trial at tt, T = 50 ns stopped with a time step too
             # small at node C4 two nanoseconds into the run
             ".option method=gear reltol=5e-4",
             f".tran {ramp / 200:.4e} {stop:.4e}",
             ".control", "run",
             "wrdata stage.txt v(pc) v(pcn) v(x1) v(x1_n)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def works(wave, vdd, ramp, items):
    """Stage 1 holds each item n >= 1 at (2n + 1)T and returns it by (2n + 2)T."""
    for n in range(1, len(items)):
        peak, trough = (2 * n + 1) * ramp, (2 * n + 2) * ramp
        true, false = ("x1", "x1_n") if items[n] else ("x1_n", "x1")
        if wave.at(true, peak) < pipeline.HIGH * vdd or wave.at(false, peak) > pipeline.LOW * vdd:
            return False
        if max(wave.at("x1", trough), wave.at("x1_n", trough)) > RESIDUAL_LIMIT * vdd:
            return False
    return True


def trial(setting, shift, count):
    folder = run(search_deck(setting, shift), setting.folder / f"search{count:02d}",
                 setting.netlist)
    wave = pipeline.read_wrdata(folder / "stage.txt", ["pc", "pcn", "x1", "x1_n"])
    return works(wave, setting.vdd, setting.ramp, SEARCH_ITEMS)


def bisect_shift(passes, good, bad, steps):
    """Moves good and bad together, keeping passes(good) and not passes(bad)."""
    for _ in range(steps):
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good


def constraints(setting, trial=trial):
    """Setup is the latest arrival of the input's 50% rise before PC starts to rise at 2nT,
    hold the earliest 50% fall after it. A shift of T makes the input miss its evaluation,
    and a shift of -T makes it leave before it."""
    ramp = setting.ramp
    count = [0]
    total = 3 + 2 * SEARCH_STEPS

    def passes(shift):
        count[0] += 1
        verdict = trial(setting, shift, count[0])
        print(f"stagebench: search {count[0]}/{total}, data shifted {shift:+.4g} s, "
              f"{'works' if verdict else 'fails'}", flush=True)
        return verdict

    if not passes(0.0):
        raise BenchError("the stage fails with the data of its own pipeline")
    for end in (ramp, -ramp):
        if passes(end):
            raise BenchError(f"the stage still works with the data shifted by {end:.3g} s")
    late = bisect_shift(passes, 0.0, ramp, SEARCH_STEPS)
    early = bisect_shift(passes, 0.0, -ramp, SEARCH_STEPS)

    # in the pipeline the input crosses 50% T/2 before and T/2 after PC starts to rise, so
    # the margins are the shifts that the stage survived, as a share of T
    return {"setup_ns": (ramp / 2 - late) * 1e9, "hold_ns": (ramp / 2 + early) * 1e9,
            "setup_margin_pct": 100 * late / ramp, "hold_margin_pct": -100 * early / ramp,
            "search_runs": count[0]}


# device charges of one recovery

def probed_cell(netlist_text):
    """A copy of the extracted cell with 0 V sources in series with n4 and n2 at X_N and with
    each finger of n10 at PC. Devices are found by their nets, since extraction renumbers them."""
    match = re.search(rf"^\.subckt {CELL} (.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"the netlist holds no subcircuit {CELL}")
    ports, body = match.group(1).split(), match.group(2)
    lines, probes = [], {"n4": [], "n10": [], "n2": []}
    for line in body.strip().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            lines.append(line)
            continue
        drain, gate, source = words[1:4]
        terminals = {drain, source}
        role = None
        if gate == "A_N" and "X_N" in terminals:
            role, node = "n4", "X_N"
        elif gate == "PCN" and terminals == {"c4", "PC"}:
            role, node = "n10", "PC"
        elif gate == "X" and terminals == {"VSS", "X_N"}:
            role, node = "n2", "X_N"
        if role:
            index = 1 if drain == node else 3
            probe = f"p{role}_{len(probes[role])}"
            words[index] = probe
            lines.append(f"v{probe} {node} {probe} 0")
            probes[role].append(f"v{probe}")
        lines.append(" ".join(words))
    found = {role: len(names) for role, names in probes.items()}
    if found != {"n4": 1, "n10": 3, "n2": 1}:
        raise BenchError(f"probed devices {found}, expected n4 once, n10 three fingers, n2 once")
    text = f".subckt {CELL}_probe {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {CELL}_probe\n"
    return text, probes


def flip_deck(setting, deck_text, probes):
    """The pipeline bench itself, with stage 2 probed."""
    start, end = (value * setting.ramp for value in FLIP_WINDOW)
    repeat_start, repeat_end = (value * setting.ramp for value in REPEAT_WINDOW)
    stage = re.compile(rf"^({PROBE_STAGE} .*) {CELL}\s*$", re.M)
    if len(stage.findall(deck_text)) != 1:
        raise BenchError(f"the pipeline deck has no single stage {PROBE_STAGE}")
    body = stage.sub(rf"\1 {CELL}_probe", deck_text)
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M)
    lines = [body, f".param vdd={setting.vdd:g} tr={setting.ramp:.6e}"]
    for role, names in probes.items():
        current = " + ".join(f"i(v.{PROBE_STAGE}.{name})" for name in names)
        sign = "-" if role == "n4" else ""
        lines.append(f".meas tran q_{role}_flip integ par('{sign}({current})') "
                     f"from={start:.6e} to={end:.6e}")
        lines.append(f".meas tran q_{role}_repeat integ par('{sign}({current})') "
                     f"from={repeat_start:.6e} to={repeat_end:.6e}")
    lines.append(".end\n")
    return "\n".join(lines)


def flip(setting, deck_path):
    netlist_text = check_netlist(setting.netlist)
    try:
        probe_text, probes = probed_cell(netlist_text)
    except BenchError as error:
        raise BenchError(f"{setting.netlist}: {error}") from None
    folder = setting.folder / "flip"
    cells = folder.parent / "probed_cells.spice"
    setting.folder.mkdir(parents=True, exist_ok=True)
    cells.write_text(probe_text)
    deck = "\n".join([f"* {CELL} pipeline with stage 2 probed",
                      f".include {setting.header}",
                      f".include {setting.netlist}",
                      f".include {cells.resolve()}",
                      flip_deck(setting, Path(deck_path).read_text().split("\n", 1)[1], probes)])

    print(f"stagebench: flip, one run of the pipeline in {folder}", flush=True)
    run(deck, folder, setting.netlist)
    print("stagebench: flip run 1/1 done", flush=True)
    meas = pipeline.measures(folder / "run.log")
    names = [f"q_{role}_{kind}" for role in probes for kind in ("flip", "repeat")]
    missing = [name for name in names if name not in meas]
    if missing:
        raise BenchError(f"{folder}/run.log has no {', '.join(missing)}")
    charges = {name: meas[name] * 1e15 for name in names}
    n4 = charges["q_n4_flip"] - charges["q_n4_repeat"]
    n10 = charges["q_n10_flip"] - charges["q_n10_repeat"]
    if abs(n4 - n10) > CHAIN_AGREEMENT_FC:
        raise BenchError(f"n4 conducted {n4:.1f} fC and n10 {n10:.1f} fC in series")
    figures = {f"{name}_fc": value for name, value in charges.items()}
    figures["chain_difference_fc"] = abs(n4 - n10)
    return figures


# pipeline bench at corners that signoff does not sign off

def own_corner(deck_path, netlist, process, vdd, temp, ramp, folder, cadd=0.0):
    """The pipeline bench on the extracted cell at a process, supply and temperature of the
    project's own choosing, such as the fast corner of the architecture, with cadd farads
    added at nodes A and B of every stage."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"no extracted netlist {netlist}; run make extract first")
    check_netlist(netlist)
    body = Path(deck_path).read_text().split("\n", 1)[1]
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M)
    params = f".param vdd={vdd:g} tr={ramp:.6e} cadd={cadd:.6e}"
    deck = "\n".join([f"* pipeline bench at mos_{process}, {vdd:g} V, {temp:g} C",
                      f".lib {kit}/libs.tech/ngspice/models/cornerMOShv.lib mos_{process}",
                      f".temp {temp:g}", ".option seed=1", params,
                      f".include {netlist.resolve()}", body, params, ".end", ""])
    run(deck, folder, netlist)
    return pipeline.post_ierl(folder, vdd, deck_path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m andorcheck.stagebench")
    parser.add_argument("mode", choices=("constraints", "flip"))
    parser.add_argument("--deck", default="benches/pipeline.sp",
                        help="pipeline deck that the flip probe reuses")
    args = parser.parse_args(argv)
    try:
        setting = Setting.from_environment()
        if args.mode == "constraints":
            check_netlist(setting.netlist)
            figures = constraints(setting)
        else:
            figures = flip(setting, args.deck)
    except (BenchError, pipeline.PipelineError, OSError) as error:
        print(f"stagebench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
