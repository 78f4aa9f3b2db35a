import klayout.db as db

from andorcheck import template
from andorcheck.draw import Canvas

GRID = template.GRID
WIDTH = 14 * template.SITE_WIDTH
HALF_TRACK = template.CLOCK_TRACK_WIDTH // 2
VSS_TOP = template.RAIL_WIDTH // 2
VDD_BOTTOM = template.HEIGHT - template.RAIL_WIDTH // 2
P_Y = template.clock_track_y("P")
Q_Y = template.clock_track_y("Q")

VIA = template.V1_A // 2
ENDCAP = VIA + template.V1_C1
COLUMN_HALF = 100
CONT_HALF = 80

# the PC diffusion lies beside the PCN gate
ACTIV = (600, 500, 2000, 1100)
GATE = (1000, 350, 1150, 1250)
GATE_HEAD = (850, 1250, 1150, 1550)
PC_X = 1600
PC_PAD = (1480, 650, 1720, 1300)
PC_CONT_Y = 800
PC_VIA_Y = 1150
PCN_X = 1000
PCN_PAD = (880, 1280, 1120, 2000)
PCN_CONT_Y = 1400
PCN_VIA_Y = 1850
PAD = {"PC": PC_PAD, "PCN": PCN_PAD}
PAD_X = {"PC": PC_X, "PCN": PCN_X}
PC_COLUMN = (PC_X - COLUMN_HALF, PC_VIA_Y - ENDCAP, PC_X + COLUMN_HALF, P_Y + ENDCAP)
PCN_COLUMN = (PCN_X - COLUMN_HALF, PCN_VIA_Y - ENDCAP, PCN_X + COLUMN_HALF, Q_Y + ENDCAP)
BRIDGE = (PCN_COLUMN[2], 1720, PC_COLUMN[0], 1820)

A_PIN = (3000, 1070, 3600, 1330)
A_X = 3300
A_Y = 1200

# a second PC landing right of the pad, for the spur and the poly link
SIDE_X = 2600
SPUR_M1 = (1720, 1060, 2720, 1300)
SPUR_VIA_Y = 1180
SPUR_COLUMN = (SIDE_X - COLUMN_HALF, SPUR_VIA_Y - ENDCAP, SIDE_X + COLUMN_HALF, P_Y + ENDCAP)
LINK_POLY = (1500, 1350, 2700, 1550)
LINK_PAD_TOP = (1480, 1300, 1720, 1560)
LINK_ISLAND = (2480, 1150, 2720, 1560)
LINK_CONT_Y = 1450
LINK_VIA_Y = 1250

# a VDD well tied to the rail, and a clock well right of it
VDD_WELL = (3000, 3000, 4500, template.HEIGHT)
VDD_TIE_X = 3750
VDD_TIE_Y = 4450
ISLAND = (4500, 3000, 6500, 4500)
ISLAND_TIE_Y = 3650
ISLAND_VIA_Y = 3400
ISLAND_TIE_X = {"PC": 5050, "PCN": 5950}

# a PC n-tie in a row well that reaches both sides of the cell
ROW_TIE_X = 4500
ROW_TIE_Y = 3650
ROW_TIE_VIA_Y = 3400

# the right half of a split PC track dropped onto the VDD rail
SPLIT_GAP = (2200, 2600)
SPLIT_X = 5000
RAIL_VIA_Y = template.HEIGHT - 100

STUB = (2500, P_Y, 2700, P_Y + HALF_TRACK)
STRAP_HALF = {"PC": 40, "PCN": 60}


def cont(canvas, x, y):
    canvas.box("Cont", x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF)


def via(canvas, name, x, y):
    canvas.box(name, x - VIA, y - VIA, x + VIA, y + VIA)


def column(canvas, x, y_via1, y_track, via2=True):
    """Metal2 from a Via1 to a clock track, landing on it with a Via2."""
    via(canvas, "Via1", x, y_via1)
    low, high = sorted((y_via1, y_track))
    canvas.box("Metal2", x - COLUMN_HALF, low - ENDCAP, x + COLUMN_HALF, high + ENDCAP)
    if via2:
        via(canvas, "Via2", x, y_track)


def tie(canvas, x, y, low, high):
    """An n-tie where it lies in NWell, with Metal1 from low to high over it."""
    canvas.box("Activ", x - 150, y - 150, x + 150, y + 150)
    cont(canvas, x, y)
    canvas.box("Metal1", x - 120, low, x + 120, high)


def track(canvas, name, y, shift=0, short=0, label="Metal3", split=False):
    box = (0, y - HALF_TRACK + shift, WIDTH - short, y + HALF_TRACK + shift)
    if split:
        canvas.pin("Metal3", name, box[0], box[1], SPLIT_GAP[0], box[3])
        canvas.pin("Metal3", name, SPLIT_GAP[1], box[1], box[2], box[3])
        return
    if label == "Metal3":
        canvas.pin("Metal3", name, *box)
        return
    canvas.box("Metal3", *box)
    canvas.box("Metal3.pin", *box)
    canvas.label(label, name, PC_X, (PC_PAD[1] + PC_PAD[3]) // 2 // GRID * GRID)


def row(canvas, names=("PC", "PCN"), pin_shift=0, pin_short=0, pin_label="Metal3",
        vdd_straps=(), vdd_gap=0, vss_strap=None, ptie=False, signal_gap=None, bridge=False,
        spur=None, link=None, stub=None, vdd_well_gap=None, island_ties=(), stray_label=None,
        filler_strap=False, row_well=None, rails=("VSS", "VDD"), track_label=None, split=False,
        column_pin=False, column_label=False):
    canvas.frame(WIDTH)
    if rails != ("VSS", "VDD"):
        for shape in list(canvas.cell.shapes(canvas.layer("Metal1.text")).each()):
            shape.text_string = rails[shape.text_string == "VDD"]

    # clock tracks
    track(canvas, names[0], P_Y, pin_shift, pin_short, pin_label, split)
    track(canvas, names[1], Q_Y)
    if track_label:
        canvas.label("Metal3", track_label, WIDTH // 2, P_Y)
    if split:
        canvas.box("Metal2", SPLIT_X - COLUMN_HALF, P_Y - ENDCAP, SPLIT_X + COLUMN_HALF,
                   RAIL_VIA_Y + ENDCAP)
        via(canvas, "Via2", SPLIT_X, P_Y)
        via(canvas, "Via1", SPLIT_X, RAIL_VIA_Y)

    # device
    canvas.box("Activ", *ACTIV)
    canvas.box("GatPoly", *GATE)
    canvas.box("GatPoly", *GATE_HEAD)
    canvas.box("Metal1", *PC_PAD)
    cont(canvas, PC_X, PC_CONT_Y)
    column(canvas, PC_X, PC_VIA_Y, P_Y)
    canvas.box("Metal1", *PCN_PAD)
    cont(canvas, PCN_X, PCN_CONT_Y)
    column(canvas, PCN_X, PCN_VIA_Y, Q_Y)

    canvas.pin("Metal1", "A", *A_PIN)

    # straps to the rails
    for name in vdd_straps:
        x, half = PAD_X[name], STRAP_HALF[name]
        canvas.box("Metal1", x - half, PAD[name][3], x + half, VDD_BOTTOM - vdd_gap)
    if filler_strap:
        half = STRAP_HALF["PC"]
        filler = canvas.layout.layer(8, 22)
        canvas.cell.shapes(filler).insert(db.Box(PC_X - half, PC_PAD[3], PC_X + half, VDD_BOTTOM))
    if vss_strap is not None:
        half = STRAP_HALF["PC"]
        canvas.box("Metal1", PC_X - half, VSS_TOP + vss_strap, PC_X + half, PC_PAD[1])
    if ptie:
        canvas.box("pSD", GATE[2] - 50, ACTIV[1] - 100, ACTIV[2] + 100, ACTIV[3] + 100)

    # signal A on Metal2 beside the PC column
    if signal_gap is not None:
        via(canvas, "Via1", A_X, A_Y)
        canvas.box("Metal2", PC_X + COLUMN_HALF + signal_gap, A_Y - 100, A_X + ENDCAP, A_Y + 100)
        canvas.label("Metal2", "A", A_X - 100, A_Y)

    if bridge:
        canvas.box("Metal2", *BRIDGE)
    if column_pin:
        canvas.box("Metal2.pin", PC_COLUMN[0], PC_COLUMN[1], PC_COLUMN[2], PC_VIA_Y + ENDCAP)
    if column_label:
        canvas.label("Metal2", "PC", PC_X, P_Y - 300)

    # second PC landing
    if spur is not None:
        canvas.box("Metal1", *SPUR_M1)
        column(canvas, SIDE_X, SPUR_VIA_Y, P_Y, via2=spur == "column")
    if link is not None:
        canvas.box("Metal1", *LINK_PAD_TOP)
        canvas.box("GatPoly", *LINK_POLY)
        cont(canvas, PC_X, LINK_CONT_Y)
        canvas.box("Metal1", *LINK_ISLAND)
        cont(canvas, SIDE_X, LINK_CONT_Y)
        if link == "column":
            column(canvas, SIDE_X, LINK_VIA_Y, P_Y)
    if stub is not None:
        canvas.box("Metal3", STUB[0], STUB[1], STUB[2], STUB[3] + stub)

    # wells
    if vdd_well_gap is not None:
        canvas.box("NWell", *VDD_WELL)
        tie(canvas, VDD_TIE_X, VDD_TIE_Y, VDD_TIE_Y - 150, VDD_BOTTOM)
    # the row well without its pSD, which would turn the tie into P+ Activ
    if row_well is not None:
        side = template.SIDE_OVERHANG
        canvas.box("NWell", -side, template.WELL_LINE, WIDTH + side, template.ROW_WELL_TOP)
    if row_well == "PC":
        tie(canvas, ROW_TIE_X, ROW_TIE_Y, ROW_TIE_VIA_Y - ENDCAP, ROW_TIE_Y + 150)
        column(canvas, ROW_TIE_X, ROW_TIE_VIA_Y, P_Y)
    if island_ties:
        left = ISLAND[0] + (vdd_well_gap or 0)
        canvas.box("NWell", left, ISLAND[1], ISLAND[2], ISLAND[3])
    for name in island_ties:
        x = ISLAND_TIE_X[name]
        tie(canvas, x, ISLAND_TIE_Y, ISLAND_VIA_Y - ENDCAP, ISLAND_TIE_Y + 150)
        column(canvas, x, ISLAND_VIA_Y, {"PC": P_Y, "PCN": Q_Y}[name])

    if stray_label:
        canvas.label("Metal3", stray_label, WIDTH // 2, template.track_y(10))
    return canvas


def write(folder, name, **options):
    canvas = row(Canvas(name), **options)
    path = f"{folder}/{name}.gds"
    canvas.write(path)
    return path, name


# clean cell

def clean(folder):
    return write(folder, "clean")


# pin on its track and across the cell

def pin_above(folder):
    return write(folder, "pin_above", pin_shift=GRID)


def pin_below(folder):
    return write(folder, "pin_below", pin_shift=-GRID)


def pin_short(folder):
    return write(folder, "pin_short", pin_short=GRID)


def pin_on_metal1(folder):
    return write(folder, "pin_on_metal1", pin_label="Metal1")


# supplies and substrate

def pc_to_vdd(folder):
    return write(folder, "pc_to_vdd", vdd_straps=("PC",))


def pc_short_of_vdd(folder):
    return write(folder, "pc_short_of_vdd", vdd_straps=("PC",), vdd_gap=GRID)


def pc_to_vss(folder):
    return write(folder, "pc_to_vss", vss_strap=0)


def pc_short_of_vss(folder):
    return write(folder, "pc_short_of_vss", vss_strap=GRID)


def pc_on_ptie(folder):
    return write(folder, "pc_on_ptie", ptie=True)


def both_to_vdd(folder):
    return write(folder, "both_to_vdd", vdd_straps=("PC", "PCN"))


# other nets

def signal_on_column(folder):
    return write(folder, "signal_on_column", signal_gap=0)


def signal_beside_column(folder):
    return write(folder, "signal_beside_column", signal_gap=GRID)


def bridge(folder):
    return write(folder, "bridge", bridge=True)


# columns and track band

def spur_without_via2(folder):
    return write(folder, "spur_without_via2", spur="open")


def spur_column(folder):
    return write(folder, "spur_column", spur="column")


def poly_link(folder):
    return write(folder, "poly_link", link="open")


def poly_link_column(folder):
    return write(folder, "poly_link_column", link="column")


def stub_off_track(folder):
    return write(folder, "stub_off_track", stub=GRID)


def stub_on_track(folder):
    return write(folder, "stub_on_track", stub=0)


# wells

def well_on_vdd_well(folder):
    return write(folder, "well_on_vdd_well", vdd_well_gap=0, island_ties=("PC",))


def well_beside_vdd_well(folder):
    return write(folder, "well_beside_vdd_well", vdd_well_gap=GRID, island_ties=("PC",))


def well_of_two_clocks(folder):
    return write(folder, "well_of_two_clocks", island_ties=("PC", "PCN"))


def row_well_untied(folder):
    return write(folder, "row_well_untied", row_well="")


def pc_tie_in_row_well(folder):
    return write(folder, "pc_tie_in_row_well", row_well="PC")


# kit layers and names that the deck must still read

def filler_to_vdd(folder):
    return write(folder, "filler_to_vdd", filler_strap=True)


def pc_to_lower_case_rail(folder):
    return write(folder, "pc_to_lower_case_rail", vdd_straps=("PC",), rails=("vss", "vdd"))


def lower_case_rails(folder):
    return write(folder, "lower_case_rails", rails=("vss", "vdd"))


def supply_label_on_track(folder):
    return write(folder, "supply_label_on_track", track_label="VDD")


def split_track_to_vdd(folder):
    return write(folder, "split_track_to_vdd", split=True)


def pin_box_on_column(folder):
    return write(folder, "pin_box_on_column", column_pin=True)


def label_on_column(folder):
    return write(folder, "label_on_column", column_label=True)


# several cells

def opposite_phases(folder):
    """The second cell carries PCN on track P and PC on track Q, so that the abutted
    tracks join PC to PCN."""
    layout = db.Layout()
    first = row(Canvas("phase_pc", layout))
    second = row(Canvas("phase_pcn", layout), names=("PCN", "PC"))
    top = Canvas("opposite_phases", layout)
    for index, canvas in enumerate((first, second)):
        place = db.Trans(index * WIDTH, 0)
        top.cell.insert(db.CellInstArray(canvas.cell.cell_index(), place))
    path = f"{folder}/opposite_phases.gds"
    top.write(path)
    return path, top.name


def tops(folder, name, cells):
    """Cells in one GDS, each a top cell of its own."""
    layout = db.Layout()
    for cell, options in cells.items():
        row(Canvas(cell, layout), **options)
    path = f"{folder}/{name}.gds"
    layout.write(path)
    return path, sorted(cells)


def two_tops(folder):
    return tops(folder, "two_tops", {"clean": {}, "pin_short": {"pin_short": GRID}})


def two_faulty_tops(folder):
    return tops(folder, "two_faulty_tops", {"pin_short": {"pin_short": GRID},
                                            "pc_to_vss": {"vss_strap": 0}})


def mixed(folder):
    return write(folder, "mixed", pin_short=GRID, vdd_straps=("PCN",), spur="open")


# unjudgeable layouts

def alien_layer(folder):
    canvas = row(Canvas("alien_layer"))
    canvas.cell.shapes(canvas.layout.layer(999, 0)).insert(db.Box(0, 0, 500, 500))
    path = f"{folder}/alien_layer.gds"
    canvas.write(path)
    return path, canvas.name


def half_nm_unit(folder):
    canvas = row(Canvas("half_nm_unit"))
    canvas.layout.dbu = template.DBU_UM / 2
    path = f"{folder}/half_nm_unit.gds"
    canvas.write(path)
    return path, canvas.name


def no_boundary(folder):
    canvas = row(Canvas("no_boundary"))
    canvas.cell.shapes(canvas.layer("prBoundary")).clear()
    path = f"{folder}/no_boundary.gds"
    canvas.write(path)
    return path, canvas.name


def no_cells(folder):
    layout = db.Layout()
    layout.dbu = template.DBU_UM
    path = f"{folder}/no_cells.gds"
    layout.write(path)
    return path, None


def label_over_nothing(folder):
    return write(folder, "label_over_nothing", stray_label="PCN")


def clean_then_unjudgeable(folder):
    return tops(folder, "clean_then_unjudgeable",
                {"clean": {}, "label_over_nothing": {"stray_label": "PCN"}})
