"""node capacitance window of ierl_hv_buf"""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from .characterise import cores

BENCH = "pipeline"
RAMPS = ("5n", "20n", "50n")
STEP_FF = 0.25
POLL_S = 2.0

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WindowError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text.strip())
    if not match:
        raise WindowError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def _read_toml(path, what=""):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise WindowError(f"cannot read {path}{what}: {error}") from None


def limits(config):
    """Binding rows of the bench, as figure name and its bounds."""
    table = _read_toml(config)
    found = {}
    for row in table.get("spec", []):
        figure = row.get("figure", "")
        if not figure.startswith(BENCH + ".") or row.get("stretch"):
            continue
        found[row["name"]] = (row.get("min"), row.get("max"))
    if not found:
        raise WindowError(f"{config} has no binding row on the {BENCH} bench")
    return found


def corner_names(config):
    """Names of the [[corner]] tables of the configuration and of the files it includes."""
    names, files, unread = [], [], [Path(config)]
    while unread:
        path = unread.pop(0)
        if path in files:
            continue
        files.append(path)
        table = _read_toml(path, "" if path == Path(config) else f", included by {config}")
        for corner in table.get("corner", []):
            if corner.get("name") and corner["name"] not in names:
                names.append(corner["name"])
        include = table.get("include", [])
        unread += [Path(name) for name in ([include] if isinstance(include, str) else include)]
    return names, files


def check_corners(config, corners):
    known, files = corner_names(config)
    for corner in corners:
        if corner not in known:
            raise WindowError(f"--corners: no [[corner]] named {corner!r} in "
                              f"{' or '.join(map(str, files))}; there are {', '.join(known)}")


def sweep_steps(low, high):
    """Steps of STEP_FF from low to high, both included."""
    if not (math.isfinite(low) and math.isfinite(high)):
        raise WindowError(f"--low {low} and --high {high} must be finite")
    if not low < high:
        raise WindowError(f"--low {low:g} fF must be below --high {high:g} fF")
    count = round((high - low) / STEP_FF)
    if abs(low + count * STEP_FF - high) > 1e-9:
        raise WindowError(f"--high {high:g} fF is not --low {low:g} fF plus whole steps of "
                          f"{STEP_FF:g} fF")
    return [round(low + i * STEP_FF, 6) for i in range(count + 1)]


def cadd_word(step):
    """step in fF as signoff sim's --at word, to the 1e-6 fF to which parse_where rounds."""
    return f"{round(step, 6) + 0.0:.6f}".rstrip("0").rstrip(".") + "f"


def parse_where(text):
    """'tt_3p30V_25C cadd=-0.25f tr=5n' as corner, cadd in fF and ramp in ns."""
    words = text.split()
    if not words:
        raise WindowError("empty place in values.csv")
    params = {}
    for word in words[1:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise WindowError(f"unreadable place {text!r}")
        params[key] = number(value)
    for key in ("cadd", "tr"):
        if key not in params:
            raise WindowError(f"place {text!r} has no {key}")
    return words[0], round(params["cadd"] * 1e15, 6), round(params["tr"] * 1e9, 6)


def read_values(path, rows):
    """Values of the given rows from values.csv, keyed by (row, corner, cadd, ramp)."""
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"no values file {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise WindowError(f"{path} has no row, where and value columns")
        for record in reader:
            if record["row"] not in rows:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise WindowError(f"{path}: unreadable value {record['value']!r}") from None
            if not math.isfinite(value):
                raise WindowError(f"{path}: value {record['value']!r} is not finite")
            values[(record["row"],) + parse_where(record["where"])] = value
    return values


def verdicts(values, bounds, corners, steps, ramps):
    """Whether each step passes every bound at every corner and ramp; a missing value fails."""
    result = {}
    for step in steps:
        passed = True
        for row, (low, high) in bounds.items():
            for corner in corners:
                for ramp in ramps:
                    key = (row, corner, step, ramp)
                    if key not in values:
                        raise WindowError(f"no value of {row} at {corner}, cadd {step} fF, "
                                          f"T {ramp} ns")
                    value = values[key]
                    if (low is not None and value < low) or (high is not None and value > high):
                        passed = False
        result[step] = passed
    return result


def window(result):
    """Least and greatest passing step, which must be one unbroken run."""
    steps = sorted(result)
    passing = [step for step in steps if result[step]]
    if not passing:
        raise WindowError("no step passes: the cell has no window in the range swept")
    least, greatest = passing[0], passing[-1]
    inside = [step for step in steps if least <= step <= greatest]
    if any(not result[step] for step in inside):
        raise WindowError(f"the passing steps from {least} to {greatest} fF are not one run")
    if least == steps[0] or greatest == steps[-1]:
        raise WindowError(f"the window {least} to {greatest} fF reaches the end of the sweep")
    return least, greatest


def five_corner_window(result, edge_passes):
    """Narrows the window of the signed-off corners from each end, a step at a time, until
    its edge also passes edge_passes, the pipeline at the corners beyond sign-off."""
    steps = [step for step in sorted(result) if result[step]]
    low, high = 0, len(steps) - 1
    while low <= high and not edge_passes(steps[low]):
        low += 1
    while high > low and not edge_passes(steps[high]):
        high -= 1
    if low > high:
        raise WindowError("no step of the window passes at the corners beyond sign-off")
    return steps[low], steps[high]


def beyond_passes(netlist, folder, jobs=None):
    """edge_passes for five_corner_window: every output right and every residual within the
    limit at ff, sf and fs over the sweep's ramp times, one result kept for each step."""
    from . import sweep as ramp_sweep

    kept = {}

    def passes(step):
        if step not in kept:
            # a run that stops, as ngspice can when a negative cadd leaves node A with almost
            # no capacitance at low voltage, gives no verdict, so the step does not pass
            try:
                runs = ramp_sweep.run("ierl_hv_buf", netlist, tuple(ramp_sweep.CORNERS),
                                      ramp_sweep.RAMPS_NS, folder, cadd_ff=step, jobs=jobs)
                kept[step] = all(figures["mismatches"] == 0
                                 and figures["residual_pct"] <= ramp_sweep.RESIDUAL_LIMIT_PCT
                                 for _, _, figures in runs)
                verdict = "passes" if kept[step] else "fails"
            except ramp_sweep.SweepError as error:
                kept[step] = False
                verdict = f"fails, {error}"
            print(f"window: cadd {step:+.2f} fF {verdict} at {', '.join(ramp_sweep.CORNERS)}",
                  flush=True)
        return kept[step]

    return passes


def finished_runs(folder, since):
    """Run folders of signoff sim, made since the time given in ns, whose run is over: the post
    has printed, or ngspice stopped."""
    done = []
    for run in sorted(Path(folder).glob("*/")):
        post, log = run / "post.log", run / "run.log"

        # signoff empties its folder as it starts, so a folder may go while it is read
        try:
            if run.stat().st_mtime_ns < since:
                continue
            if post.is_file() and post.stat().st_size:
                done.append(run.name)
            elif log.is_file() and re.search(r"simulation\(s\) aborted|fatal error",
                                             log.read_text(errors="replace")):
                done.append(run.name)
        except OSError:
            continue
    return done


def signoff_sim(command, runs, log, progress):
    """Runs signoff sim with its output in log. It prints nothing until every run is over, so
    progress is called for each run folder as its run finishes."""
    seen = set()

    def report(names):
        for name in names:
            if name not in seen:
                seen.add(name)
                progress(name)

    try:
        stream = open(log, "w")
    except OSError as error:
        raise WindowError(f"cannot write {log}: {error.strerror}") from None

    # file times come from a coarser clock than time.time_ns, so a second is allowed
    since = time.time_ns() - 10 ** 9
    with stream:
        try:
            process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL)
        except OSError as error:
            raise WindowError(f"signoff sim did not start: {error}") from None
        try:
            while process.poll() is None:
                time.sleep(POLL_S)
                report(finished_runs(runs, since))
        finally:
            if process.poll() is None:
                process.terminate()
                process.wait()
    report(sorted(run.name for run in Path(runs).glob("*/") if run.stat().st_mtime_ns >= since))
    return process.returncode, Path(log).read_text(errors="replace")


def said(output):
    """signoff's own error line, or else its last line."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    errors = [line for line in lines if line.startswith("SIGNOFF ERROR")]
    return (errors or lines or ["no output"])[-1]


def ramps_ns():
    return [round(number(ramp) * 1e9, 6) for ramp in RAMPS]


def sweep(config, corners, steps, folder, jobs=1):
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise WindowError(f"cannot make {folder}: {error.strerror}") from None
    cadd = ",".join(cadd_word(step) for step in steps)
    rows = limits(config)
    ramps = ramps_ns()
    total = len(corners) * len(steps) * len(RAMPS)
    found, done = {}, [0]

    def progress(name):
        done[0] += 1
        print(f"window: {done[0]}/{total} runs, {name}", flush=True)

    for corner in corners:
        out = folder / corner
        values_path = out / "spec" / "values.csv"
        log = folder / f"{corner}.log"
        command = ["signoff", "sim", str(config), BENCH, "--corner", corner,
                   "--at", f"cadd={cadd}", "--at", "tr=" + ",".join(RAMPS),
                   "-j", str(jobs), "--out", str(out)]
        print(" ".join(command), flush=True)

        # signoff empties its folder only once it has read the configuration, so a refused
        # configuration would leave the values of an earlier run in place
        values_path.unlink(missing_ok=True)
        code, output = signoff_sim(command, out / "spec" / BENCH, log, progress)

        # signoff sim exits with 1 when a step misses a row, which is what the sweep looks
        # for, and with 2 when it cannot run at all
        if code not in (0, 1):
            raise WindowError(f"signoff sim {config} at {corner} exited with {code}: "
                              f"{said(output)}; see {log}")
        if not values_path.is_file():
            raise WindowError(f"signoff sim {config} at {corner} wrote no {values_path} "
                              f"(exit {code}): {said(output)}; see {log}")
        values = read_values(values_path, rows)
        for step in steps:
            for ramp, word in zip(ramps, RAMPS):
                missing = [row for row in rows if (row, corner, step, ramp) not in values]
                if missing:
                    label = f"{BENCH} {corner} cadd={cadd_word(step)} tr={word}:"
                    line = next((line for line in output.splitlines()
                                 if line.startswith(label)), said(output))
                    raise WindowError(f"{values_path} has no {missing[0]} at {corner}, cadd "
                                      f"{step:g} fF, T {word}: {line.strip()}")
        found.update(values)
    return rows, found


def table(values, result, corners, steps, ramps, residual_row, match_row):
    head = ["cadd (fF)"] + [f"{corner} {ramp:g} ns" for corner in corners for ramp in ramps]
    lines = ["| " + " | ".join(head + ["result"]) + " |", "|" + "---|" * (len(head) + 1)]
    for step in steps:
        cells = []
        for corner in corners:
            for ramp in ramps:
                residual = values[(residual_row, corner, step, ramp)]
                wrong = values[(match_row, corner, step, ramp)]
                cells.append(f"{residual:.2f}" + (f" ({wrong:g} wrong)" if wrong else ""))
        lines.append(f"| {step:+.2f} | " + " | ".join(cells)
                     + f" | {'works' if result[step] else 'fails'} |")
    return "\n".join(lines)


def _value(option, text, kind=float):
    try:
        return kind(text)
    except ValueError:
        raise WindowError(f"{option}: unreadable value {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m andorcheck.window")
    parser.add_argument("--config", default="signoff/andorcheck.toml")
    parser.add_argument("--corners", default="tt_3p30V_25C,ss_3p00V_125C")

    # with the gate capacitors of 1.0 by 0.68 um, -1.0 fF brought the total capacitance of NA
    # near zero at low voltage, where the gate capacitor is depleted, and ngspice stopped at ss
    # with a time step too small; the capacitors of 1.0 by 0.8 um hold about 0.5 fF more
    parser.add_argument("--low", default="-1.25", help="first step in fF")
    parser.add_argument("--high", default="1.25", help="last step in fF")
    parser.add_argument("--folder", default="build/window",
                        help="signoff sim folders, one for each corner, and the runs beyond "
                             "sign-off")
    parser.add_argument("--netlist", default="build/extracted/ierl_hv_buf.spice",
                        help="extracted cell for the runs beyond sign-off")
    parser.add_argument("--signed-off-only", action="store_true",
                        help="leave out the edges at ff, sf and fs")
    parser.add_argument("--jobs", default=str(cores()),
                        help="simulations at once (default: every core this process may use)")
    args = parser.parse_args(argv)
    try:
        steps = sweep_steps(_value("--low", args.low), _value("--high", args.high))
        jobs = _value("--jobs", args.jobs, int)
        if jobs < 1:
            raise WindowError(f"--jobs: {jobs} is not a count of simulations")
        limits(args.config)
        corners = args.corners.split(",")
        check_corners(args.config, corners)
        if not args.signed_off_only and not Path(args.netlist).is_file():
            raise WindowError(f"no extracted netlist {args.netlist}; make extract writes it")
        if shutil.which("signoff") is None:
            raise WindowError("signoff is not on PATH")

        rows, values = sweep(args.config, corners, steps, args.folder, jobs)
        ramps = ramps_ns()
        result = verdicts(values, rows, corners, steps, ramps)
        print(table(values, result, corners, steps, ramps, "pipeline_residual", "pipeline_match"))
        least, greatest = window(result)
        print(f"window: {least:+.2f} to {greatest:+.2f} fF around the drawn cell at "
              f"{', '.join(corners)}, middle {(least + greatest) / 2:+.3f} fF", flush=True)
        if args.signed_off_only:
            print("window: the edges were not run at ff, sf and fs (--signed-off-only)")
        else:
            least, greatest = five_corner_window(
                result, beyond_passes(args.netlist, Path(args.folder) / "beyond", jobs))
            print(f"window: {least:+.2f} to {greatest:+.2f} fF around the drawn cell at "
                  f"five corners, middle {(least + greatest) / 2:+.3f} fF")
    except (ValueError, OSError) as error:
        # WindowError, or the SweepError of a run beyond sign-off that failed
        print(f"window: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
