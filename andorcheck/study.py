"""template study"""

import argparse
import concurrent.futures
import glob
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass

import klayout.db as db

from . import cdl, magic, rowcheck, template
from .build import BuildError, build_cell, message, write_file
from .draw import Canvas, Device, LayoutError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "template_study.cdl")
DEVICE_GAP = 400
ISLAND_TIE = 400
GATE_STUB = 150
SIDE_MARGIN = template.NW_C1 - template.SIDE_OVERHANG
CLOSER = template.GRID


class StudyError(RuntimeError):
    pass


def _row(canvas, devices, x, y_of, flip=False, strips_to=None):
    # A lone gate pad is under the Metal1 area rule, so each gets a short stub where its wire
    # would start. For the same reason the strips of a narrow device run down to strips_to.
    placed = []
    for device in devices:
        item = device.place(canvas, x, y_of(device), flip)
        for pad in item.gate_metal:
            if pad.bottom >= item.activ.top:
                canvas.box("Metal1", pad.left, pad.top, pad.right, pad.top + GATE_STUB)
            else:
                canvas.box("Metal1", pad.left, pad.bottom - GATE_STUB, pad.right, pad.bottom)
        if strips_to is not None:
            for strip in item.strips:
                if strip.bottom > strips_to:
                    canvas.box("Metal1", strip.left, strips_to, strip.right, strip.bottom)
        placed.append(item)
        x += device.width + DEVICE_GAP
    return placed, x - DEVICE_GAP


def _span(devices):
    return sum(d.width for d in devices) + DEVICE_GAP * (len(devices) - 1) if devices else 0


def _split(subckt, devices):
    nmos = [devices[d.name] for d in subckt.devices if d.kind == "nmos"]
    pmos = [devices[d.name] for d in subckt.devices if d.kind == "pmos"]
    if not nmos or not pmos:
        raise LayoutError(f"{subckt.name}: a study cell needs both NMOS and PMOS")
    return nmos, pmos


def _sites(needed):
    return -(-needed // template.SITE_WIDTH)


def row_well(subckt, devices):
    nmos, pmos = _split(subckt, devices)
    if any(d.height > template.NMOS_TOP - template.NMOS_BOTTOM for d in nmos):
        raise LayoutError(f"{subckt.name}: an NMOS is too wide for the row")
    if any(d.height > template.PMOS_TOP - template.PMOS_BOTTOM for d in pmos):
        raise LayoutError(f"{subckt.name}: a PMOS is too wide for the row")
    width = template.cell_width(_sites(max(_span(nmos), _span(pmos)) + 2 * SIDE_MARGIN))
    canvas = Canvas(subckt.name)
    canvas.frame(width)
    canvas.row_well(width)
    _row(canvas, nmos, SIDE_MARGIN, lambda d: template.NMOS_TOP - d.height,
         strips_to=template.NMOS_BOTTOM + template.STRIP_INSET)
    _row(canvas, pmos, SIDE_MARGIN, lambda d: template.PMOS_BOTTOM)
    return canvas


def clock_well(subckt, devices, inset=template.CLOCK_WELL_INSET, name=None):
    # the island's left edge is pinned at exactly inset from the left side
    nmos, pmos = _split(subckt, devices)
    height = 2 * template.HEIGHT
    margin = template.NW_C1
    if any(d.height > template.NMOS_TOP - template.NMOS_BOTTOM for d in nmos):
        raise LayoutError(f"{subckt.name}: an NMOS is too wide for the row")
    if any(d.height > template.PMOS_TOP - template.PMOS_BOTTOM for d in pmos):
        raise LayoutError(f"{subckt.name}: a PMOS is too wide for the row")
    half = -(-len(nmos) // 2)
    low_nmos, high_nmos = nmos[:half], nmos[half:]
    low_pmos, high_pmos = pmos[:1], pmos[1:]

    # island, from the PMOS and the tie
    pmos_low_top = template.PMOS_BOTTOM + max(d.height for d in low_pmos)
    pmos_high_bottom = height - template.PMOS_BOTTOM - max((d.height for d in high_pmos), default=0)
    if high_pmos and pmos_high_bottom < pmos_low_top + DEVICE_GAP:
        raise LayoutError(f"{subckt.name}: PMOS of the two rows overlap")
    island_left = inset
    island_bottom = template.PMOS_BOTTOM - margin
    island_top = (height - template.PMOS_BOTTOM if high_pmos else pmos_low_top) + margin
    island_right = island_left + 2 * margin + max(_span(low_pmos) + DEVICE_GAP + ISLAND_TIE, _span(high_pmos))
    nmos_span = max(_span(low_nmos), _span(high_nmos)) + 2 * SIDE_MARGIN
    width = template.cell_width(_sites(max(island_right + inset, nmos_span)))
    if island_bottom < template.CLOCK_WELL_EDGE_MARGIN or island_top > height - template.CLOCK_WELL_EDGE_MARGIN:
        raise LayoutError(f"{subckt.name}: island closer than {template.CLOCK_WELL_EDGE_MARGIN} nm to an edge")

    canvas = Canvas(name or subckt.name)
    canvas.frame(width, rows=2)
    canvas.box("NWell", island_left, island_bottom, island_right, island_top)
    _row(canvas, low_nmos, SIDE_MARGIN, lambda d: template.NMOS_BOTTOM)
    _row(canvas, high_nmos, SIDE_MARGIN, lambda d: height - template.NMOS_BOTTOM - d.height, flip=True)
    _, right = _row(canvas, low_pmos, island_left + margin, lambda d: template.PMOS_BOTTOM)
    _row(canvas, high_pmos, island_left + margin, lambda d: height - template.PMOS_BOTTOM - d.height,
         flip=True)

    # island tie to PC
    tie_left = right + DEVICE_GAP
    tie_top = template.PMOS_BOTTOM + low_pmos[0].height
    canvas.box("Activ", tie_left, template.PMOS_BOTTOM, tie_left + ISLAND_TIE, tie_top)
    canvas.contacts(tie_left, template.PMOS_BOTTOM, tie_left + ISLAND_TIE, tie_top)
    canvas.pin("Metal1", "PC", tie_left, template.PMOS_BOTTOM + template.STRIP_INSET, tie_left + ISLAND_TIE,
               tie_top - template.STRIP_INSET)
    return canvas


def _width(cell):
    boundary = cell.layout().find_layer(189, 4)
    box = cell.bbox_per_layer(boundary) if boundary is not None else db.Box()
    if box.empty():
        raise LayoutError(f"{cell.name} has no boundary")
    return box.width()


def _rows(cell):
    box = cell.bbox_per_layer(cell.layout().find_layer(189, 4))
    return box.height() // template.HEIGHT


@dataclass(frozen=True)
class Slot:
    cell: str = ""
    mirror: bool = False
    sites: int = 0
    covered: bool = False


def _slot(entry):
    return entry if isinstance(entry, Slot) else Slot(entry)


def assemble(layout, name, rows, flip_first=True):
    # a double-height cell stands in an R0 row, and the row above marks its place covered
    top = layout.create_cell(name)
    widths = set()
    for index, entries in enumerate(rows):
        flipped = (index % 2 == 0) == flip_first
        x = 0
        for slot in map(_slot, entries):
            if not slot.cell:
                x += template.cell_width(slot.sites)
                continue
            cell = layout.cell(slot.cell)
            width = _width(cell)
            if slot.covered:
                x += width
                continue
            if _rows(cell) > 1 and flipped:
                raise LayoutError(f"{name}: double-height {slot.cell} placed in a flipped row")
            if flipped:
                trans = db.Trans(db.Trans.R180 if slot.mirror else db.Trans.M0,
                                 x + width if slot.mirror else x, template.HEIGHT * (index + 1))
            else:
                trans = db.Trans(db.Trans.M90 if slot.mirror else db.Trans.R0,
                                 x + width if slot.mirror else x, template.HEIGHT * index)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            x += width
        widths.add(x)
    if len(widths) != 1:
        raise LayoutError(f"{name}: rows of unequal width {sorted(widths)}")
    return top


def _copy_into(canvas, layout):
    target = layout.create_cell(canvas.name)
    target.copy_tree(canvas.cell)
    return target


def _filled(layout, core, width):
    used = sum(_width(layout.cell(_slot(entry).cell)) for entry in core) + 2 * _width(layout.cell("hv_tap"))
    gap = width - used
    if gap < 0 or gap % template.SITE_WIDTH:
        raise LayoutError(f"row of {used} nm does not fill to {width} nm in whole sites")
    return ["hv_tap", *core] + ["hv_fill"] * (gap // template.SITE_WIDTH) + ["hv_tap"]


@dataclass(frozen=True)
class Placement:
    name: str
    content: str
    rows: list
    expected: frozenset = frozenset()


def placements(layout):
    heerl, close = "heerl_hv_buf_study", "heerl_hv_buf_study_close"

    # the rows below and above hold as many hv_inv as fit, so that NMOS face the island
    def stack(middle):
        width = 2 * _width(layout.cell("hv_tap")) + sum(_width(layout.cell(_slot(e).cell)) for e in middle)
        count = (width - 2 * _width(layout.cell("hv_tap"))) // _width(layout.cell("hv_inv"))
        return width, _filled(layout, ["hv_inv"] * count, width)

    found = []
    for cell in ("hv_inv", "ierl_hv_buf_study"):
        middle = ["hv_inv", cell, "hv_inv"]
        width, outer = stack(middle)
        found.append(Placement(f"study_{cell.removesuffix('_study')}",
                               f"{cell} between hv_inv, under and over flipped rows",
                               [outer, _filled(layout, middle, width), outer]))
    for name, cell, mirror, expected in (("study_heerl", heerl, False, frozenset()),
                                         ("study_heerl_mirrored", heerl, True, frozenset()),
                                         ("study_heerl_closer", close, False, frozenset({"NW.b1"}))):
        middle = ["hv_inv", Slot(cell, mirror), "hv_inv"]
        width, outer = stack(middle)
        covered = ["hv_inv", Slot(cell, covered=True), "hv_inv"]
        side = "right" if mirror else "left"
        inset = template.CLOCK_WELL_INSET - (CLOSER if cell == close else 0)
        found.append(Placement(name, f"{cell} with its island {inset} nm from its {side} side, between "
                               "hv_inv in both rows, rows of hv_inv below and above meeting it at VSS",
                               [outer, _filled(layout, middle, width), _filled(layout, covered, width), outer],
                               expected))
    for sites in (2, 3):
        gap = ["hv_inv", Slot(sites=sites), "hv_inv"]
        filled = ["hv_inv"] + ["hv_fill"] * sites + ["hv_inv"]
        found.append(Placement(f"study_gap{sites}", f"a {sites}-site gap between hv_inv",
                               [["hv_tap", *gap, "hv_tap"]], frozenset({"NW.b", "TGO.e"})))
        found.append(Placement(f"study_gap{sites}_filled", f"the {sites}-site gap filled with hv_fill",
                               [["hv_tap", *filled, "hv_tap"]]))
    return found


def build(out):
    layout = db.Layout()
    layout.dbu = template.DBU_UM
    for name in ("hv_tap", "hv_inv", "hv_fill"):
        canvas, _, _ = build_cell(name, root=ROOT, out=out)
        _copy_into(canvas, layout)
    with open(CASES, encoding="utf-8") as handle:
        cases = cdl.parse(handle.read(), CASES)
    built = {}
    for name in ("ierl_hv_buf_study", "heerl_hv_buf_study"):
        subckt = cases[name]
        paths = magic.generate(subckt.devices, os.path.join(out, "magic", name))
        built[name] = (subckt, {spec.name: Device(spec, paths[spec.name]) for spec in subckt.devices})
    _copy_into(row_well(*built["ierl_hv_buf_study"]), layout)
    subckt, devices = built["heerl_hv_buf_study"]
    _copy_into(clock_well(subckt, devices), layout)
    _copy_into(clock_well(subckt, devices, template.CLOCK_WELL_INSET - CLOSER, "heerl_hv_buf_study_close"),
               layout)

    found = placements(layout)
    for placement in found:
        assemble(layout, placement.name, placement.rows)
    os.makedirs(os.path.join(out, "study"), exist_ok=True)
    gds = os.path.join(out, "study", "template_study.gds")
    write_file(gds, layout.write)
    cells = {}
    for name in ("hv_tap", "hv_inv", "hv_fill", "ierl_hv_buf_study", "heerl_hv_buf_study",
                 "heerl_hv_buf_study_close"):
        cell_gds = os.path.join(out, "study", f"{name}.gds")
        write_file(cell_gds, layout.cell(name).write)
        cells[name] = cell_gds
    return gds, found, cells


def drc_runner():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    script = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    if not os.path.isfile(script):
        raise StudyError(f"no kit DRC runner at {script}")
    return script


def run_drc(gds, topcell, run_dir, timeout=900):
    # kit drc without density rules, counts by rule
    script = drc_runner()
    work = magic.partial(run_dir)
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    python = os.environ.get("PYTHON_EXE", sys.executable)
    log_path = os.path.join(work, "drc.log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run([python, script, f"--path={os.path.abspath(gds)}", f"--topcell={topcell}",
                                     f"--run_dir={os.path.abspath(work)}", "--no_density", "--mp=1"],
                                    stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise StudyError(f"kit DRC on {topcell} ran over {timeout} s, see {log_path}") from None

    # The runner exits 1 for violations as well as for a failed run, and its stated total
    # counts the maximal deck only. NW.b1 and NW.b come from the connectivity deck, so the
    # merged report decides and the total only bounds it from below.
    reports = glob.glob(os.path.join(work, "*_full.lyrdb"))
    with open(log_path, errors="replace") as log:
        lines = log.readlines()
    totals = [line for line in lines if "Number of DRC errors for maximum rule set" in line]
    if len(reports) != 1 or len(totals) != 1:
        raise StudyError(f"kit DRC on {topcell} did not finish, see {log_path}")

    # without the connectivity rules a clean report says nothing about the island inset
    if not any("Executing rule NW.b1" in line for line in lines):
        raise StudyError(f"kit DRC on {topcell} ran without NW.b1, see {log_path}")
    counts = count_violations(reports[0])
    try:
        stated = int(totals[0].rsplit(":", 1)[1])
    except ValueError:
        raise StudyError(f"{log_path}: unreadable total {totals[0].strip()!r}") from None
    found = sum(counts.values())
    if stated > found or (result.returncode == 0) != (found == 0):
        raise StudyError(f"kit DRC on {topcell}: runner and report disagree, see {log_path}")

    magic.replace_folder(work, run_dir)
    return counts


def count_violations(path):
    import klayout.rdb as rdb
    database = rdb.ReportDatabase("")
    database.load(path)
    counts = {}
    for category in database.each_category():
        if category.num_items():
            counts[category.name()] = category.num_items()
    if database.num_items() != sum(counts.values()):
        raise StudyError(f"{path}: items outside the rule categories")
    return counts


def judge(expected, counts):
    return set(counts) == set(expected)


def _jobs():
    return max(1, len(os.sched_getaffinity(0)))


def _positive(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is below 1")
    return value


def drc_all(gds, found, out, jobs):
    counts = {}
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {pool.submit(run_drc, gds, placement.name, os.path.join(out, "study", placement.name)):
                placement.name for placement in found}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(runs), 1):
                name = runs[future]
                counts[name] = future.result()
                print(f"kit DRC {done}/{len(runs)}: {name} after {time.monotonic() - start:.0f} s", flush=True)
        except BaseException:
            for future in runs:
                future.cancel()
            raise
    return counts


def run(args):
    # kit first, before any earlier output is replaced
    magic.kit()
    drc_runner()
    gds, found, cells = build(args.out)
    failed = 0

    print(f"template study: {template.TRACKS} tracks, {gds}")
    layout, ierl = rowcheck.read(cells["ierl_hv_buf_study"])
    _, sites = rowcheck.size(ierl)
    print(f"ierl_hv_buf device set: {sites:g} sites, {sites * template.SITE_WIDTH * template.DBU_UM:.2f} um wide")

    print("| cell | template check |")
    print("|---|---|")
    for name, path in cells.items():
        findings = rowcheck.check_gds(path, clock_well_cells=("heerl_hv_buf_study", "heerl_hv_buf_study_close"))
        rules = {finding.rule for finding in findings}
        wanted = {"island.inset"} if name.endswith("_close") else set()
        failed += rules != wanted
        shown = ", ".join(sorted(rules)) or "clean"
        print(f"| {name} | {shown}{'' if rules == wanted else ' (unexpected)'} |", flush=True)

    counts = drc_all(gds, found, args.out, args.jobs)
    print("| placement | content | expected | kit DRC violations | result |")
    print("|---|---|---|---|---|")
    for placement in found:
        ok = judge(placement.expected, counts[placement.name])
        failed += not ok
        detail = ", ".join(f"{rule} {count}" for rule, count in sorted(counts[placement.name].items())) or "none"
        expected = ", ".join(sorted(placement.expected)) or "none"
        print(f"| {placement.name} | {placement.content} | {expected} | {detail} | "
              f"{'as expected' if ok else 'FAIL'} |")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m andorcheck.study")
    parser.add_argument("--out", default="build", help="build folder, the study goes to its study/")
    parser.add_argument("--jobs", type=_positive, default=_jobs(), help="kit DRC runs at once")
    args = parser.parse_args(argv)
    try:
        return run(args)
    except (BuildError, cdl.CdlError, magic.MagicError, LayoutError, OSError, RuntimeError) as error:
        print(f"study: {message(error)}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
