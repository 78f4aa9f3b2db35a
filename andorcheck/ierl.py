"""ierl_hv_buf layout"""

from . import template
from .draw import Canvas, LayoutError

EDGE_MARGIN = 115
LINE_WIDTH = 240

VIA = template.V1_A // 2
ENDCAP = VIA + template.V1_C1
SIDE = VIA + template.V1_C
M2_HALF = template.MN_A // 2

NA_TRACK = 6
X_TRACK = 8
A_TRACK = 10

STRIP_VIA_Y = 1130
LOW_VIA_Y = 600
PAD_VIA_Y = 1595
PAD_TOP = 1700
PAD_WIDTH = 450
PMOS_PAD_BOTTOM = 2240
PMOS_PAD_VIA_Y = 2345
CHANNEL_LINE = (1880, 2060)
CROSS_Y = 1100

PC_STRIP_VIA_Y = 2805
M2_AREA_BOTTOM = 1050


class Wiring:
    def __init__(self, canvas):
        self.canvas = canvas

    def m1(self, x1, y1, x2, y2):
        return self.canvas.box("Metal1", x1, y1, x2, y2)

    def m2(self, x1, y1, x2, y2):
        return self.canvas.box("Metal2", x1, y1, x2, y2)

    def via1(self, x, y, m1_along="y"):
        """Via1 with Metal1 endcaps along m1_along, Metal2 left to the caller"""
        self.canvas.box("Via1", x - VIA, y - VIA, x + VIA, y + VIA)
        if m1_along == "y":
            self.m1(x - SIDE, y - ENDCAP, x + SIDE, y + ENDCAP)
        else:
            self.m1(x - ENDCAP, y - SIDE, x + ENDCAP, y + SIDE)

    def via2(self, x, y):
        self.canvas.box("Via2", x - VIA, y - VIA, x + VIA, y + VIA)

    def column(self, x, y1, y2):
        return self.m2(x - M2_HALF, y1 - ENDCAP, x + M2_HALF, y2 + ENDCAP)

    def line(self, x1, x2, track):
        y = template.track_y(track)
        return self.m1(x1, y - LINE_WIDTH // 2, x2, y + LINE_WIDTH // 2)


def _centre(box):
    return (box.left + box.right) // 2 // template.GRID * template.GRID


class Terminals:
    """net of every strip and gate pad"""

    def __init__(self):
        self.strips = []
        self.pads = []

    def add_strips(self, placed, nets):
        if len(nets) != len(placed.strips):
            raise LayoutError(f"{placed.device.spec.name}: {len(placed.strips)} strips, "
                              f"{len(nets)} nets")
        known = dict(self.strips)
        for strip, net in zip(placed.strips, nets):
            if strip in known:
                if known[strip] != net:
                    raise LayoutError(f"shared strip at {strip} is both {known[strip]} and {net}")
                continue
            self.strips.append((strip, net))

    def add_pads(self, placed, nets):
        pads = sorted(placed.gate_metal, key=lambda box: box.left)
        if len(nets) != len(pads):
            raise LayoutError(f"{placed.device.spec.name}: {len(pads)} gate pads, {len(nets)} nets")
        self.pads += [(pad, net, placed.device.spec.name) for pad, net in zip(pads, nets)]

    def x_of(self, net):
        found = [_centre(box) for box, name in self.strips if name == net]
        found += [_centre(box) for box, name, _ in self.pads if name == net]
        return sorted(found)


def _chain(canvas, devices, x):
    """devices of equal width sharing diffusion"""
    placed = []
    for device in devices:
        item = device.place(canvas, x, template.NMOS_BOTTOM)
        placed.append(item)
        x = item.strips[-1].left - device.strips[0].left
    return placed, placed[-1].activ.right


def _single(canvas, device, x):
    """one NMOS at the top of the NMOS region"""
    # the strips of a narrow device reach down as far as those of a full 1.0 um one,
    # so that each holds a Via1
    y = template.NMOS_TOP - device.height
    item = device.place(canvas, x, y)
    floor = template.NMOS_BOTTOM + template.STRIP_INSET
    for strip in item.strips:
        if strip.bottom > floor:
            canvas.box("Metal1", strip.left, floor, strip.right, strip.bottom)
    return item, item.activ.right


def _check_region(subckt, devices):
    region = template.NMOS_TOP - template.NMOS_BOTTOM
    for device in devices.values():
        spec = device.spec
        limit = region if spec.kind == "nmos" else template.PMOS_TOP - template.PMOS_BOTTOM
        if device.height > limit:
            raise LayoutError(f"{subckt.name}: {spec.name} finger of {device.height} nm "
                              f"exceeds the {spec.kind.upper()} region of {limit} nm")


def ierl_hv_buf(subckt, devices):
    # Strips and gate pads rise on Metal2 columns to Metal1 lines that run through the
    # part of the row well that holds no PMOS.
    _check_region(subckt, devices)
    dev = {name: devices[subckt.device(name).name] for name in (
        "MP1", "MP2", "MN1", "MN2", "MN3", "MN4", "MN5", "MN6", "MN7", "MN8", "MN9", "MN10",
        "MCA", "MCB", "MN13", "MN14")}
    for name in ("MN3", "MN4", "MN6", "MN8", "MN9", "MN10", "MN1", "MN2"):
        if dev[name].height != dev["MN1"].height:
            raise LayoutError(f"{subckt.name}: {name} must be as wide as MN1 to share diffusion")

    canvas = Canvas(subckt.name)
    wire = Wiring(canvas)
    terms = Terminals()

    # NMOS row, left half
    x = EDGE_MARGIN
    cap_n, x = _single(canvas, dev["MCB"], x)
    terms.add_strips(cap_n, ["VSS", "VSS"])
    terms.add_pads(cap_n, ["NB"])
    sample_n, x = _single(canvas, dev["MN7"], x + template.ACT_B)
    terms.add_strips(sample_n, ["NB", "X_N"])
    terms.add_pads(sample_n, ["PC"])
    chain_n, x = _chain(canvas, [dev["MN8"], dev["MN10"], dev["MN4"]], x + template.ACT_B)
    n8, n10, n4 = chain_n
    terms.add_strips(n8, ["PC", "X_N", "PC"])
    terms.add_strips(n10, ["PC", "C4", "PC", "C4"])
    terms.add_strips(n4, ["C4", "X_N"])
    terms.add_pads(n8, ["NB", "NB"])
    terms.add_pads(n10, ["PCN"] * 3)
    terms.add_pads(n4, ["A_N"])

    clear_b, x = _single(canvas, dev["MN14"], x + template.ACT_B)
    terms.add_strips(clear_b, ["NB", "VSS"])

    # latch
    latch_x = x + template.ACT_B
    (n2, n1), x = _chain(canvas, [dev["MN2"], dev["MN1"]], latch_x)
    p2 = dev["MP2"].place(canvas, latch_x, template.PMOS_BOTTOM)
    p1 = dev["MP1"].place(canvas, p2.strips[-1].left - dev["MP1"].strips[0].left,
                          template.PMOS_BOTTOM)

    # NMOS row, right half
    clear_a, x = _single(canvas, dev["MN13"], x + template.ACT_B)
    terms.add_strips(clear_a, ["VSS", "NA"])
    chain_p, x = _chain(canvas, [dev["MN3"], dev["MN9"], dev["MN6"]], x + template.ACT_B)
    n3, n9, n6 = chain_p
    terms.add_strips(n3, ["X", "C3"])
    terms.add_strips(n9, ["C3", "PC", "C3", "PC"])
    terms.add_strips(n6, ["PC", "X", "PC"])
    terms.add_pads(n3, ["A"])
    terms.add_pads(n9, ["PCN"] * 3)
    terms.add_pads(n6, ["NA", "NA"])
    sample_p, x = _single(canvas, dev["MN5"], x + template.ACT_B)
    terms.add_strips(sample_p, ["X", "NA"])
    terms.add_pads(sample_p, ["PC"])
    cap_p, x = _single(canvas, dev["MCA"], x + template.ACT_B)
    terms.add_strips(cap_p, ["VSS", "VSS"])
    terms.add_pads(cap_p, ["NA"])

    sites = -(-(x + EDGE_MARGIN) // template.SITE_WIDTH)
    width = template.cell_width(sites)
    canvas.frame(width)
    canvas.row_well(width)
    for placed in (p2, p1):
        margin = template.NW_C1 - template.SIDE_OVERHANG
        if placed.activ.left < margin or placed.activ.right > width - margin:
            raise LayoutError(f"{subckt.name}: PMOS too close to a side")

    # power clocks across the cell
    for name, track in (("PC", template.TRACK_P), ("PCN", template.TRACK_Q)):
        y = template.track_y(track)
        half = template.CLOCK_TRACK_WIDTH // 2
        canvas.pin("Metal3", name, 0, y - half, width, y + half)
    p_y = template.clock_track_y("P")
    q_y = template.clock_track_y("Q")

    # strips
    na_y = template.track_y(NA_TRACK)
    x_y = template.track_y(X_TRACK)
    a_y = template.track_y(A_TRACK)
    line_y = {"NA": na_y, "NB": na_y, "X": x_y, "X_N": x_y}
    pairs = {}
    for strip, net in terms.strips:
        cx = _centre(strip)
        if net == "VSS":
            wire.m1(strip.left, 0, strip.right, strip.bottom)
        elif net == "PC":
            wire.via1(cx, STRIP_VIA_Y)
            wire.via2(cx, p_y)
            wire.column(cx, STRIP_VIA_Y, p_y)
        elif net in ("C3", "C4"):
            wire.via1(cx, LOW_VIA_Y)
            pairs.setdefault(net, []).append(cx)
        else:
            wire.via1(cx, STRIP_VIA_Y)
            wire.via1(cx, line_y[net], m1_along="x")
            wire.column(cx, STRIP_VIA_Y, line_y[net])
    for net, xs in pairs.items():
        if len(xs) != 2:
            raise LayoutError(f"{subckt.name}: {net} has {len(xs)} strips, expected 2")
        wire.m2(min(xs) - ENDCAP, LOW_VIA_Y - M2_HALF, max(xs) + ENDCAP, LOW_VIA_Y + M2_HALF)

    # gate pads, one landing per device
    groups = {}
    for pad, net, device in terms.pads:
        groups.setdefault((device, net), []).append(pad)
    for (device, net), pads in groups.items():
        pads.sort(key=lambda box: box.left)
        if len(pads) > 1:
            wire.m1(pads[0].left, pads[0].bottom, pads[-1].right, PAD_TOP)
        else:
            _pad_landing(wire, pads[0], _centre(pads[0]))
        cx = _centre(pads[len(pads) // 2])
        wire.via1(cx, PAD_VIA_Y, m1_along="x")
        if net == "PC":
            wire.via2(cx, p_y)
            wire.m2(cx - M2_HALF, M2_AREA_BOTTOM, cx + M2_HALF, p_y + ENDCAP)
        elif net == "PCN":
            wire.via2(cx, q_y)
            wire.column(cx, PAD_VIA_Y, q_y)
        elif net in ("A", "A_N"):
            wire.via1(cx, a_y, m1_along="x")
            wire.column(cx, PAD_VIA_Y, a_y)
        else:
            wire.via1(cx, line_y[net], m1_along="x")
            wire.column(cx, PAD_VIA_Y, line_y[net])

    # horizontal lines
    left_end, right_end = EDGE_MARGIN, width - EDGE_MARGIN
    for net in ("NB", "NA"):
        xs = terms.x_of(net)
        wire.line(xs[0] - ENDCAP, xs[-1] + ENDCAP, NA_TRACK)
    x_gate, xn_gate = _latch(wire, canvas, n2, n1, p2, p1, p_y)
    # X lands on a bare Via1 and X_N on the cross column. The Metal2 may pass the cross
    # column by no more than its own width, or it comes within M2.b of the PC column.
    _clear(wire, clear_b, x_gate, ENDCAP)
    _clear(wire, clear_a, xn_gate, M2_HALF)
    canvas.pin("Metal1", "X_N", left_end, x_y - LINE_WIDTH // 2, p2.strips[0].right,
               x_y + LINE_WIDTH // 2)
    canvas.pin("Metal1", "X", p1.strips[-1].left, x_y - LINE_WIDTH // 2, right_end,
               x_y + LINE_WIDTH // 2)
    canvas.pin("Metal1", "A_N", left_end, a_y - LINE_WIDTH // 2, n4.activ.right,
               a_y + LINE_WIDTH // 2)
    canvas.pin("Metal1", "A", n3.activ.left, a_y - LINE_WIDTH // 2, right_end,
               a_y + LINE_WIDTH // 2)
    return canvas


def _pad_landing(wire, pad, cx):
    """gate pad landing, tall enough for Via1 and large enough for M1.d"""
    half = PAD_WIDTH // 2
    left = min(pad.left, cx - half)
    right = max(pad.right, cx + half)
    if pad.bottom < template.PMOS_BOTTOM:
        wire.m1(left, pad.bottom, right, PAD_TOP)
    else:
        wire.m1(left, PMOS_PAD_BOTTOM, right, pad.top)


def _clear(wire, placed, target_x, target_reach):
    """gate of a clear to its landing in the latch"""
    # the via sits on the side of the pad that faces the latch, so that the Metal2 keeps
    # M2.b from the column of the drain
    pad = placed.gate_metal[0]
    margin = VIA + template.V1_C
    via_x = pad.right - margin if target_x > pad.right else pad.left + margin
    via_x = via_x // template.GRID * template.GRID
    # Metal1 no wider than the pad. A device narrower than 0.3 um has its pad lower, where
    # a landing as wide as PAD_WIDTH would come within M1.b of the strips.
    wire.m1(pad.left, pad.bottom, pad.right, PAD_TOP)
    wire.via1(via_x, PAD_VIA_Y, m1_along="x")
    if target_x > via_x:
        left, right = via_x - ENDCAP, target_x + target_reach
    else:
        left, right = target_x - target_reach, via_x + ENDCAP
    wire.m2(left, PAD_VIA_Y - M2_HALF, right, PAD_VIA_Y + M2_HALF)


def _latch(wire, canvas, n2, n1, p2, p1, p_y):
    """cross-coupled latch, MN2 and MP2 drive X_N, MN1 and MP1 drive X"""
    # The gate of MN2 and MP2 is one Metal1 column joined to X by a line through the
    # channel, under the split gates of MN1 and MP1, which X_N reaches on Metal2 from below.
    space = template.M1_B

    # sources
    vss = n2.strips[1]
    wire.m1(vss.left, 0, vss.right, vss.bottom)
    pc_x = _centre(p2.strips[1])
    wire.via1(pc_x, PC_STRIP_VIA_Y)
    wire.via2(pc_x, p_y)
    wire.column(pc_x, p_y, PC_STRIP_VIA_Y)

    # X gate column, and the X_N output column beside it
    gate_low, gate_high = n2.gate_metal[0], p2.gate_metal[0]
    gate_left = max(gate_low.left, gate_high.left)
    gate_right = min(gate_low.right, gate_high.right)
    wire.m1(gate_left, gate_low.bottom, gate_right, gate_high.top)
    low, high = n2.strips[0], p2.strips[0]
    right = gate_left - space
    if right - template.M1_A < max(low.left, high.left):
        raise LayoutError(f"{canvas.name}: X_N column overlaps a drain strip by less than M1.a")
    wire.m1(right - template.M1_A, low.top - 40, right, high.bottom + 40)

    # X output column, narrow beside MN1's gate landing and wider above it
    pad_low, pad_high = n1.gate_metal[0], p1.gate_metal[0]
    low, high = n1.strips[-1], p1.strips[-1]
    lower_left = pad_low.right + space
    upper_left = pad_high.right + space
    if high.right - upper_left < template.M1_A or low.right - lower_left < template.M1_A:
        raise LayoutError(f"{canvas.name}: X column overlaps a drain strip by less than M1.a")
    wire.m1(lower_left, low.top - 40, low.right, PAD_TOP + space)
    wire.m1(upper_left, PAD_TOP + space, low.right, high.bottom + 40)
    wire.m1(gate_left, CHANNEL_LINE[0], low.right, CHANNEL_LINE[1])

    # X_N to the gates of MN1 and MP1
    cross_x = min(lower_left, upper_left) - space - ENDCAP
    right = lower_left - space
    wire.m1(right - PAD_WIDTH, pad_low.bottom, right, PAD_TOP)
    right = upper_left - space
    wire.m1(right - PAD_WIDTH, PMOS_PAD_BOTTOM, right, pad_high.top)
    wire.via1(cross_x, PAD_VIA_Y, m1_along="x")
    wire.via1(cross_x, PMOS_PAD_VIA_Y, m1_along="x")
    out_x = _centre(n2.strips[0])
    wire.via1(out_x, CROSS_Y)
    wire.m2(out_x - ENDCAP, CROSS_Y - M2_HALF, cross_x + M2_HALF, CROSS_Y + M2_HALF)
    wire.column(cross_x, CROSS_Y, PMOS_PAD_VIA_Y)

    # landings for the gates of the clears, X left of its gate column to clear the PC
    # column, and X_N on the cross column, which already holds a Via1 at that height
    x_gate = gate_left + SIDE
    wire.via1(x_gate, PAD_VIA_Y, m1_along="y")
    return x_gate, cross_x
