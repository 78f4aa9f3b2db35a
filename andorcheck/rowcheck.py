"""row template check"""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from . import template
from .draw import LAYERS


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Finding:
    rule: str
    cell: str
    box: db.Box
    message: str

    def place(self):
        x1, y1, x2, y2 = (_um(value) for value in
                          (self.box.left, self.box.bottom, self.box.right, self.box.top))
        if self.box.width() == 0 and self.box.height() == 0:
            return f"({x1}, {y1}) um"
        return f"({x1}, {y1})-({x2}, {y2}) um"

    def __str__(self):
        return f"{self.cell}: {self.rule} at {self.place()}: {self.message}"


def _um(nm):
    return f"{nm * template.DBU_UM:.3f}"


def _region(cell, name, merged=True):
    layout = cell.layout()
    layer, datatype = LAYERS[name]
    region = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == (layer, datatype):
            region.insert(cell.begin_shapes_rec(index))
    region.merged_semantics = merged
    return region


def boundaries(cell):
    return list(_region(cell, "prBoundary", merged=False).each())


def size(cell):
    """rows and sites, None without exactly one boundary"""
    shapes = boundaries(cell)
    if len(shapes) != 1:
        return None, None
    box = shapes[0].bbox()
    return box.height() / template.HEIGHT, box.width() / template.SITE_WIDTH


def _pieces(region):
    return [polygon.bbox() for polygon in region.merged().each()]


def _boundary(cell, report):
    shapes = boundaries(cell)
    if not shapes:
        report("boundary", db.Box(0, 0, 0, 0), "no prBoundary box")
        return None
    if len(shapes) > 1:
        for polygon in shapes:
            report("boundary", polygon.bbox(), f"{len(shapes)} prBoundary shapes, one box expected")
        return None
    polygon = shapes[0]
    box = polygon.bbox()
    if not polygon.is_box():
        report("boundary", box, "prBoundary is not a box")
    if box.p1 != db.Point(0, 0):
        report("boundary", db.Box(box.p1, box.p1), "prBoundary does not start at the origin")
    return box


def _rows(box, report):
    rows, rest = divmod(box.height(), template.HEIGHT)
    if rest or not 1 <= rows <= template.ROWS_MAX:
        report("height", box, f"{_um(box.height())} um tall, not 1 to {template.ROWS_MAX} rows "
                              f"of {_um(template.HEIGHT)} um")
        return None
    return rows


def _sites(box, report):
    if box.width() % template.SITE_WIDTH:
        report("width", box, f"{_um(box.width())} um wide, not a whole number of "
                             f"{_um(template.SITE_WIDTH)} um sites")


def _sides(box, nwell, psd, report):
    side = template.SIDE_OVERHANG
    limits = [
        ("nwell.overhang", nwell, "NWell", side, f"{_um(side)} um allowed"),
        ("psd.side", psd, "pSD", 0, "none allowed"),
    ]
    for rule, region, layer, allowed, note in limits:
        reach = region.bbox()
        if reach.empty():
            continue
        inside = db.Box(box.left - allowed, reach.bottom, box.right + allowed, reach.top)
        for piece in _pieces(region - db.Region(inside)):
            if piece.left < inside.left:
                name, past = "left", box.left - piece.left
            else:
                name, past = "right", piece.right - box.right
            report(rule, piece, f"{layer} runs {_um(past)} um past the {name} edge, {note}")


def _row_wells(box, rows, nwell, report):
    if nwell.is_empty():
        report("nwell.row_well", box, "no NWell in a row-well cell")
        return
    side = template.SIDE_OVERHANG

    # odd rows are flipped, so their well hangs from the row's bottom edge
    for row in range(rows):
        bottom = box.bottom + row * template.HEIGHT
        if row % 2:
            low, high = bottom, bottom + template.HEIGHT - template.WELL_LINE
        else:
            low, high = bottom + template.WELL_LINE, bottom + template.HEIGHT
        band = db.Box(box.left - side, low, box.right + side, high)
        gap = db.Region(band) - nwell
        if not gap.is_empty():
            report("nwell.row_well", gap.bbox(),
                   f"NWell does not cover the well band of row {row + 1}, {_um(low)} to "
                   f"{_um(high)} um high and {_um(side)} um past each side")


def _island(box, rows, nwell, report):
    if rows is not None and rows != template.ROWS_MAX:
        report("island.rows", box, f"a clock-well cell spans {template.ROWS_MAX} rows, not {rows}")
    if nwell.is_empty():
        report("island.missing", box, "no NWell island in a clock-well cell")
    inset = template.CLOCK_WELL_INSET
    margin = template.CLOCK_WELL_EDGE_MARGIN
    for piece in _pieces(nwell):
        clear = {
            "left": piece.left - box.left,
            "right": box.right - piece.right,
            "bottom": piece.bottom - box.bottom,
            "top": box.top - piece.top,
        }
        for name, distance in clear.items():
            rule, needed = ("island.inset", inset) if name in ("left", "right") else ("island.edge", margin)
            if distance < needed:
                report(rule, piece, f"NWell island {_um(distance)} um from the {name} edge, "
                                    f"{_um(needed)} um needed")


def check(cell, clock_well=False):
    """findings of one cell, none when clean"""
    layout = cell.layout()
    if abs(layout.dbu - template.DBU_UM) > 1e-9:
        raise CheckError(f"{cell.name}: database unit {layout.dbu} um, the template is in "
                         f"{template.DBU_UM} um")
    findings = []

    def report(rule, box, message):
        findings.append(Finding(rule, cell.name, box, message))

    box = _boundary(cell, report)
    if box is None:
        return findings
    rows = _rows(box, report)
    _sites(box, report)

    nwell = _region(cell, "NWell")
    psd = _region(cell, "pSD")
    _sides(box, nwell, psd, report)
    if clock_well:
        _island(box, rows, nwell, report)
    elif rows is not None:
        _row_wells(box, rows, nwell, report)
    return findings


def read(path):
    """layout and top cell of one GDS"""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: one top cell expected, found {len(tops)}")
    return layout, tops[0]


def check_gds(path, clock_well_cells=()):
    # keep the layout referenced, its cells are destroyed with it
    layout, top = read(path)
    return check(top, clock_well=top.name in clock_well_cells)


def _count(value):
    return "-" if value is None else f"{value:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m andorcheck.rowcheck")
    parser.add_argument("gds", nargs="+", metavar="GDS")
    parser.add_argument("--clock-well", nargs="+", action="extend", default=[], metavar="CELL",
                        help="cells that carry a clock-well island instead of row wells")
    args = parser.parse_args(argv)

    unreadable = False
    seen = set()
    findings = []
    print("| cell | rows | sites | result |")
    print("|---|---|---|---|")
    for path in args.gds:
        try:
            layout, top = read(path)
            found = check(top, clock_well=top.name in args.clock_well)
        except CheckError as error:
            print(f"cannot check {error}", file=sys.stderr)
            unreadable = True
            continue
        seen.add(top.name)
        rows, sites = size(top)
        result = f"{len(found)} finding{'s' if len(found) > 1 else ''}" if found else "clean"
        print(f"| {top.name} | {_count(rows)} | {_count(sites)} | {result} |")
        findings.extend(found)

    if findings:
        print()
    for finding in findings:
        print(f"- {finding}")

    # a misspelt name would check a clock-well cell as a row-well cell
    for name in sorted(set(args.clock_well) - seen):
        print(f"clock-well cell {name} is in none of the files", file=sys.stderr)
        unreadable = True
    if unreadable:
        return 2
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
