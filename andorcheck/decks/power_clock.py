"""Power-clock separation: a power clock keeps to its own track, columns and well."""

from dataclasses import dataclass

import klayout.db as db

from .. import template
from .nets import DeckError, Nets

DECK = "power_clock"


def _um(nm):
    return nm * template.DBU_UM


VALUES = {
    "PCS_c_track_P": _um(template.clock_track_y("P")),
    "PCS_c_track_Q": _um(template.clock_track_y("Q")),
    "PCS_d_track_width": _um(template.CLOCK_TRACK_WIDTH),
}

RULES = {
    "PCS.a": "Min. separation of a power-clock net from VDD, VSS and the substrate: "
             "no shape of the clock touches them",
    "PCS.b": "Min. separation between two power-clock nets: no shape of one touches the other",
    "PCS.c": "Power-clock pin on Metal3, centred on its track and across the cell: PC on P at "
             f"{VALUES['PCS_c_track_P']:.2f} um, PCN and PCX on Q at {VALUES['PCS_c_track_Q']:.2f} um",
    "PCS.d": "Power clock reaches its devices only through Metal2 columns of its own, each with a "
             f"Via2 onto its Metal3 track of {VALUES['PCS_d_track_width']:.2f} um",
    "PCS.e": "No other net on a power-clock column",
    "PCS.f": "Clock well joins no VDD well and no other power clock",
}


@dataclass(frozen=True)
class Finding:
    rule: str
    cell: str
    net: str
    box: db.Box
    message: str

    def key(self):
        return (self.rule, self.cell, self.net, self.box.bottom, self.box.left, self.box.top,
                self.box.right, self.message)

    def place(self):
        x1, y1, x2, y2 = (f"{_um(value):.3f}" for value in
                          (self.box.left, self.box.bottom, self.box.right, self.box.top))
        return f"({x1}, {y1})-({x2}, {y2}) um"

    def __str__(self):
        return f"{self.rule} {self.cell} {self.net} at {self.place()}: {self.message}"


def track_of(clock):
    track = template.CLOCK_TRACKS.get(clock.upper())
    if track is None:
        known = ", ".join(sorted(template.CLOCK_TRACKS))
        raise DeckError(f"no track for power clock {clock}; the template knows {known}")
    return track


def check(cell, clocks, names):
    """Findings of one cell, sorted, for the power clocks named."""
    clocks = [clock.upper() for clock in clocks]
    for clock in clocks:
        track_of(clock)
    nets = Nets(cell, names)
    if nets.dangling:
        name, layer, point = nets.dangling[0]
        raise DeckError(f"{cell.name}: label {name} on {layer}.text at ({_um(point.x):.3f}, "
                        f"{_um(point.y):.3f}) um lies on no {layer}")
    labelled = nets.names(nets.labels)
    for clock in clocks:
        if clock not in labelled:
            raise DeckError(f"{cell.name}: no label {clock} for a named power clock")
    unnamed = sorted(labelled & set(template.CLOCK_TRACKS) - set(clocks))
    if unnamed:
        raise DeckError(f"{cell.name}: label {unnamed[0]} is a power clock of the template but is not named")

    boundary = nets.region("prBoundary.boundary").bbox()
    if boundary.empty():
        if clocks:
            raise DeckError(f"{cell.name}: no prBoundary, so its power-clock pins have no edges to cross")
        boundary = cell.bbox()

    # the substrate is VSS, and a well that reaches a side of the cell is the row well,
    # which hv_tap ties to VDD once the cell is placed
    nets.add_label(nets.substrate, "VSS")
    for node, layer in enumerate(nets.layers):
        box = nets.boxes[node]
        if layer == "NWell" and (box.left <= boundary.left or box.right >= boundary.right):
            nets.add_label(node, "VDD")

    findings = []

    def report(rule, net, box, message):
        findings.append(Finding(rule, cell.name, net, box, message))

    for clock in clocks:
        _pins(nets, clock, boundary, report)

    full = nets.components(wells=True)
    joined = set()
    for clock in sorted(clocks):
        for net in sorted({full[node] for node in nets.named(clock)}):
            members = [node for node, number in enumerate(full) if number == net]
            others = sorted(nets.names(members) - {clock})
            for other in others:
                if other in clocks:
                    pair = (tuple(sorted((clock, other))), net)
                    if pair in joined:
                        continue
                    joined.add(pair)
                _join(nets, members, clock, other, clocks, report)
            if not others:
                _columns(nets, clock, members, report)
    return sorted(findings, key=Finding.key)


def _pins(nets, clock, boundary, report):
    track = track_of(clock)
    y = template.clock_track_y(track)
    for node in nets.named(clock):
        for name, layer, point in nets.labels[node]:
            if name != clock:
                continue
            if layer != "Metal3":
                report("PCS.c", clock, db.Box(point, point),
                       f"{clock} pin on {layer}, not Metal3")
                continue
            box = nets.boxes[node]
            if not nets.pins[node] and not nets.shapes[node].is_box():
                report("PCS.c", clock, box, f"{clock} pin is not a box")
                continue
            off = (box.bottom + box.top) // 2 - y
            if box.bottom + box.top != 2 * y:
                report("PCS.c", clock, box, f"{clock} pin centred {_um(off):.3f} um off track "
                                            f"{track} at {_um(y):.3f} um")
            if box.left > boundary.left or box.right < boundary.right:
                report("PCS.c", clock, box, f"{clock} pin does not cross the cell from "
                                            f"{_um(boundary.left):.3f} to {_um(boundary.right):.3f} um")


def _join(nets, members, clock, other, clocks, report):
    """Reports a join only where no third named net lies between the two, so that two clocks
    strapped to one rail give two PCS.a and no PCS.b."""
    inside = set(members)
    sources = [node for node in nets.named(clock) if node in inside]
    targets = [node for node in nets.named(other) if node in inside]
    blocked = [node for node in members if nets.names([node]) - {clock, other}]
    start, steps = nets.path(sources, targets, wells=False, blocked=blocked)
    if start is None:
        start, steps = nets.path(sources, targets, wells=True, blocked=blocked)
        if start is None:
            return
        wells = [node for node, _ in steps if nets.layers[node] == "NWell"]
        report("PCS.f", clock, nets.boxes[wells[0]], f"{clock} joins {other} through a clock well")
        return

    # both labels on one shape
    if not steps:
        steps = [(start, nets.boxes[start])]
    if other in template.SUPPLIES:
        report("PCS.a", clock, steps[-1][1], f"{clock} touches {other}")
    elif other in clocks:
        report("PCS.b", clock, steps[-1][1], f"{clock} touches {other}")
    else:
        # the place is where the chain last leaves a Metal2 column
        chain = [start] + [node for node, _ in steps]
        columns = [index for index, node in enumerate(chain) if nets.layers[node] == "Metal2"]
        place = steps[columns[-1]][1] if columns and columns[-1] < len(steps) else steps[-1][1]
        report("PCS.e", clock, place, f"{other} is joined to a column of {clock}")


def _columns(nets, clock, members, report):
    """Judges each drawn polygon of the clock, whole, where pin boxes cut it into nodes."""
    y = template.clock_track_y(track_of(clock))
    half = template.CLOCK_TRACK_WIDTH // 2

    def on_track(node):
        box = nets.boxes[node]
        return box.bottom >= y - half and box.top <= y + half

    def shapes(layer):
        return nets.shapes_of(node for node in members if nets.layers[node] == layer)

    def neighbours(group, layer):
        return {other for node in group for other, _, _ in nets.edges[node]
                if nets.layers[other] == layer}

    def box(group):
        found = db.Box()
        for node in group:
            found += nets.boxes[node]
        return found

    # a pin off its track is PCS.c alone, so the clock's own pins count as its track here
    pins = set(nets.named(clock))
    tracks = set()
    for group in shapes("Metal3"):
        off = [node for node in group if not on_track(node) and node not in pins]
        if off:
            report("PCS.d", clock, box(off), f"{clock} Metal3 leaves its track")
        tracks.update(node for node in group if node not in off)

    columns = set()
    for group in shapes("Metal2"):
        if any(neighbours({via}, "Metal3") & tracks for via in neighbours(group, "Via2")):
            columns.update(group)
        else:
            report("PCS.d", clock, box(group),
                   f"{clock} Metal2 has no Via2 onto its track, so it is no column of its own")
    for group in shapes("Metal1"):
        if not any(neighbours({via}, "Metal2") & columns for via in neighbours(group, "Via1")):
            report("PCS.d", clock, box(group),
                   f"{clock} reaches this Metal1 other than through a Via1 from a column of its own")
