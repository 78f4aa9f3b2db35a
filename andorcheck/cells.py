"""row cells around Magic's devices"""

from . import template
from .draw import Canvas, LayoutError
from .ierl import ierl_hv_buf

INV_SITES = 3
INV_GATE_TRACK = 4
INV_OUTPUT_TRACK = 2
TAP_SITES = 2
TAP_NTIE_PSD_SPACE = 50
FILL_SITES = 1


def _pin_bar(canvas, name, x1, x2, track):
    y = template.track_y(track)
    half = template.PIN_HEIGHT // 2
    canvas.pin("Metal1", name, x1, y - half, x2, y + half)


def _reach():
    return template.V1_A // 2 + template.V1_C1


def _track_span(first, last):
    """Metal1 that lands Via1 on vertical tracks first to last"""
    return template.track_x(first) - _reach(), template.track_x(last) + _reach()


def _row_well_cell(subckt, sites):
    width = template.cell_width(sites)
    canvas = Canvas(subckt.name)
    canvas.frame(width)
    canvas.row_well(width)
    return canvas, width


def hv_inv(subckt, devices):
    canvas, width = _row_well_cell(subckt, INV_SITES)
    nmos = devices[subckt.device("MN0").name]
    pmos = devices[subckt.device("MP0").name]
    if nmos.height > template.NMOS_TOP - template.NMOS_BOTTOM:
        raise LayoutError(f"{subckt.name}: {nmos.spec.name} is too wide for the NMOS region")
    if pmos.height > template.PMOS_TOP - template.PMOS_BOTTOM:
        raise LayoutError(f"{subckt.name}: {pmos.spec.name} is too wide for the PMOS region")

    # the NMOS sits as far left as the output bar allows, so that Y lands on tracks 1 and 2
    y_left, y_right = _track_span(1, 2)
    nmos_x = y_left - template.M1_B - nmos.strips[0].right
    if nmos_x < 0 or nmos_x % template.GRID:
        raise LayoutError(f"{subckt.name}: NMOS source strip leaves no room for the output bar")
    low = nmos.place(canvas, nmos_x, template.NMOS_BOTTOM)
    high = pmos.place(canvas, template.snap_up((width - pmos.width) // 2), template.PMOS_BOTTOM)
    margin = template.NW_C1 - template.SIDE_OVERHANG
    if high.activ.left < margin or high.activ.right > width - margin:
        raise LayoutError(f"{subckt.name}: PMOS closer than {margin} nm to a side, "
                          f"its NWell would run past the template's overhang")
    if low.activ.right > width:
        raise LayoutError(f"{subckt.name}: NMOS runs past the right edge")

    # supplies
    source = low.strips[0]
    canvas.box("Metal1", source.left, 0, source.right, source.bottom)
    source = high.strips[0]
    canvas.box("Metal1", source.left, source.top, source.right, template.HEIGHT)

    # input
    gate_low, gate_high = low.gate_metal[0], high.gate_metal[0]
    left = max(gate_low.left, gate_high.left)
    right = min(gate_low.right, gate_high.right)
    if right - left < template.M1_A:
        raise LayoutError(f"{subckt.name}: gate pads overlap by {right - left} nm only")
    canvas.box("Metal1", left, gate_low.bottom, right, gate_high.top)
    a_left, _ = _track_span(0, 0)
    _pin_bar(canvas, "A", a_left, right, INV_GATE_TRACK)

    # output
    drain_low, drain_high = low.strips[1], high.strips[1]
    out_left = max(gate_low.right, gate_high.right) + template.M1_B
    out_right = max(drain_low.right, drain_high.right)
    if out_right - out_left < template.M1_A or out_left >= min(drain_low.right, drain_high.right):
        raise LayoutError(f"{subckt.name}: output column misses the drains")
    y = template.track_y(INV_OUTPUT_TRACK) - template.PIN_HEIGHT // 2
    canvas.box("Metal1", out_left, y, out_right, drain_high.bottom + template.M1_A)
    _pin_bar(canvas, "Y", y_left, y_right, INV_OUTPUT_TRACK)
    return canvas


def hv_tap(subckt, devices):
    if subckt.devices:
        raise LayoutError(f"{subckt.name}: a tap cell has no devices")
    width = template.cell_width(TAP_SITES)
    canvas = Canvas(subckt.name)
    canvas.frame(width)
    side = template.SIDE_OVERHANG
    canvas.box("NWell", -side, template.WELL_LINE, width + side, template.ROW_WELL_TOP)

    # well tie under VDD, held NW.e1 inside the overhanging well
    margin = template.NW_E1
    x1, x2 = margin - side, width + side - margin
    top = template.HEIGHT - margin
    bottom = top - 1100
    canvas.box("Activ", x1, bottom, x2, top)
    canvas.contacts(x1, bottom, x2, top)
    canvas.box("Metal1", x1, bottom, x2, template.HEIGHT)

    # A pSD band along the VDD edge joins the neighbours' pSD across the tap. Without
    # it, a tap under a PMOS cell of the flipped row meets their pSD corner to corner.
    canvas.box("pSD", 0, top + TAP_NTIE_PSD_SPACE, width, template.HEIGHT)

    # substrate tie over VSS
    x1, x2 = template.TAP_PTIE_SIDE_MIN, width - template.TAP_PTIE_SIDE_MIN
    bottom = template.NMOS_BOTTOM
    top = bottom + 700
    if top > template.WELL_LINE - template.NW_F1:
        raise LayoutError(f"{subckt.name}: substrate tie too close to the well")
    canvas.box("Activ", x1, bottom, x2, top)
    canvas.box("pSD", x1 - template.PSD_C1, bottom - 150, x2 + template.PSD_C1, top + 150)
    canvas.contacts(x1, bottom, x2, top)
    canvas.box("Metal1", x1, 0, x2, top)
    return canvas


def hv_fill(subckt, devices):
    if subckt.devices:
        raise LayoutError(f"{subckt.name}: a filler has no devices")
    canvas, _ = _row_well_cell(subckt, FILL_SITES)
    return canvas


BUILDERS = {"hv_inv": hv_inv, "hv_tap": hv_tap, "hv_fill": hv_fill, "ierl_hv_buf": ierl_hv_buf}
