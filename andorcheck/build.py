"""cell layouts and lef abstracts"""

import argparse
import os
import sys

from . import cdl, magic, lef
from .cells import BUILDERS
from .draw import Device, LayoutError


class BuildError(ValueError):
    pass


def write_file(path, write):
    # the partial name keeps the suffix, because klayout picks the format from it
    folder, name = os.path.split(path)
    work = os.path.join(folder, f".partial.{name}")
    try:
        write(work)
        os.replace(work, path)
    finally:
        if os.path.exists(work):
            os.remove(work)


def write_text(path, text):
    def write(work):
        with open(work, "w") as handle:
            handle.write(text)
    write_file(path, write)


def read_cell(name, root="."):
    if name not in BUILDERS:
        raise BuildError(f"no layout generator for cell {name}")
    return cdl.read(os.path.join(root, "cells", f"{name}.cdl"), name)


def build_cell(name, root=".", out="build", subckt=None):
    if subckt is None:
        subckt = read_cell(name, root)
    devices = {}
    if subckt.devices:
        paths = magic.generate(subckt.devices, os.path.join(out, "magic", name))
        devices = {spec.name: Device(spec, paths[spec.name]) for spec in subckt.devices}
    canvas = BUILDERS[name](subckt, devices)
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    gds = os.path.join(out, "gds", f"{name}.gds")
    write_file(gds, canvas.write)
    return canvas, subckt, gds


def message(error):
    if isinstance(error, OSError) and error.filename:
        return f"{error.filename}: {(error.strerror or str(error)).lower()}"
    return str(error)


def run(args):
    subckts = {name: read_cell(name, args.root) for name in args.cells}
    if any(subckt.devices for subckt in subckts.values()):
        magic.kit()
    os.makedirs(args.lef, exist_ok=True)

    for name, subckt in subckts.items():
        canvas, _, gds = build_cell(name, root=args.root, out=args.out, subckt=subckt)
        write_text(os.path.join(args.lef, f"{name}.lef"),
                   lef.macro_text(canvas, subckt.directions, f"cells/{name}.cdl"))
        print(f"built {name}: {gds}", flush=True)
    write_text(os.path.join(args.lef, "hvsite.lef"), lef.site_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m andorcheck.build")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".", help="project folder holding cells/")
    parser.add_argument("--out", default="build", help="folder for the GDS and Magic's device runs")
    parser.add_argument("--lef", default="build/lef", help="folder for the LEF abstracts")
    args = parser.parse_args(argv)
    try:
        run(args)
    except (BuildError, cdl.CdlError, magic.MagicError, LayoutError, lef.LefError, OSError,
            RuntimeError) as error:
        print(f"build: {message(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
