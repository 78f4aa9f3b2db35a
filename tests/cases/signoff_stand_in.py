"""stand-in for signoff sim on the pipeline bench"""

import csv
import json
import os
import shutil
import sys
import time
from pathlib import Path


def option(args, name, many=False):
    found = [args[i + 1] for i, word in enumerate(args[:-1]) if word == name]
    return found if many else (found[-1] if found else None)


def residual(cadd_ff):
    return 5.0 if -0.5 <= cadd_ff <= 0.5 else 20.0


def main(args):
    if os.environ.get("STAND_IN_ARGS"):
        with open(os.environ["STAND_IN_ARGS"], "a") as stream:
            stream.write(json.dumps(args) + "\n")
    mode = os.environ.get("STAND_IN_MODE", "ok")
    config = Path(args[1])
    if "bogus_key" in config.read_text():
        print("SIGNOFF ERROR: unknown setting bogus_key; 'signoff help settings' lists them")
        return 2
    out = Path(option(args, "--out") or f"build/signoff/{config.stem}.sim.pipeline")
    if out.exists():
        shutil.rmtree(out)
    corner = option(args, "--corner")
    at = dict(word.split("=", 1) for word in option(args, "--at", many=True))
    delay = float(os.environ.get("STAND_IN_DELAY", "0"))

    rows, broken = [], []
    for cadd in at["cadd"].split(","):
        for tr in at["tr"].split(","):
            point = f"{corner} cadd={cadd} tr={tr}"
            run = out / "spec" / "pipeline" / point.replace(" ", "_").replace("=", "_")
            run.mkdir(parents=True)
            time.sleep(delay)
            if mode == "fault" and not broken:
                broken.append(point)
                (run / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n"
                                             "simulation(s) aborted\n")
                print(f"pipeline {point}: ngspice: doAnalyses: TRAN:  Timestep too small; see "
                      f"{run}/run.log")
                continue
            cadd_ff = float(cadd.rstrip("f"))
            wrong = 3.0 if cadd_ff >= 1.25 else 0.0
            rows.append(("pipeline_match", point, wrong))
            rows.append(("pipeline_residual", point, residual(cadd_ff)))
            (run / "post.log").write_text(f"mismatches = {wrong:g}\n")
            print(f"pipeline {point}: mismatches={wrong:g}, residual_pct={residual(cadd_ff):g}")
    if mode == "silent":
        return 0
    with open(out / "spec" / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows([row, where, value, "", "layout"] for row, where, value in rows)
    missed = broken or any(value > 10 if row == "pipeline_residual" else value > 0
                           for row, _, value in rows)
    print(f"Not a sign-off. Extracted netlists; runs in {out}/spec")
    return int(bool(missed))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
