# Servo core layout

import sys

from shapes import KIT, Drawing, db

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"

# Unit map with the top row first, R the replica, L an LNA unit and D a dummy.
# Columns are symmetric about the replica and the row sums of LNA units balance
# (4 x 2 + 7 x 1 - 5 x 1 - 5 x 2 = 0), so the 25 units share the replica's centroid.
ARRAY = ["DLLDLLD",
         "LLLLLLL",
         "DLLRLLD",
         "DLLLLLD",
         "DLLLLLD"]
PITCH_X, PITCH_Y = 6.7, 7.11    # npn13G2 pSD outline, cells abut
ORIGIN_Y = 3.33                 # emitter centre above the cell's lower edge
STRAP_COLUMNS = (1, 2, 4, 5)    # LNA collector, emitter and base straps on Metal4
REPLICA_COLUMN = 3

# rppd block, R_F segments below and R_BL segments above, a column for each pair
BLOCK_COLUMNS = 28              # dummy, 26 pairs, dummy
MAIN_COLUMN = 13                # R_F and R_BL of the LNA feed
BLOCK_PITCH = 2.0
BLOCK_LEFT = -4.05
BL_BOTTOM = -15.5
F_BOTTOM = BL_BOTTOM - 3.5
RING = (-7.0, -23.0, 55.4, 46.8)    # guard ring centre line

drawing = Drawing("core")
layout, top = drawing.layout, drawing.top
box, label, cuts = drawing.box, drawing.label, drawing.cuts


def stack(lower, upper, x1, y1, x2, y2):
    """Vias from metal `lower` to metal `upper` over one region, with pads between."""
    for level in range(lower, upper):
        if level > lower:
            box(f"m{level}", x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)
        cuts(f"v{level}", x1, y1, x2, y2)


def place(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, x, y)))


def centre(column, row):
    return column * PITCH_X + PITCH_X / 2, row * PITCH_Y + ORIGIN_Y


# Load the kit's npn13G2
kit_library = db.Layout()
kit_library.read(f"{KIT}/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit_library.cell("npn13G2"))

# Place the units and tie each substrate ring
rows = len(ARRAY)
print(f"placing {sum(map(len, ARRAY))} npn13G2 units in {rows} rows")
units = {}
for row_from_top, text in enumerate(ARRAY):
    row = rows - 1 - row_from_top
    for column, kind in enumerate(text):
        x, y = centre(column, row)
        place(npn, x, y)
        units[column, row] = kind

        # Frame the ring in Metal1 and contact it along its centre line.
        # The cuts keep 0.37 um from TRANS, clear of the 0.27 um that npnG2.e asks.
        box("m1", x - 3.35, y - 3.33, x - 2.72, y + 3.78)
        box("m1", x + 2.72, y - 3.33, x + 3.35, y + 3.78)
        box("m1", x - 3.35, y - 3.33, x + 3.35, y - 2.73)
        box("m1", x - 3.35, y + 3.18, x + 3.35, y + 3.78)
        for i in range(11):
            for side in (-1, 1):
                box("cont", x + side * 2.9 - 0.08, y - 2.58 + i * 0.5,
                    x + side * 2.9 + 0.08, y - 2.42 + i * 0.5)
        for i in range(12):
            cx = x - 2.75 + i * 0.5
            box("cont", cx - 0.08, y - 2.96, cx + 0.08, y - 2.80)
            box("cont", cx - 0.08, y + 3.25, cx + 0.08, y + 3.41)

        # Short a dummy's collector, base and emitter to its ring
        if kind == "D":
            box("m1", x - 0.975, y - 1.26, x + 0.975, y + 1.25)
            box("m1", x - 0.3, y - 2.8, x + 0.3, y + 3.2)
            continue

        # Lift collector, emitter and base to Metal3
        box("m2", x - 0.925, y + 1.03, x + 0.925, y + 2.55)
        cuts("v1", x - 0.875, y + 1.035, x + 0.875, y + 1.225)
        cuts("v2", x - 0.875, y + 1.65, x + 0.875, y + 2.50)
        box("m2", x - 0.925, y - 2.55, x + 0.925, y - 1.04)
        cuts("v1", x - 0.875, y - 1.235, x + 0.875, y - 1.045)
        cuts("v2", x - 0.875, y - 2.50, x + 0.875, y - 1.65)
        cuts("v2", x - 0.875, y - 0.735, x + 0.875, y + 0.72)

# Run the row tracks on Metal3
print("routing the array")
# Each row's collector, emitter and base tracks cover its LNA units and pass over a dummy
# between them. The replica row is cut into three, the replica's own pieces in the middle.
TRACKS = {"c": (1.5, 2.65), "e": (-0.8, 0.8), "b": (-2.65, -1.5)}
for row in range(rows):
    text = ARRAY[rows - 1 - row]
    left, right = text.index("L"), text.rindex("L")
    spans = [(left, right)]
    if "R" in text:
        middle = text.index("R")
        spans = [(left, middle - 1), (middle, middle), (middle + 1, right)]
    _, y = centre(0, row)
    for first, last in spans:
        for low, high in TRACKS.values():
            box("m3", first * PITCH_X + 0.3, y + low, (last + 1) * PITCH_X - 0.3, y + high)

# Strap the LNA tracks on Metal4
STRAPS = {"c": (-3.05, -1.35), "e": (-1.0, 1.0), "b": (1.35, 2.15)}
bottom_y = centre(0, 0)[1]
top_y = centre(0, rows - 1)[1]
NORTH_C = (36.2, 40.2)          # LNA_C bus on Metal3
NORTH_E = (41.0, 45.0)          # LNA_E bus on Metal4
SOUTH_B = (-2.2, -1.2)          # LNA_B bus on Metal3
for column in STRAP_COLUMNS:
    x, _ = centre(column, 0)
    c1, c2 = STRAPS["c"]
    e1, e2 = STRAPS["e"]
    b1, b2 = STRAPS["b"]
    box("m4", x + c1, bottom_y + TRACKS["c"][0], x + c2, NORTH_C[1])
    box("m4", x + e1, bottom_y + TRACKS["e"][0], x + e2, NORTH_E[1])
    box("m4", x + b1, SOUTH_B[0], x + b2, top_y + TRACKS["b"][1])
    for row in range(rows):
        if units[column, row] != "L":
            continue
        _, y = centre(column, row)
        cuts("v3", x + c1 + 0.05, y + TRACKS["c"][0] + 0.05, x + c2 - 0.05, y + TRACKS["c"][1] - 0.05)
        cuts("v3", x + e1 + 0.05, y + TRACKS["e"][0] + 0.05, x + e2 - 0.05, y + TRACKS["e"][1] - 0.05)
        cuts("v3", x + b1 + 0.05, y + TRACKS["b"][0] + 0.05, x + b2 - 0.05, y + TRACKS["b"][1] - 0.05)
    cuts("v3", x + c1 + 0.05, NORTH_C[0] + 0.05, x + c2 - 0.05, NORTH_C[1] - 0.05)
    cuts("v3", x + b1 + 0.05, SOUTH_B[0] + 0.05, x + b2 - 0.05, SOUTH_B[1] - 0.05)

# Draw the LNA buses
west = centre(STRAP_COLUMNS[0], 0)[0]
east = centre(STRAP_COLUMNS[-1], 0)[0]
box("m3", west + STRAPS["c"][0] - 0.2, NORTH_C[0], east + STRAPS["c"][1] + 0.2, NORTH_C[1])
box("m4", west + STRAPS["e"][0], NORTH_E[0], east + STRAPS["e"][1], NORTH_E[1])
box("m3", west + STRAPS["b"][0] - 0.2, SOUTH_B[0], east + STRAPS["b"][1] + 0.2, SOUTH_B[1])
label("m3", "LNA_C", (west + east) / 2, sum(NORTH_C) / 2)
label("m4", "LNA_E", (west + east) / 2, sum(NORTH_E) / 2)
label("m3", "LNA_B", west + STRAPS["b"][0], sum(SOUTH_B) / 2)

# Take the replica's collector north on Metal5
replica_x, replica_y = centre(REPLICA_COLUMN, 2)
c_low, c_high = (replica_y + edge for edge in TRACKS["c"])
box("m4", replica_x - 0.85, c_low, replica_x + 0.85, c_high)
cuts("v3", replica_x - 0.75, c_low + 0.05, replica_x + 0.75, c_high - 0.05)
cuts("v4", replica_x - 0.75, c_low + 0.05, replica_x + 0.75, c_high - 0.05)
box("m5", replica_x - 0.85, c_low, replica_x + 0.85, NORTH_E[1] + 0.5)
label("m5", "VCOL", replica_x, NORTH_E[1])

# Take the replica's emitter west on Metal5 to R_ER
e_low, e_high = (replica_y + edge for edge in TRACKS["e"])
box("m4", replica_x - 3.0, e_low, replica_x - 1.2, e_high)
cuts("v3", replica_x - 2.95, e_low + 0.05, replica_x - 1.25, e_high - 0.05)
cuts("v4", replica_x - 2.95, e_low + 0.05, replica_x - 1.25, e_high - 0.05)
REPE_BAND = (replica_y - 1.2, replica_y + 1.2)
box("m5", -2.45, REPE_BAND[0], replica_x - 1.2, REPE_BAND[1])

# Place R_ER west of the replica row, turned upright
rsil = layout.create_cell("rsil", "SG13_dev", {"w": "4u", "l": "0.86u"})
emitter_resistor_x, emitter_resistor_y = -2.5, replica_y - 2.0
place(rsil, emitter_resistor_x, emitter_resistor_y, rotation=1)
head_x = emitter_resistor_x + 0.07
head_y1, head_y2 = emitter_resistor_y + 0.02, emitter_resistor_y + 3.98
for level in (1, 2, 3):
    cuts(f"v{level}", head_x + 0.035, head_y1 + 0.05, head_x + 0.225, head_y2 - 0.05)
    box(f"m{level + 1}", head_x - 0.045, head_y1, head_x + 0.305, head_y2)
cuts("v4", head_x + 0.035, REPE_BAND[0] + 0.05, head_x + 0.225, REPE_BAND[1] - 0.05)
box("m1", RING[0], head_y1, emitter_resistor_x - 0.93, head_y2)

# Take the replica's base south on Metal4
b_low, b_high = (replica_y + edge for edge in TRACKS["b"])
RBASE_BAND = (-4.2, -3.4)
rbase_x1, rbase_x2 = replica_x + STRAPS["b"][0], replica_x + STRAPS["b"][1]
box("m4", rbase_x1, RBASE_BAND[0], rbase_x2, b_high)
cuts("v3", rbase_x1 + 0.05, b_low + 0.05, rbase_x2 - 0.05, b_high - 0.05)
cuts("v3", rbase_x1 + 0.05, RBASE_BAND[0] + 0.05, rbase_x2 - 0.05, RBASE_BAND[1] - 0.05)

# Place the rppd block
print(f"placing {2 * BLOCK_COLUMNS} rppd segments")
r_f = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "1.8u"})
r_bl = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "9.5u"})
F_HEADS = ((F_BOTTOM - 0.43, F_BOTTOM - 0.13), (F_BOTTOM + 1.93, F_BOTTOM + 2.23))
BL_HEADS = ((BL_BOTTOM - 0.43, BL_BOTTOM - 0.13), (BL_BOTTOM + 9.63, BL_BOTTOM + 9.93))


def column_left(column):
    return BLOCK_LEFT + BLOCK_PITCH * column


for column in range(BLOCK_COLUMNS):
    place(r_f, column_left(column), F_BOTTOM)
    place(r_bl, column_left(column), BL_BOTTOM)

# Tie the dummy segments' heads to the guard ring
for column, ring_x in ((0, RING[0]), (BLOCK_COLUMNS - 1, RING[2])):
    x1, x2 = column_left(column) + 0.02, column_left(column) + 0.98
    for low, high in F_HEADS + BL_HEADS:
        box("m1", min(x1, ring_x), low, max(x2, ring_x), high)


def head_via(column, heads, end, upper=2):
    """Vias from a segment head up to Metal `upper`, returns the head's x span."""
    x1, x2 = column_left(column) + 0.02, column_left(column) + 0.98
    low, high = heads[end]
    stack(1, upper, x1 + 0.05, low + 0.055, x2 - 0.05, high - 0.055)
    box("m2", x1, low, x2, high)
    return x1, x2


# Join each pair's R_F and R_BL
for column in range(1, BLOCK_COLUMNS - 1):
    x1, x2 = column_left(column) + 0.02, column_left(column) + 0.98
    box("m1", x1, F_HEADS[1][0], x2, BL_HEADS[0][1])

# Chain the R_BR pairs on Metal2
# Each pair's R_BL top runs down the gap on its right into the next pair's R_F bottom.
# The chain steps over the main column below the heads.
chain = [column for column in range(1, BLOCK_COLUMNS - 1) if column != MAIN_COLUMN]
GAP = (1.25, 1.75)
STEP_BAND = (F_HEADS[0][0] - 0.7, F_HEADS[0][0] - 0.3)
for here, after in zip(chain, chain[1:]):
    head_via(here, BL_HEADS, 1)
    head_via(after, F_HEADS, 0)
    gap_x1, gap_x2 = column_left(here) + GAP[0], column_left(here) + GAP[1]
    box("m2", column_left(here) + 0.02, BL_HEADS[1][0], gap_x2, BL_HEADS[1][1])
    if after == here + 1:
        box("m2", gap_x1, F_HEADS[0][0], gap_x2, BL_HEADS[1][1])
        box("m2", gap_x1, F_HEADS[0][0], column_left(after) + 0.98, F_HEADS[0][1])
    else:
        box("m2", gap_x1, STEP_BAND[0], gap_x2, BL_HEADS[1][1])
        box("m2", gap_x1, STEP_BAND[0], column_left(after) + 0.98, STEP_BAND[1])
        box("m2", column_left(after) + 0.02, STEP_BAND[0], column_left(after) + 0.98, F_HEADS[0][1])

# Feed BIAS to the chain and to R_F on Metal3
BIAS_BAND = (F_HEADS[0][0] - 1.9, F_HEADS[0][0] - 1.1)
for column in (chain[0], MAIN_COLUMN):
    x1, x2 = head_via(column, F_HEADS, 0, upper=3)
    box("m3", x1, BIAS_BAND[0], x2, F_HEADS[0][1])
box("m3", column_left(chain[0]), BIAS_BAND[0], column_left(MAIN_COLUMN) + 1.0, BIAS_BAND[1])
label("m3", "BIAS", column_left(chain[0]) + 0.5, sum(BIAS_BAND) / 2)

# Bring TAP out west on Metal3
tap_x1 = column_left(MAIN_COLUMN) + 0.02
TAP_BAND = (F_HEADS[1][1] + 0.1, F_HEADS[1][1] + 0.6)
stack(1, 3, tap_x1 + 0.05, TAP_BAND[0] + 0.05, tap_x1 + 0.91, TAP_BAND[1] - 0.05)
box("m2", tap_x1, TAP_BAND[0], tap_x1 + 0.96, TAP_BAND[1])
box("m3", RING[0] - 0.3, TAP_BAND[0], tap_x1 + 0.96, TAP_BAND[1])
label("m3", "TAP", RING[0], sum(TAP_BAND) / 2)

# Join R_BL to the LNA base bus
x1, x2 = head_via(MAIN_COLUMN, BL_HEADS, 1, upper=3)
box("m3", x1, BL_HEADS[1][0], x2, SOUTH_B[1])

# Join the chain's end to the replica base
x1, x2 = head_via(chain[-1], BL_HEADS, 1, upper=3)
box("m3", rbase_x1, RBASE_BAND[0], x2, RBASE_BAND[1])
box("m3", x1, BL_HEADS[1][0], x2, RBASE_BAND[1])
label("m3", "RBASE", x1 + 0.5, sum(RBASE_BAND) / 2)

# Draw the guard ring
x1, y1, x2, y2 = RING
for name, half in (("psd", 0.5), ("activ", 0.3), ("m1", 0.3)):
    box(name, x1 - half, y1 - half, x2 + half, y1 + half)
    box(name, x1 - half, y2 - half, x2 + half, y2 + half)
    box(name, x1 - half, y1 - half, x1 + half, y2 + half)
    box(name, x2 - half, y1 - half, x2 + half, y2 + half)
for i in range(int((x2 - x1) / 0.5) + 1):
    cx = x1 + i * 0.5
    box("cont", cx - 0.08, y1 - 0.08, cx + 0.08, y1 + 0.08)
    box("cont", cx - 0.08, y2 - 0.08, cx + 0.08, y2 + 0.08)
for i in range(1, int((y2 - y1) / 0.5)):
    cy = y1 + i * 0.5
    box("cont", x1 - 0.08, cy - 0.08, x1 + 0.08, cy + 0.08)
    box("cont", x2 - 0.08, cy - 0.08, x2 + 0.08, cy + 0.08)
label("m1", "GND", x1, (y1 + y2) / 2)

# Join the unit rings to the guard ring
array_east = len(ARRAY[0]) * PITCH_X
for row in range(rows + 1):
    y = row * PITCH_Y
    low, high = (y, y + 0.6) if row < rows else (y - 0.6, y)
    box("m1", x1, low, 0.0, high)
    box("m1", array_east, low, x2, high)

# Write the GDS
drawing.write(OUTPUT)
