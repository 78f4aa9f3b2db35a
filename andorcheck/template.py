"""thick-oxide row template, in nm"""

DBU_UM = 0.001
GRID = 5

# kit rules, as named in the KLayout decks and sg13g2_tech_default.json
ACT_B = 210
NW_B1 = 1800
NW_C1 = 620
NW_D1 = 620
NW_E1 = 620
NW_F1 = 620
PSD_C1 = 30
PSD_I1 = 400
CNT_A = 160
CNT_B = 180
CNT_C = 70
M1_A = 160
M1_B = 180
V1_A = 190
V1_C = 10
V1_C1 = 50
MN_A = 200

SITE_NAME = "HvSite"
SITE_WIDTH = 480
TRACK_PITCH_Y = 420
TRACKS = 12
HEIGHT = TRACKS * TRACK_PITCH_Y

TRACK_PITCH_X = 480
TRACK_OFFSET_X = 240

RAIL_WIDTH = 480

# NWell and pSD of row-well cells share one line, so neighbours merge without notches
WELL_LINE = 1970
PSD_LINE = WELL_LINE

# NWell and ThickGateOx of a row-well cell run this far past its sides and never
# further. pSD stops at the sides, because a neighbour's pSD would otherwise land on
# the n-tie of hv_tap.
SIDE_OVERHANG = 440

# A clock-well island lives in a double-height cell, clear of the neighbours'
# overhanging VDD wells at its sides. Half of NW.b1 at its top and bottom edges keeps
# two clock-well cells stacked across a VSS edge apart on different clocks, and covers
# NW.d1 to the NMOS of the next row.
ROWS_MAX = 2
CLOCK_WELL_INSET = NW_B1 + SIDE_OVERHANG
CLOCK_WELL_EDGE_MARGIN = NW_B1 // 2

NMOS_BOTTOM = 350
NMOS_TOP = WELL_LINE - NW_D1
PMOS_BOTTOM = WELL_LINE + NW_C1

# Magic draws source and drain Metal1 70 nm inside Activ, and an unconnected drain
# must keep M1.b to the VDD rail. Its PMOS pSD reaches pSD.i1 above Activ and must
# stay inside the cell, because at a block's VDD edge the pSD of two neighbours
# would otherwise poke out 0.24 um apart (pSD.b).
STRIP_INSET = 70
PMOS_TOP = min(HEIGHT - RAIL_WIDTH // 2 - M1_B + STRIP_INSET, HEIGHT - PSD_I1)

# Magic's PMOS carries its own NWell NW.c1 past Activ, which pokes above the VDD
# edge. The row well runs that far in every cell, so that no notch opens between
# two such wells across a cell without a PMOS.
ROW_WELL_TOP = PMOS_TOP + NW_C1

TRACK_P = 4
TRACK_Q = 6
CLOCK_TRACK_WIDTH = MN_A

PIN_HEIGHT = 260
LANDINGS_MIN = 2

# LU.a and LU.b allow 20 um to a tie, so a tap every 36 um leaves margin
TAP_PITCH_MAX = 36000

# keeps the p-tie's pSD at pSD.d from a neighbour's NMOS 115 nm inside its edge
TAP_PTIE_SIDE_MIN = 215


def track_x(index):
    return TRACK_OFFSET_X + index * TRACK_PITCH_X


def track_y(index):
    return index * TRACK_PITCH_Y


def clock_track_y(name):
    return track_y({"P": TRACK_P, "Q": TRACK_Q}[name])


def cell_width(sites):
    if sites < 1 or sites != int(sites):
        raise ValueError(f"a cell spans a whole number of sites, not {sites}")
    return int(sites) * SITE_WIDTH


def on_grid(value):
    return value % GRID == 0


def snap_up(value):
    return -(-value // GRID) * GRID


def landings(x_low, x_high, y_low, y_high):
    """landings on vertical tracks inside a Metal1 box"""
    if y_high - y_low < V1_A + 2 * V1_C:
        return []
    found = []
    index = 0
    while True:
        x = track_x(index)
        if x - V1_A // 2 - V1_C1 > x_high:
            break
        if (x - V1_A // 2 - V1_C1 >= x_low
                and x + V1_A // 2 + V1_C1 <= x_high):
            found.append(x)
        index += 1
    return found


# supplies and the track of each power clock
SUPPLIES = ("VDD", "VSS")
CLOCK_TRACKS = {"PC": "P", "PCN": "Q", "PCX": "Q"}

