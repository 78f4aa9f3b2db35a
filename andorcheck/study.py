"""Template study: the device sets of the central cells placed in the row template, without wiring,
between taps and beside hv_inv, and run through the kit's DRC."""

import argparse
import glob
import os
import shutil
import subprocess
import sys

import klayout.db as db

from . import cdl, magic, template
from .build import build_cell
from .draw import Canvas, Device, LayoutError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "template_study.cdl")
DEVICE_GAP = 400
ISLAND_TIE = 400
GATE_STUB = 150


def _row(canvas, devices, x, y_of):
    """Devices side by side. Each gate pad gets a short stub towards the well line, where its
    wire would start, because a lone pad is under the Metal1 area rule."""
    placed = []
    for device in devices:
        item = device.place(canvas, x, y_of(device))
        for pad in item.gate_metal:
            if pad.bottom >= item.activ.top:
                canvas.box("Metal1", pad.left, pad.top, pad.right, pad.top + GATE_STUB)
            else:
                canvas.box("Metal1", pad.left, pad.bottom - GATE_STUB, pad.right, pad.bottom)
        placed.append(item)
        x += device.width + DEVICE_GAP
    return placed, x - DEVICE_GAP


def _split(subckt, devices):
    nmos = [devices[d.name] for d in subckt.devices if d.kind == "nmos"]
    pmos = [devices[d.name] for d in subckt.devices if d.kind == "pmos"]
    if not nmos or not pmos:
        raise LayoutError(f"{subckt.name}: a study cell needs both NMOS and PMOS")
    return nmos, pmos


def row_well(subckt, devices):
    """NMOS along the bottom, PMOS along the top of the row well."""
    nmos, pmos = _split(subckt, devices)
    low = template.NWELL_PACTIV_MARGIN
    needed = max(sum(d.width for d in group) + DEVICE_GAP * (len(group) - 1) for group in (nmos, pmos))
    sites = -(-(needed + 2 * low) // template.SITE_WIDTH)
    width = template.cell_width(sites)
    if any(d.height > template.NMOS_TOP - template.NMOS_BOTTOM for d in nmos):
        raise LayoutError(f"{subckt.name}: an NMOS is too wide for the row")
    if any(d.height > template.PMOS_TOP - template.PMOS_BOTTOM for d in pmos):
        raise LayoutError(f"{subckt.name}: a PMOS is too wide for the row")
    canvas = Canvas(subckt.name)
    canvas.frame(width)
    canvas.row_well(width)
    _row(canvas, nmos, low, lambda d: template.NMOS_BOTTOM)
    _row(canvas, pmos, low, lambda d: template.PMOS_TOP - d.height)
    return canvas


def clock_well(subckt, devices):
    """NMOS along the bottom, PMOS in an NWell island inset from the left, right and top edges,
    with the island's own tie labelled PC."""
    nmos, pmos = _split(subckt, devices)
    inset = template.CLOCK_WELL_INSET
    margin = template.NWELL_PACTIV_MARGIN
    island_top = template.HEIGHT - inset
    pmos_top = island_top - margin
    pmos_bottom = pmos_top - max(d.height for d in pmos)
    island_bottom = pmos_bottom - margin
    nmos_top = island_bottom - template.NWELL_NACTIV_SPACE
    if template.NMOS_BOTTOM + max(d.height for d in nmos) > nmos_top:
        raise LayoutError(f"{subckt.name}: NMOS of {max(d.height for d in nmos)} nm do not fit under "
                          f"the island, {nmos_top - template.NMOS_BOTTOM} nm remain")
    pmos_span = sum(d.width for d in pmos) + DEVICE_GAP * len(pmos) + ISLAND_TIE
    nmos_span = sum(d.width for d in nmos) + DEVICE_GAP * (len(nmos) - 1)
    needed = max(pmos_span + 2 * (inset + margin), nmos_span + 2 * template.TGO_ACTIV_MARGIN)
    sites = -(-needed // template.SITE_WIDTH)
    width = template.cell_width(sites)
    canvas = Canvas(subckt.name)
    canvas.frame(width)
    _row(canvas, nmos, template.snap_up((width - nmos_span) // 2), lambda d: template.NMOS_BOTTOM)
    island_left = template.snap_up((width - pmos_span) // 2 - margin)
    island_right = island_left + pmos_span + 2 * margin
    if island_left < inset or island_right > width - inset:
        raise LayoutError(f"{subckt.name}: island closer than {inset} nm to a side")
    canvas.box("NWell", island_left, island_bottom, island_right, island_top)
    placed, right = _row(canvas, pmos, island_left + margin, lambda d: pmos_top - d.height)
    cover = canvas.region("pSD").interacting(db.Region([item.activ for item in placed])).bbox()
    canvas.box("pSD", cover.left, cover.bottom, cover.right, cover.top)

    # island tie to PC
    tie_left = right + DEVICE_GAP
    canvas.box("Activ", tie_left, pmos_bottom, tie_left + ISLAND_TIE, pmos_top)
    canvas.contacts(tie_left, pmos_bottom, tie_left + ISLAND_TIE, pmos_top)
    canvas.pin("Metal1", "PC", tie_left, pmos_bottom, tie_left + ISLAND_TIE, pmos_top)
    return canvas


def _width(cell):
    boundary = cell.layout().find_layer(189, 4)
    box = cell.bbox_per_layer(boundary) if boundary is not None else db.Box()
    if box.empty():
        raise LayoutError(f"{cell.name} has no boundary")
    return box.width()


def assemble(layout, name, rows):
    """A top cell of rows of cells, the odd rows flipped onto the shared rail."""
    top = layout.create_cell(name)
    for index, cells in enumerate(rows):
        x = 0
        for cell_name in cells:
            cell = layout.cell(cell_name)
            if index % 2:
                trans = db.Trans(db.Trans.M0, x, template.HEIGHT * (index + 1))
            else:
                trans = db.Trans(x, template.HEIGHT * index)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            x += _width(cell)
    return top


def _fill_row(layout, width, filler, ends):
    """Copies of filler between two ends, as many as fit in width."""
    used = 2 * _width(layout.cell(ends))
    step = _width(layout.cell(filler))
    count = max(0, (width - used) // step)
    return [ends] + [filler] * count + [ends]


def _copy_into(canvas, layout):
    target = layout.create_cell(canvas.name)
    target.copy_tree(canvas.cell)
    return target


STUDY_CELLS = {"ierl_hv_buf_study": row_well, "heerl_hv_buf_study": clock_well}


def build(out):
    """Writes the study GDS with one top cell per placement and returns their names."""
    layout = db.Layout()
    layout.dbu = template.DBU_UM
    for name in ("hv_tap", "hv_inv"):
        canvas, _, _ = build_cell(name, root=ROOT, out=out)
        _copy_into(canvas, layout)
    with open(CASES) as handle:
        study = cdl.parse(handle.read())
    for name, placer in STUDY_CELLS.items():
        subckt = study[name]
        paths = magic.generate(subckt.devices, os.path.join(out, "magic", name))
        devices = {spec.name: Device(spec, paths[spec.name]) for spec in subckt.devices}
        _copy_into(placer(subckt, devices), layout)
    tops = {
        "study_hv_inv": [["hv_tap", "hv_inv", "hv_tap"]],
        "study_ierl": [["hv_tap", "ierl_hv_buf_study", "hv_tap"]],
    }
    row = ["hv_tap", "hv_inv", "heerl_hv_buf_study", "hv_inv", "hv_tap"]
    width = sum(_width(layout.cell(name)) for name in row)
    tops["study_heerl"] = [row, _fill_row(layout, width, "hv_inv", "hv_tap")]
    for name, rows in tops.items():
        assemble(layout, name, rows)
    os.makedirs(os.path.join(out, "study"), exist_ok=True)
    gds = os.path.join(out, "study", "template_study.gds")
    layout.write(gds)
    return gds, list(tops)


def run_drc(gds, topcell, run_dir, timeout=900):
    """The kit's KLayout DRC without density rules; returns violation counts by rule."""
    root = os.environ.get("PDK_ROOT")
    script = os.path.join(root or "", "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    if not os.path.isfile(script):
        raise FileNotFoundError(f"no kit DRC runner at {script}")
    if os.path.isdir(run_dir):
        shutil.rmtree(run_dir)
    os.makedirs(run_dir)
    python = os.environ.get("PYTHON_EXE", sys.executable)
    with open(os.path.join(run_dir, "drc.log"), "w") as log:
        result = subprocess.run([python, script, f"--path={os.path.abspath(gds)}", f"--topcell={topcell}",
                                 f"--run_dir={os.path.abspath(run_dir)}", "--no_density", "--mp=1"],
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                timeout=timeout)
    # the runner exits 1 for a layout with violations as well as for a failed run, so the
    # report and the runner's own total decide
    reports = glob.glob(os.path.join(run_dir, "*_full.lyrdb"))
    with open(os.path.join(run_dir, "drc.log")) as log:
        totals = [line for line in log if "Number of DRC errors for maximum rule set" in line]
    if len(reports) != 1 or len(totals) != 1:
        raise RuntimeError(f"kit DRC on {topcell} did not finish, see {run_dir}/drc.log")
    counts = count_violations(reports[0])
    stated = int(totals[0].rsplit(":", 1)[1])
    if stated != sum(counts.values()) or (result.returncode == 0) != (stated == 0):
        raise RuntimeError(f"kit DRC on {topcell}: runner and report disagree, see {run_dir}/drc.log")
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
        raise RuntimeError(f"{path}: items outside the rule categories")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m andorcheck.study")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    gds, tops = build(args.out)
    failed = 0
    print(f"template study: {template.TRACKS} tracks, {gds}")
    print("| placement | kit DRC violations |")
    print("|---|---|")
    for top in tops:
        counts = run_drc(gds, top, os.path.join(args.out, "study", top))
        failed += sum(counts.values())
        detail = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items())) or "none"
        print(f"| {top} | {detail} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
