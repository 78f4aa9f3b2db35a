"""Window of node capacitance in which ierl_hv_buf works, swept on its extracted netlist.
The pipeline bench adds cadd at nodes NA and NB of every stage, so the drawn cell sits at 0."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

BENCH = "pipeline"
RAMPS = ("5n", "20n", "50n")
STEP_FF = 0.25

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WindowError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text.strip())
    if not match:
        raise WindowError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def limits(config):
    """Binding rows of the bench, as figure name and its bounds."""
    try:
        table = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WindowError(f"cannot read {config}: {error}") from None
    found = {}
    for row in table.get("spec", []):
        figure = row.get("figure", "")
        if not figure.startswith(BENCH + ".") or row.get("stretch"):
            continue
        found[row["name"]] = (row.get("min"), row.get("max"))
    if not found:
        raise WindowError(f"{config} has no binding row on the {BENCH} bench")
    return found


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


def beyond_passes(netlist, folder):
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
                                      ramp_sweep.RAMPS_NS, folder, cadd_ff=step)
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


def sweep(config, corners, steps, folder):
    values_path = Path(folder) / "spec" / "values.csv"
    cadd = ",".join(f"{step:g}f" for step in steps)
    found = {}
    rows = limits(config)
    for corner in corners:
        command = ["signoff", "sim", str(config), BENCH, "--corner", corner,
                   "--at", f"cadd={cadd}", "--at", "tr=" + ",".join(RAMPS)]
        print(" ".join(command), flush=True)
        # signoff sim exits non-zero when a step misses a row, which is what the sweep is
        # looking for, so only the values file decides
        done = subprocess.run(command, capture_output=True, text=True)
        (Path(folder) / f"sweep.{corner}.log").write_text(done.stdout + done.stderr)
        found.update(read_values(values_path, rows))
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m andorcheck.window")
    parser.add_argument("--config", default="signoff/andorcheck.toml")
    parser.add_argument("--corners", default="tt_3p30V_25C,ss_3p00V_125C")
    # with the gate capacitors of 1.0 by 0.68 um, -1.0 fF brought the total capacitance of NA
    # near zero at low voltage, where the gate capacitor is depleted, and ngspice stopped at ss
    # with a time step too small; the capacitors of 1.0 by 0.8 um hold about 0.5 fF more
    parser.add_argument("--low", type=float, default=-1.25, help="first step in fF")
    parser.add_argument("--high", type=float, default=1.25, help="last step in fF")
    parser.add_argument("--folder", default="build/signoff/andorcheck.sim.pipeline")
    parser.add_argument("--netlist", default="build/extracted/ierl_hv_buf.spice",
                        help="extracted cell for the runs beyond sign-off")
    parser.add_argument("--signed-off-only", action="store_true",
                        help="leave out the edges at ff, sf and fs")
    args = parser.parse_args(argv)
    count = round((args.high - args.low) / STEP_FF)
    steps = [round(args.low + i * STEP_FF, 6) for i in range(count + 1)]
    corners = args.corners.split(",")
    ramps = [number(ramp) * 1e9 for ramp in RAMPS]
    ramps = [round(ramp, 6) for ramp in ramps]
    try:
        rows, values = sweep(args.config, corners, steps, args.folder)
        result = verdicts(values, rows, corners, steps, ramps)
        print(table(values, result, corners, steps, ramps, "pipeline_residual", "pipeline_match"))
        least, greatest = window(result)
        print(f"window: {least:+.2f} to {greatest:+.2f} fF around the drawn cell at "
              f"{', '.join(corners)}, middle {(least + greatest) / 2:+.3f} fF", flush=True)
        if args.signed_off_only:
            print("window: the edges were not run at ff, sf and fs (--signed-off-only)")
        else:
            if not Path(args.netlist).is_file():
                raise WindowError(f"no extracted netlist {args.netlist}")
            least, greatest = five_corner_window(
                result, beyond_passes(args.netlist, Path(args.folder) / "beyond"))
            print(f"window: {least:+.2f} to {greatest:+.2f} fF around the drawn cell at "
                  f"five corners, middle {(least + greatest) / 2:+.3f} fF")
    except ValueError as error:
        # WindowError, or the SweepError of a run beyond sign-off that failed
        print(f"window: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
