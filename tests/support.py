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
