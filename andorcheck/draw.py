"""drawing on the kit's layers, in nm"""

import klayout.db as db

from . import template

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}
BY_NUMBER = {value: key for key, value in LAYERS.items()}
DEVICE_LAYERS = {"Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "ThickGateOx", "nSD"}


class LayoutError(ValueError):
    pass


class Canvas:
    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = template.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.name = name

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def box(self, layer, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if value % template.GRID:
                raise LayoutError(f"{self.name}: {layer} edge {value} nm is off the 5 nm grid")
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{self.name}: empty {layer} box {x1},{y1},{x2},{y2}")
        self.cell.shapes(self.layer(layer)).insert(db.Box(x1, y1, x2, y2))
        return db.Box(x1, y1, x2, y2)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer(f"{metal}.text")).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, metal, text, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        self.label(metal, text, (x1 + x2) // 2 // template.GRID * template.GRID,
                   (y1 + y2) // 2 // template.GRID * template.GRID)

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layer(name)))

    def frame(self, width, rows=1):
        """boundary, ThickGateOx and rails"""
        # a double-height cell is an R0 row under a flipped one, so VSS runs on both
        # edges and VDD on the mid-line
        if rows not in range(1, template.ROWS_MAX + 1):
            raise LayoutError(f"{self.name}: a cell spans 1 to {template.ROWS_MAX} rows, not {rows}")
        height = rows * template.HEIGHT
        half = template.RAIL_WIDTH // 2
        side = template.SIDE_OVERHANG
        self.box("prBoundary", 0, 0, width, height)
        self.box("ThickGateOx", -side, 0, width + side, height)
        for row in range(rows + 1):
            y = row * template.HEIGHT
            self.pin("Metal1", "VDD" if row % 2 else "VSS", 0, y - half, width, y + half)

    def row_well(self, width):
        side = template.SIDE_OVERHANG
        self.box("NWell", -side, template.WELL_LINE, width + side, template.ROW_WELL_TOP)
        self.box("pSD", 0, template.PSD_LINE, width, template.HEIGHT)

    def contacts(self, x1, y1, x2, y2, size=template.CNT_A, space=template.CNT_B,
                 margin=template.CNT_C):
        """centred Cont array, margin inside the box"""
        count_x = (x2 - x1 - 2 * margin + space) // (size + space)
        count_y = (y2 - y1 - 2 * margin + space) // (size + space)
        if count_x < 1 or count_y < 1:
            raise LayoutError(f"{self.name}: no contact fits in {x1},{y1},{x2},{y2}")
        span_x = count_x * size + (count_x - 1) * space
        span_y = count_y * size + (count_y - 1) * space
        start_x = x1 + (x2 - x1 - span_x) // 2 // template.GRID * template.GRID
        start_y = y1 + (y2 - y1 - span_y) // 2 // template.GRID * template.GRID
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.box("Cont", x, y, x + size, y + size)

    def write(self, path):
        self.layout.write(path)


class Device:
    """device read back from Magic's GDS, origin at the lower left of Activ"""

    def __init__(self, spec, path):
        self.spec = spec
        source = db.Layout()
        source.read(path)
        tops = source.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
        top = tops[0]
        self.shapes = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            name = BY_NUMBER.get((info.layer, info.datatype))
            if name is None:
                raise LayoutError(f"{path}: layer {info.layer}/{info.datatype} is not a device layer")
            if name.endswith(".text"):
                continue
            if name not in DEVICE_LAYERS:
                raise LayoutError(f"{path}: unexpected layer {name} in a device")
            region = db.Region(top.begin_shapes_rec(index))
            region.merged_semantics = False
            self.shapes[name] = region
        for name in ("Activ", "GatPoly", "Metal1"):
            if name not in self.shapes or self.shapes[name].is_empty():
                raise LayoutError(f"{path}: device has no {name}")
        activ = self.shapes["Activ"]
        origin = activ.bbox().p1
        shift = db.Trans(-origin.x, -origin.y)
        for name in self.shapes:
            self.shapes[name] = self.shapes[name].transformed(shift)
        self.activ = self.shapes["Activ"].bbox()
        metal = self.shapes["Metal1"].merged()
        self.gate_metal = [p.bbox() for p in metal.each() if not p.bbox().overlaps(self.activ)]
        self.strips = sorted((p.bbox() for p in metal.each() if p.bbox().overlaps(self.activ)),
                             key=lambda box: box.left)
        self.fingers = sorted((p.bbox() for p in self.shapes["GatPoly"].merged().each()),
                              key=lambda box: box.left)
        if len(self.strips) != self.spec.fingers + 1 or len(self.fingers) != self.spec.fingers:
            raise LayoutError(f"{path}: {len(self.fingers)} gates and {len(self.strips)} "
                              f"diffusion strips for {self.spec.fingers} fingers")

        # Magic rounds sizes to its own grid, so the drawn channel is held to the schematic
        channels = (self.shapes["GatPoly"] & self.shapes["Activ"]).merged()
        drawn = sorted((box.width(), box.height()) for box in (p.bbox() for p in channels.each()))
        wanted = [(self.spec.length_nm, self.spec.finger_width_nm)] * self.spec.fingers
        if drawn != wanted:
            raise LayoutError(f"{path}: channels drawn as {drawn} (L, W in nm), schematic has {wanted}")

    @property
    def width(self):
        return self.activ.width()

    @property
    def height(self):
        return self.activ.height()

    def place(self, canvas, x, y, flip=False):
        """copy with the lower left of Activ at (x, y)"""
        # a flipped device, for the upper row of a double-height cell, is mirrored about
        # its own horizontal axis
        if x % template.GRID or y % template.GRID:
            raise LayoutError(f"{canvas.name}: {self.spec.name} placed off grid at {x},{y}")
        move = db.Trans(db.Trans.M0, x, y + self.height) if flip else db.Trans(x, y)
        for name, region in self.shapes.items():
            canvas.cell.shapes(canvas.layer(name)).insert(region.transformed(move))
        return Placed(self, move)


class Placed:
    def __init__(self, device, move):
        self.device = device
        self.activ = device.activ.transformed(move)
        self.strips = [box.transformed(move) for box in device.strips]
        self.gate_metal = [box.transformed(move) for box in device.gate_metal]
        self.fingers = [box.transformed(move) for box in device.fingers]
