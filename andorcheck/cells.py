"""Layouts of the row cells, drawn around Magic's devices."""

from . import template
from .draw import Canvas, LayoutError

M1_SPACE = 180
M1_WIRE = 200


def _centre(box):
    return (box.left + box.right) // 2


def _column(canvas, x_centre, y1, y2, width=M1_WIRE):
    half = width // 2
    return canvas.box("Metal1", x_centre - half, y1, x_centre + half, y2)


def _pin_bar(canvas, name, x1, x2, track):
    y = template.track_y(track)
    half = template.PIN_HEIGHT // 2
    canvas.pin("Metal1", name, x1, y - half, x2, y + half)


def _track_span(first, last):
    """Metal1 extent that lands Via1 on vertical tracks first to last."""
    reach = template.VIA1_SIZE // 2 + template.VIA1_M1_ENDCAP
    return template.track_x(first) - reach, template.track_x(last) + reach


def hv_inv(subckt, devices):
    width = template.cell_width(5)
    canvas = Canvas(subckt.name)
    canvas.frame(width)
    canvas.row_well(width)

    nmos = devices[subckt.device("MN0").name]
    pmos = devices[subckt.device("MP0").name]
    for device in (nmos, pmos):
        if device.height > template.PMOS_TOP - template.PMOS_BOTTOM:
            raise LayoutError(f"{subckt.name}: {device.spec.name} is too wide for the template")
    low = nmos.place(canvas, template.snap_up((width - nmos.width) // 2), template.NMOS_BOTTOM)
    high = pmos.place(canvas, template.snap_up((width - pmos.width) // 2),
                      template.PMOS_TOP - pmos.height)
    if low.activ.top > template.NMOS_TOP:
        raise LayoutError(f"{subckt.name}: NMOS reaches into the well margin")
    margin = template.NWELL_PACTIV_MARGIN
    if high.activ.left < margin or high.activ.right > width - margin:
        raise LayoutError(f"{subckt.name}: PMOS closer than {margin} nm to a side")

    # supplies
    source = low.strips[0]
    canvas.box("Metal1", source.left, 0, source.right, source.bottom)
    source = high.strips[0]
    canvas.box("Metal1", source.left, source.top, source.right, template.HEIGHT)

    # input
    gate_low, gate_high = low.gate_metal[0], high.gate_metal[0]
    gate_x = template.snap_up(_centre(gate_low))
    _column(canvas, gate_x, gate_low.bottom, gate_high.top)
    x1, _ = _track_span(0, 0)
    _pin_bar(canvas, "A", x1, gate_x + M1_WIRE // 2, template.TRACK_P)

    # output
    drain_low, drain_high = low.strips[1], high.strips[1]
    out_left = max(gate_low.right, gate_high.right) + M1_SPACE
    if out_left >= min(drain_low.right, drain_high.right):
        raise LayoutError(f"{subckt.name}: output column misses the drains")
    canvas.box("Metal1", out_left, drain_low.bottom, out_left + M1_WIRE, drain_high.top)
    x1, x2 = _track_span(3, 4)
    _pin_bar(canvas, "Y", x1, x2, template.TRACK_P)
    return canvas


def hv_tap(subckt, devices):
    if subckt.devices:
        raise LayoutError(f"{subckt.name}: a tap cell has no devices")
    width = template.cell_width(4)
    canvas = Canvas(subckt.name)
    canvas.frame(width)
    canvas.box("NWell", 0, template.WELL_LINE, width, template.HEIGHT)
    margin = template.NWELL_TIE_MARGIN
    x1, x2 = margin, width - margin

    # well tie under VDD
    top = template.HEIGHT - margin
    bottom = top - 1100
    canvas.box("Activ", x1, bottom, x2, top)
    canvas.contacts(x1, bottom, x2, top)
    canvas.box("Metal1", x1, bottom, x2, template.HEIGHT)

    # substrate tie over VSS
    bottom = template.NMOS_BOTTOM
    top = bottom + 700
    if top > template.WELL_LINE - template.NWELL_PTAP_SPACE:
        raise LayoutError(f"{subckt.name}: substrate tie too close to the well")
    canvas.box("Activ", x1, bottom, x2, top)
    canvas.box("pSD", x1 - 150, bottom - 150, x2 + 150, top + 150)
    canvas.contacts(x1, bottom, x2, top)
    canvas.box("Metal1", x1, 0, x2, top)
    return canvas


BUILDERS = {"hv_inv": hv_inv, "hv_tap": hv_tap}
