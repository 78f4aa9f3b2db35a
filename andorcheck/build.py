"""Builds cell layouts and LEF abstracts from the CDL in cells/."""

import argparse
import os
import sys

from . import cdl, magic, lef
from .cells import BUILDERS
from .draw import Device


def build_cell(name, root=".", out="build"):
    if name not in BUILDERS:
        raise SystemExit(f"no layout generator for cell {name}")
    subckt = cdl.read(os.path.join(root, "cells", f"{name}.cdl"), name)
    devices = {}
    if subckt.devices:
        paths = magic.generate(subckt.devices, os.path.join(out, "magic", name))
        devices = {spec.name: Device(spec, paths[spec.name]) for spec in subckt.devices}
    canvas = BUILDERS[name](subckt, devices)
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    gds = os.path.join(out, "gds", f"{name}.gds")
    canvas.write(gds)
    return canvas, subckt, gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m andorcheck.build")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".", help="project folder holding cells/")
    parser.add_argument("--out", default="build")
    parser.add_argument("--lef", default="build/lef", help="folder for the LEF abstracts")
    args = parser.parse_args(argv)
    os.makedirs(args.lef, exist_ok=True)
    for name in args.cells:
        canvas, subckt, gds = build_cell(name, root=args.root, out=args.out)
        lef.write_macro(canvas, subckt.directions, os.path.join(args.lef, f"{name}.lef"),
                        f"cells/{name}.cdl")
        print(f"built {name}: {gds}")
    lef.write_site(os.path.join(args.lef, "hvsite.lef"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
