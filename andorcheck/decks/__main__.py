import argparse
import os
import sys

from .. import cdl, template
from . import markers, nets, power_clock

DECKS = {"power_clock": power_clock}


class Refused(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Refused(f"{self.prog}: {message}")


def _clocks_from(path, cells):
    if len(cells) != 1:
        raise nets.DeckError(f"{path}: --cdl takes one top cell, not {len(cells)}")
    try:
        subckt = cdl.read(path, cells[0])
    except cdl.CdlError as error:
        raise nets.DeckError(str(error)) from error
    except (OSError, ValueError) as error:
        raise nets.DeckError(f"{path}: {error}") from error
    return [port.upper() for port in subckt.ports if port.upper() in template.CLOCK_TRACKS]


def run(args):
    deck = DECKS[args.deck]
    names = nets.kit_layers()
    layout = nets.read(args.gds, names)
    if args.all:
        cells = sorted(cell.name for cell in layout.top_cells())
        if not cells:
            raise nets.DeckError(f"{args.gds}: no top cell")
    else:
        cells = args.top
        if len(set(cells)) != len(cells):
            raise nets.DeckError(f"{args.gds}: a cell is named twice in --top {' '.join(cells)}")
        for name in cells:
            if not layout.has_cell(name):
                raise nets.DeckError(f"{args.gds}: no cell {name}")
    clocks = _clocks_from(args.cdl, cells) if args.cdl else [name.upper() for name in args.clocks]
    if len(set(clocks)) != len(clocks):
        raise nets.DeckError(f"{args.gds}: a clock is named twice in {' '.join(clocks)}")

    if os.path.exists(args.out) and not os.path.isdir(args.out):
        raise nets.DeckError(f"{args.out}: not a folder, so the report cannot be written there")

    findings = []
    for name in cells:
        try:
            found = deck.check(layout.cell(name), clocks, names)
        except nets.DeckError as error:
            raise nets.DeckError(f"{args.gds}: {error}") from error
        findings += found
        count = len(found)
        result = f"{count} finding{'s' if count > 1 else ''}" if count else "clean"
        print(f"{name}: {result}, clocks {' '.join(clocks) or 'none'}", flush=True)
    findings.sort(key=lambda finding: finding.key())
    for finding in findings:
        print(f"- {finding}")
    try:
        markers.write(args.out, deck.DECK, args.gds, cells, clocks, deck.RULES, deck.VALUES, findings)
    except OSError as error:
        raise nets.DeckError(f"{args.out}: cannot write the report: {error.strerror}") from error
    print(f"{deck.DECK}: {len(cells)} cell{'s' if len(cells) > 1 else ''}, "
          f"{len(findings)} finding{'s' if len(findings) != 1 else ''}, written to {args.out}")
    return 1 if findings else 0


def main(argv=None):
    parser = Parser(prog="python3 -m andorcheck.decks")
    parser.add_argument("deck", choices=sorted(DECKS))
    parser.add_argument("gds", metavar="GDS")
    cells = parser.add_mutually_exclusive_group(required=True)
    cells.add_argument("--top", nargs="+", metavar="CELL")
    cells.add_argument("--all", action="store_true", help="every top cell of the GDS")
    clocks = parser.add_mutually_exclusive_group(required=True)
    clocks.add_argument("--clocks", nargs="*", metavar="NAME", help="power-clock pins, none for a cell without")
    clocks.add_argument("--cdl", metavar="FILE", help="takes the power-clock pins from the cell's ports")
    parser.add_argument("--out", required=True, metavar="DIR")
    words = sys.argv[1:] if argv is None else argv
    try:
        try:
            args = parser.parse_args(words)
        except Refused as error:
            raise Refused(f"{' '.join(words)}: {error}") from error
        return run(args)
    except (Refused, nets.DeckError) as error:
        print(f"cannot judge: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
