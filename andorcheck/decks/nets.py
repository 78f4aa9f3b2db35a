"""Nets of a layout from its own shapes and labels, on the kit's layers."""

import os
import re
from collections import deque

import klayout.db as db

from .. import template

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {
    "Via1": ("Metal1", "Metal2"),
    "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"),
    "Via4": ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}
DIFFUSION = "Activ"
SUBSTRATE = "substrate"
BIN = 2000


class DeckError(RuntimeError):
    """The deck cannot judge its input."""


def kit_layers():
    """(layer, datatype) to the kit's name, from the layer properties that KLayout uses."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DeckError(f"{path}: {error.strerror}") from error
    except ValueError as error:
        raise DeckError(f"{path}: unreadable: {error}") from error
    found = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", text):
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*", source)
        if match:
            found[(int(match.group(1)), int(match.group(2)))] = name.strip()
    if not found:
        raise DeckError(f"{path}: no layer entries")

    # a layer the deck reads but the table lacks would read as empty and pass
    needed = ["prBoundary.boundary", "Cont.drawing", "pSD.drawing", "NWell.drawing"]
    needed += [f"{name}.drawing" for name in CUTS]
    needed += [f"{name}.{kind}" for name in ("Activ", "GatPoly") for kind in ("drawing", "filler")]
    needed += [f"{name}.{kind}" for name in METALS for kind in ("drawing", "filler", "slit", "pin", "text")]
    missing = sorted(set(needed) - set(found.values()))
    if missing:
        raise DeckError(f"{path}: no entry for {missing[0]}")
    return found


def read(path, names):
    """The layout of a GDS whose every layer is a kit layer."""
    if not os.path.isfile(path):
        raise DeckError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise DeckError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise DeckError(f"{path}: unreadable: {str(error).splitlines()[0]}") from error
    if abs(layout.dbu - template.DBU_UM) > 1e-12:
        raise DeckError(f"{path}: database unit {layout.dbu:g} um, the deck reads {template.DBU_UM:g} um")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in names:
            raise DeckError(f"{path}: layer {info.layer}/{info.datatype} is not a layer of the kit")
    return layout


class Nets:
    """One node for every merged conductor piece, pin box, cut and well, one for the
    substrate, and the edges between them with the place where each pair meets."""

    def __init__(self, cell, names):
        self.cell = cell
        self.layout = cell.layout()
        self.index = {name: key for key, name in names.items()}
        self.layers = []
        self.shapes = []
        self.boxes = []
        self.pins = []
        self.edges = []
        self.bins = {}
        self.labels = {}
        self.dangling = []

        # filler joins and slits cut, as in the kit's LVS layer definitions
        drawn = {name: self.region(f"{name}.drawing") for name in
                 ["Cont", "pSD", "NWell"] + list(CUTS)}
        for name in ["Activ", "GatPoly"] + METALS:
            drawn[name] = self.region(f"{name}.drawing") + self.region(f"{name}.filler")
        for name in METALS:
            drawn[name] -= self.region(f"{name}.slit")
        diffusion = drawn["Activ"] - drawn["GatPoly"]
        nwell = drawn["NWell"]
        for name in METALS:
            pins = self.region(f"{name}.pin").merged() & drawn[name]
            self._add(name, drawn[name].merged() - pins)
            self._add(name, pins, pin=True)
        self._add("GatPoly", drawn["GatPoly"].merged())
        self._add(DIFFUSION, diffusion.merged())
        self._add("NWell", nwell.merged())
        self._add("Cont", drawn["Cont"].merged())
        for name in CUTS:
            self._add(name, drawn[name].merged())
        self.substrate = self._node(SUBSTRATE, db.Polygon(), pin=False)

        # pieces of one metal meet where a pin box cuts them
        for name in METALS:
            self._join_same(name)
        self._join_cut("Cont", ["Metal1", DIFFUSION, "GatPoly"])
        for name, (below, above) in CUTS.items():
            self._join_cut(name, [below, above])

        # n-ties join their well, p-ties the substrate
        ntie = (diffusion & nwell) - drawn["pSD"]
        ptie = (diffusion & drawn["pSD"]) - nwell
        for node in self._of(DIFFUSION):
            piece = db.Region(self.shapes[node])
            for well in self._near("NWell", self.boxes[node]):
                place = piece & ntie & db.Region(self.shapes[well])
                if not place.is_empty():
                    self._edge(node, well, place.bbox(), well_tie=True)
            place = piece & ptie
            if not place.is_empty():
                self._edge(node, self.substrate, place.bbox())

        for name in METALS:
            self._read_labels(name)

    def region(self, name):
        region = db.Region()
        key = self.index.get(name)
        if key is None:
            return region
        layer = self.layout.find_layer(*key)
        if layer is not None:
            region.insert(self.cell.begin_shapes_rec(layer))
        return region

    def _node(self, layer, polygon, pin):
        node = len(self.layers)
        self.layers.append(layer)
        self.shapes.append(polygon)
        box = polygon.bbox()
        self.boxes.append(box)
        self.pins.append(pin)
        self.edges.append([])
        if not box.empty():
            bins = self.bins.setdefault(layer, {})
            for key in _bins(box):
                bins.setdefault(key, []).append(node)
        return node

    def _add(self, layer, region, pin=False):
        for polygon in region.each():
            self._node(layer, polygon, pin)

    def _of(self, layer):
        return [node for node, name in enumerate(self.layers) if name == layer]

    def _near(self, layer, box):
        found = set()
        bins = self.bins.get(layer, {})
        for key in _bins(box):
            found.update(bins.get(key, ()))
        return sorted(node for node in found if self.boxes[node].touches(box))

    def _edge(self, one, other, place, well_tie=False):
        self.edges[one].append((other, place, well_tie))
        self.edges[other].append((one, place, well_tie))

    def _join_same(self, layer):
        for node in self._of(layer):
            if not self.pins[node]:
                continue
            for other in self._near(layer, self.boxes[node]):
                if other == node or (self.pins[other] and other < node):
                    continue
                if self.shapes[node].touches(self.shapes[other]):
                    one, two = db.Region(self.shapes[node]), db.Region(self.shapes[other])
                    place = (one.edges() & two.edges()).bbox()
                    if place.empty():
                        place = (one & two.sized(1)).bbox()
                    self._edge(node, other, place)

    def _join_cut(self, cut, layers):
        for node in self._of(cut):
            for layer in layers:
                for other in self._near(layer, self.boxes[node]):
                    if self.shapes[node].touches(self.shapes[other]):
                        self._edge(node, other, self.boxes[node])

    def _read_labels(self, layer):
        key = self.index.get(f"{layer}.text")
        index = self.layout.find_layer(*key) if key else None
        if index is None:
            return
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                point = text.position()
                found = [node for node in self._near(layer, db.Box(point, point))
                         if self.shapes[node].inside(point)]
                found.sort(key=lambda node: (not self.pins[node], node))
                # SPICE names are not case sensitive
                name = text.string.upper()
                if found:
                    self.labels.setdefault(found[0], []).append((name, layer, point))
                else:
                    self.dangling.append((name, layer, point))
            shapes.next()

    def add_label(self, node, name):
        self.labels.setdefault(node, []).append((name, None, None))

    def named(self, name):
        return sorted(node for node, labels in self.labels.items()
                      if any(label[0] == name for label in labels))

    def names(self, nodes):
        return {label[0] for node in nodes for label in self.labels.get(node, ())}

    def shapes_of(self, nodes):
        """Nodes grouped by the drawn polygon that they share, where pin boxes cut it apart."""
        nodes = set(nodes)
        group = {node: node for node in nodes}

        def find(node):
            while group[node] != node:
                group[node] = group[group[node]]
                node = group[node]
            return node

        for node in sorted(nodes):
            for other, _, _ in self.edges[node]:
                if other in nodes and self.layers[other] == self.layers[node]:
                    one, two = find(node), find(other)
                    if one != two:
                        group[max(one, two)] = min(one, two)
        found = {}
        for node in sorted(nodes):
            found.setdefault(find(node), []).append(node)
        return list(found.values())

    def components(self, wells=True):
        """Net number of every node; without wells, an n-tie joins nothing through its well."""
        parent = list(range(len(self.layers)))

        def find(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for node, edges in enumerate(self.edges):
            for other, _, well_tie in edges:
                if well_tie and not wells:
                    continue
                one, two = find(node), find(other)
                if one != two:
                    parent[max(one, two)] = min(one, two)
        return [find(node) for node in range(len(parent))]

    def path(self, sources, targets, wells=True, blocked=()):
        """Shortest chain of nodes from any source to any target that passes no blocked node,
        with the place of each step."""
        targets = set(targets)
        blocked = set(blocked) - targets
        previous = {node: None for node in sources}
        queue = deque(sorted(sources))
        while queue:
            node = queue.popleft()
            if node in targets:
                steps = []
                while previous[node] is not None:
                    before, place = previous[node]
                    steps.append((node, place))
                    node = before
                return node, steps[::-1]
            for other, place, well_tie in sorted(self.edges[node], key=lambda edge: edge[0]):
                if well_tie and not wells:
                    continue
                if other not in previous and other not in blocked:
                    previous[other] = (node, place)
                    queue.append(other)
        return None, []


def _bins(box):
    for x in range(box.left // BIN, box.right // BIN + 1):
        for y in range(box.bottom // BIN, box.top // BIN + 1):
            yield x, y
