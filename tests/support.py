import os
from dataclasses import replace
from pathlib import Path

from andorcheck import cdl, magic
from andorcheck.draw import Device


def generate(path, run_dir):
    """Every device of every subcircuit in one Magic run, named apart by subcircuit."""
    subckts = cdl.parse(Path(path).read_text())
    specs = [replace(spec, name=f"{name}_{spec.name}") for name, subckt in subckts.items()
             for spec in subckt.devices]
    paths = magic.generate(specs, str(run_dir))
    return {name: (subckt, {spec.name: Device(spec, paths[f"{name}_{spec.name}"])
                            for spec in subckt.devices})
            for name, subckt in subckts.items()}


def jobs():
    """parallel ngspice runs of a test: JOBS from make, else every core"""
    text = os.environ.get("JOBS", "").strip()
    if not text:
        return len(os.sched_getaffinity(0))
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"environment JOBS={text!r} is not a whole number of runs")
    return int(text)
