# Current DAC layout

import sys

from shapes import Drawing, db

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/dac.gds"

# Unit counts of the array's nets
# The LSB has 3 units and the reference and offset 10 each. Every net but bit 0 comes in
# pairs that are point-symmetric about the centre unit, and bit 0 takes the centre and one pair.
UNITS = {"SOURCE5": 96, "SOURCE4": 48, "SOURCE3": 24, "SOURCE2": 12, "SOURCE1": 6,
         "SOURCE0": 3, "OFFSET": 10, "REFMID": 10}
ROWS, COLUMNS = 11, 19
PITCH_X, PITCH_Y = 4.4, 5.8     # unit pitch, eight drain tracks and VBP over each row
UNIT_W, UNIT_L = 2.0, 3.0       # one finger a unit
ACTIVE_X = 3.68                 # unit active with both contact columns

# Row tracks on Metal2, bottom up, VBP over the gate bar
TRACKS = ["REFMID", "SOURCE0", "SOURCE1", "SOURCE2", "SOURCE3", "VBP", "SOURCE4", "SOURCE5",
          "OFFSET"]
TRACK_Y0, TRACK_PITCH, TRACK_W = 0.03, 0.48, 0.24
BAR = (2.35, 2.75)              # gate bar above each row's actives
RAIL = (-1.35, -0.75)           # VDD rail and tap below each row
DRAIN_TOP = 4.2

drawing = Drawing("dac")
layout, top = drawing.layout, drawing.top
box, label, cuts = drawing.box, drawing.label, drawing.cuts


def via1(x, y, upper_pad=True):
    """Via1 centred on (x, y) with a Metal1 pad, and a Metal2 pad off a track."""
    box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if upper_pad:
        box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via2(x, y, pads=True):
    """Via2 centred on (x, y) with Metal2 and Metal3 pads, or none where a track and a bus cross."""
    if pads:
        box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def poly_contact(x, y):
    """Contact from GatPoly to Metal1 centred on (x, y)."""
    box("gatpoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def tap(x1, y1, x2, y2):
    """Well or substrate tie: Activ with a row of contacts under Metal1."""
    box("activ", x1, y1, x2, y2)
    box("m1", x1, y1, x2, y2)
    cuts("cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07, size=0.16, pitch=0.36)


pcells = {}


class Device:
    """A kit MOS PCell, upright, with its active's lower left corner at (x, y)."""

    def __init__(self, kind, w, l, ng, x, y, rotation=0):
        key = (kind, w, l, ng)
        if key not in pcells:
            pcells[key] = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u",
                                                                "ng": str(ng)})
        self.w, self.l, self.ng, self.x, self.y = w / ng, l, ng, x, y
        self.width = ng * (l + 0.38) + 0.3
        if rotation:
            # Turn it a quarter, so that the gate runs along x
            top.insert(db.DCellInstArray(pcells[key].cell_index(),
                                         db.DTrans(1, False, x + w, y)))
        else:
            top.insert(db.DCellInstArray(pcells[key].cell_index(), db.DTrans(0, False, x, y)))

    def strip(self, i):
        """Centre x of contact column i, from the left."""
        return self.x + 0.15 + i * (self.l + 0.38)

    def gate(self, i):
        """x span of gate i."""
        left = self.x + 0.34 + i * (self.l + 0.38)
        return left, left + self.l

    def join_gates(self, side, bar):
        """Extend every gate to a poly bar above (side 1) or below (side -1) the active."""
        y_edge = self.y + self.w if side > 0 else self.y
        for i in range(self.ng):
            x1, x2 = self.gate(i)
            box("gatpoly", x1, y_edge, x2, bar[0] if side > 0 else bar[1])
        box("gatpoly", self.gate(0)[0], bar[0], self.gate(self.ng - 1)[1], bar[1])


# Assign the array
# Deal the nets over one half of the array in row order, each net as evenly as its share, and
# mirror every unit through the centre.
print(f"assigning {sum(UNITS.values())} units in {ROWS} rows of {COLUMNS}")
centre = (ROWS // 2, COLUMNS // 2)
half = [(r, c) for r in range(ROWS) for c in range(COLUMNS) if (r, c) < centre]
pairs = dict(UNITS)
pairs["SOURCE0"] -= 1
pairs = {net: count // 2 for net, count in pairs.items()}
assert sum(pairs.values()) == len(half)
assignment = {centre: "SOURCE0"}
dealt = {net: 0 for net in pairs}
for step, cell in enumerate(half, start=1):
    net = max(pairs, key=lambda n: (pairs[n] * step / len(half) - dealt[n], pairs[n]))
    dealt[net] += 1
    assignment[cell] = net
    assignment[ROWS - 1 - cell[0], COLUMNS - 1 - cell[1]] = net
for net, count in UNITS.items():
    placed = [cell for cell, name in assignment.items() if name == net]
    assert len(placed) == count, net
    mean_r = sum(r for r, _ in placed) / count
    mean_c = sum(c for _, c in placed) / count
    assert abs(mean_r - centre[0]) < 1e-9 and abs(mean_c - centre[1]) < 1e-9, net

# Print the unit map, top row first
SYMBOLS = {"SOURCE5": "5", "SOURCE4": "4", "SOURCE3": "3", "SOURCE2": "2", "SOURCE1": "1",
           "SOURCE0": "0", "OFFSET": "O", "REFMID": "R"}
for r in reversed(range(ROWS)):
    print("  " + " ".join(SYMBOLS[assignment[r, c]] for c in range(COLUMNS)))

# Place the units
print("placing the unit array")
array_right = (COLUMNS - 1) * PITCH_X + ACTIVE_X
for (r, c), net in sorted(assignment.items()):
    x, y = c * PITCH_X, r * PITCH_Y
    unit = Device("pmosHV", UNIT_W, UNIT_L, 1, x, y)
    source, drain = unit.strip(0), unit.strip(1)
    # Run the source down to the row's rail and the drain up across the tracks
    box("m1", source - 0.08, y + RAIL[1], source + 0.08, y + UNIT_W)
    box("m1", drain - 0.13, y, drain + 0.13, y + DRAIN_TOP)
    track_y = y + TRACK_Y0 + TRACKS.index(net) * TRACK_PITCH + TRACK_W / 2
    via1(drain, track_y, upper_pad=False)
    gate_x1, gate_x2 = unit.gate(0)
    box("gatpoly", gate_x1, y + UNIT_W, gate_x2, y + BAR[1])

# Join each row's gates and tie them to its VBP track
vbp_y = TRACK_Y0 + TRACKS.index("VBP") * TRACK_PITCH + TRACK_W / 2
for r in range(ROWS):
    y = r * PITCH_Y
    box("gatpoly", 0.34, y + BAR[0], array_right - 0.34, y + BAR[1])
    for c in range(1, COLUMNS, 2):
        x = c * PITCH_X + 0.34 + UNIT_L / 2
        poly_contact(x, y + vbp_y)
        via1(x, y + vbp_y, upper_pad=False)

# Place the dummy ring
# Two upright dummies of the units' length flank the rows, and two flat ones lie above and
# below the array, so that every unit sees active and poly at the array's pitch around it.
print("placing the dummy ring")
dummy_h = (ROWS - 1) * PITCH_Y + UNIT_W
left_dummy = Device("pmosHV", dummy_h, UNIT_L, 1, -PITCH_X, 0)
right_dummy = Device("pmosHV", dummy_h, UNIT_L, 1, COLUMNS * PITCH_X, 0)
flat_top_y = ROWS * PITCH_Y
flat_bottom_y = -(PITCH_Y - UNIT_W) - ACTIVE_X
Device("pmosHV", array_right, UNIT_L, 1, 0, flat_top_y, rotation=1)
Device("pmosHV", array_right, UNIT_L, 1, 0, flat_bottom_y, rotation=1)

# Tie the dummies to VDD
top_rail_y = ROWS * PITCH_Y
for dummy in (left_dummy, right_dummy):
    x1, x2 = dummy.gate(0)
    box("gatpoly", x1, dummy_h, x2, top_rail_y + RAIL[1] - 0.05)
    poly_contact((x1 + x2) / 2, top_rail_y + (RAIL[0] + RAIL[1]) / 2)
for flat_y, rail_y in ((flat_top_y, top_rail_y + RAIL[0]), (flat_bottom_y, RAIL[1])):
    box("m1", -1.1, rail_y, -0.3, flat_y + ACTIVE_X if flat_y > 0 else flat_y)
    for strip_y in (flat_y + 0.15, flat_y + ACTIVE_X - 0.15):
        box("m1", -1.1, strip_y - 0.08, 0.5, strip_y + 0.08)
    box("gatpoly", -1.0, flat_y + 0.34, 0.0, flat_y + 0.34 + UNIT_L)
    poly_contact(-0.7, flat_y + ACTIVE_X / 2)

# Draw the VDD rails, each on a well tap between the dummies
ring_x1, ring_x2 = -PITCH_X - 1.9, COLUMNS * PITCH_X + ACTIVE_X + 1.9
ring_y1, ring_y2 = flat_bottom_y - 1.9, flat_top_y + ACTIVE_X + 1.9
for r in range(ROWS + 1):
    y = r * PITCH_Y
    box("m1", ring_x1, y + RAIL[0], ring_x2, y + RAIL[1])
    if 0 < r < ROWS:
        tap(-0.25, y + RAIL[0] + 0.12, array_right + 0.25, y + RAIL[1] - 0.12)

# Draw the VDD ring
for x1, y1, x2, y2 in ((ring_x1 - 0.3, ring_y1 - 0.3, ring_x2 + 0.3, ring_y1 + 0.3),
                       (ring_x1 - 0.3, ring_y2 - 0.3, ring_x2 + 0.3, ring_y2 + 0.3),
                       (ring_x1 - 0.3, ring_y1 + 0.3, ring_x1 + 0.3, ring_y2 - 0.3),
                       (ring_x2 - 0.3, ring_y1 + 0.3, ring_x2 + 0.3, ring_y2 - 0.3)):
    tap(x1, y1, x2, y2)
box("nwell", ring_x1 - 1.0, ring_y1 - 1.0, ring_x2 + 1.0, ring_y2 + 1.0)
label("m1", "VDD", ring_x1, (ring_y1 + ring_y2) / 2)

# Run the row tracks east to the buses
BUS_X0, BUS_PITCH, BUS_W = ring_x2 + 2.0, 1.4, 0.8
BUS_ORDER = ["REFMID", "VBP", "OFFSET", "SOURCE0", "SOURCE1", "SOURCE2", "SOURCE3", "SOURCE4",
             "SOURCE5"]
bus_x = {net: BUS_X0 + i * BUS_PITCH + BUS_W / 2 for i, net in enumerate(BUS_ORDER)}
for r in range(ROWS):
    for i, net in enumerate(TRACKS):
        y = r * PITCH_Y + TRACK_Y0 + i * TRACK_PITCH
        box("m2", 3.2, y, bus_x[net] + 0.3, y + TRACK_W)
        via2(bus_x[net], y + TRACK_W / 2, pads=False)

# Periphery below the array
# A channel of Metal2 lines takes each bus west. The cascodes stand in one VDD well with their
# bottoms on the VCASC line, and each bit's switch pair below its cascode in a well of its own.
CHANNEL_TOP = ring_y1 - 2.5
CHANNEL_PITCH = 0.7
CHANNEL_LINES = BUS_ORDER + ["IREF"]
channel_y = {net: CHANNEL_TOP - 0.15 - i * CHANNEL_PITCH for i, net in enumerate(CHANNEL_LINES)}
CASCODE_BOTTOM = CHANNEL_TOP - len(CHANNEL_LINES) * CHANNEL_PITCH - 1.5 - 24.0
SWITCH_BOTTOM = CASCODE_BOTTOM - 4.0 - 16.0 - 2.5
DACOUT_Y, GND_Y = SWITCH_BOTTOM + 0.15, SWITCH_BOTTOM + 0.63

# Drop the buses to the channel
top_track = (ROWS - 1) * PITCH_Y + TRACK_Y0 + (len(TRACKS) - 1) * TRACK_PITCH + TRACK_W
for i, (net, x) in enumerate(bus_x.items()):
    box("m3", x - BUS_W / 2, channel_y[net] - 0.2, x + BUS_W / 2, top_track)
    via2(x, channel_y[net])
    label("m3", net, x, channel_y[net] + 1.0 + 3.0 * (i % 3))


def from_channel(net, x, y, to_metal1=False, east=None):
    """Channel line of net from its bus, or from east, west to x, and a Metal3 drop down to y."""
    box("m2", x - 0.15, channel_y[net] - 0.15, bus_x[net] if east is None else east,
        channel_y[net] + 0.15)
    via2(x, channel_y[net])
    box("m3", x - 0.15, y - 0.2, x + 0.15, channel_y[net])
    via2(x, y)
    if to_metal1:
        via1(x, y)


def strap(device, strips, y):
    """Metal2 strap over the given contact columns at y, with Via1 on each."""
    for i in strips:
        via1(device.strip(i), y)
    box("m2", device.strip(strips[0]) - 0.2, y - 0.2, device.strip(strips[-1]) + 0.2, y + 0.2)


# Place the cascode bias and the reference's gate resistor west of the cascodes
print("placing the cascode bias")
RPPD_X, NMOS_X, WELL_X = -4.0, 0.0, 4.0
bias_d = Device("pmosHV", 1.0, 8.0, 1, WELL_X + 1.0, CASCODE_BOTTOM + 1.0)
bias_p = Device("pmosHV", 4.0, 3.0, 1, WELL_X + 5.5, CASCODE_BOTTOM + 4.0)
sink = Device("nmosHV", 2.0, 2.0, 1, NMOS_X, CASCODE_BOTTOM + 4.0)
mirror = Device("nmosHV", 2.0, 2.0, 1, NMOS_X, CASCODE_BOTTOM + 0.5)
vcasc_bar = (CASCODE_BOTTOM - 0.7, CASCODE_BOTTOM - 0.25)
vcasc_y = sum(vcasc_bar) / 2
vdd_line_y = CASCODE_BOTTOM + 24.8

# Tie the VCASC diode's gate and drain to the VCASC line and its source to VDD
x1, x2 = bias_d.gate(0)
box("gatpoly", x1, vcasc_bar[0], x2, bias_d.y)
poly_contact((x1 + x2) / 2, vcasc_y)
box("m1", bias_d.strip(1) - 0.08, vcasc_bar[0] + 0.05, bias_d.strip(1) + 0.08, bias_d.y + 1.0)
box("m1", bias_d.strip(0) - 0.08, bias_d.y, bias_d.strip(0) + 0.08, vdd_line_y)

# Feed the BIASN source from VDD and VBP, and take its drain west to the sink
box("m1", bias_p.strip(0) - 0.08, bias_p.y, bias_p.strip(0) + 0.08, vdd_line_y)
x1, x2 = bias_p.gate(0)
box("gatpoly", x1, bias_p.y + 4.0, x2, bias_p.y + 4.9)
poly_contact((x1 + x2) / 2, bias_p.y + 4.6)
via1((x1 + x2) / 2, bias_p.y + 4.6)
from_channel("VBP", (x1 + x2) / 2, bias_p.y + 4.6)
biasn_y = bias_p.y + 2.0
via1(bias_p.strip(1), biasn_y)
via1(sink.strip(1), biasn_y)
box("m2", sink.strip(1) - 0.2, biasn_y - 0.2, bias_p.strip(1) + 0.2, biasn_y + 0.2)

# Join the sink's and the mirror's gates between them and take their sources to GND
box("gatpoly", sink.gate(0)[0], mirror.y + 2.0, sink.gate(0)[1], sink.y)
x = sum(sink.gate(0)) / 2
box("gatpoly", sink.gate(0)[0], sink.y + 2.0, sink.gate(0)[1], sink.y + 2.9)
poly_contact(x, sink.y + 2.6)
box("m1", x - 0.16, sink.y + 2.44, sink.strip(1) + 0.08, sink.y + 2.76)
box("m1", sink.strip(1) - 0.08, sink.y + 2.0, sink.strip(1) + 0.08, sink.y + 2.76)
box("m1", mirror.strip(1) - 0.08, vcasc_bar[0] + 0.05, mirror.strip(1) + 0.08, mirror.y)
box("m1", sink.strip(0) - 0.08, mirror.y, sink.strip(0) + 0.08, sink.y + 2.0)
tap(NMOS_X - 1.5, mirror.y, NMOS_X - 0.9, sink.y + 2.0)
box("psd", NMOS_X - 1.7, mirror.y - 0.2, NMOS_X - 0.7, sink.y + 2.2)
box("m1", NMOS_X - 1.5, sink.y + 0.8, sink.strip(0), sink.y + 1.2)
via1(sink.strip(0), mirror.y + 1.0)
box("m2", sink.strip(0) - 0.2, GND_Y - 0.12, sink.strip(0) + 0.2, mirror.y + 1.0)

# Place the gate resistor, IREF at its foot and VBP at its head
gate_resistor = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "10u"})
resistor_y = CASCODE_BOTTOM + 6.0
top.insert(db.DCellInstArray(gate_resistor.cell_index(), db.DTrans(0, False, RPPD_X, resistor_y)))
from_channel("VBP", RPPD_X + 0.5, resistor_y + 10.28, to_metal1=True)
box("m1", RPPD_X - 0.76, resistor_y - 0.43, RPPD_X + 0.98, resistor_y - 0.13)

# Place the cascodes, bottoms on the VCASC line
print("placing the cascodes and switches")
CASCODES = [("REFMID", "IREF", 20, 1, None), ("OFFSET", "DACOUT", 20, 1, None),
            ("SOURCE0", "COMMON0", 6, 1, 0),
            ("SOURCE1", "COMMON1", 12, 1, 1), ("SOURCE2", "COMMON2", 24, 1, 2),
            ("SOURCE3", "COMMON3", 48, 2, 3), ("SOURCE4", "COMMON4", 96, 4, 4),
            ("SOURCE5", "COMMON5", 192, 8, 5)]
COLUMN_GAP, TAP_GAP = 3.6, 1.6
column_x = bias_d.x + bias_d.width + COLUMN_GAP
tap_xs = [column_x - COLUMN_GAP / 2]
pair_x = []
for source, drain, w, ng, bit in CASCODES:
    finger = w / ng
    cascode = Device("pmosHV", w, 1.0, ng, column_x, CASCODE_BOTTOM)
    source_strips = list(range(0, ng + 1, 2))
    drain_strips = list(range(1, ng + 1, 2))
    strap(cascode, source_strips, CASCODE_BOTTOM + finger - 0.2)
    strap(cascode, drain_strips, CASCODE_BOTTOM + 0.2)
    from_channel(source, cascode.strip(source_strips[-1]), CASCODE_BOTTOM + finger - 0.2)
    cascode.join_gates(-1, vcasc_bar)
    for i in range(ng):
        poly_contact(sum(cascode.gate(i)) / 2, vcasc_y)
    drain_x = cascode.strip(drain_strips[-1])
    width = cascode.width

    # Take the reference's drain up to the IREF line, west to the gate resistor's foot
    if drain == "IREF":
        # Place the start-up clamp beside it, diode-tied to IREF, its source on REFMID
        clamp = Device("pmosHV", 4.0, 1.0, 1, column_x + cascode.width + 1.2, CASCODE_BOTTOM + 8.0)
        width = cascode.width + 1.2 + clamp.width
        x1, x2 = clamp.gate(0)
        box("gatpoly", x1, clamp.y + 4.0, x2, clamp.y + 4.9)
        poly_contact((x1 + x2) / 2, clamp.y + 4.6)
        box("m1", (x1 + x2) / 2, clamp.y + 4.44, clamp.strip(1) + 0.08, clamp.y + 4.76)
        box("m1", clamp.strip(1) - 0.08, clamp.y + 4.0, clamp.strip(1) + 0.08, clamp.y + 4.76)
        via1(drain_x, clamp.y + 1.0)
        via1(clamp.strip(1), clamp.y + 1.0)
        box("m2", drain_x, clamp.y + 0.8, clamp.strip(1), clamp.y + 1.2)
        via1(clamp.strip(0), clamp.y + 3.0)
        strap_y = CASCODE_BOTTOM + finger - 0.2
        box("m2", clamp.strip(0) - 0.2, clamp.y + 3.0, clamp.strip(0) + 0.2, strap_y + 0.2)
        box("m2", cascode.strip(0), strap_y - 0.2, clamp.strip(0) + 0.2, strap_y + 0.2)
        via2(drain_x, CASCODE_BOTTOM + 0.2)
        from_channel("IREF", RPPD_X - 0.6, resistor_y - 0.28, to_metal1=True, east=drain_x + 0.15)
        box("m3", drain_x - 0.15, CASCODE_BOTTOM + 0.2, drain_x + 0.15, channel_y["IREF"] + 0.2)
        via2(drain_x, channel_y["IREF"])
        label("m3", "IREF", drain_x, channel_y["IREF"] - 1.0)
        pair_x.append(drain_x)

    # Take the offset straight to the DACOUT line
    elif drain == "DACOUT":
        via2(drain_x, CASCODE_BOTTOM + 0.2)
        box("m3", drain_x - 0.15, DACOUT_Y - 0.2, drain_x + 0.15, CASCODE_BOTTOM + 0.2)
        via2(drain_x, DACOUT_Y, pads=False)
        box("m3", drain_x - 0.15, DACOUT_Y - 0.2, drain_x + 0.15, DACOUT_Y + 0.2)
        pair_x.append(drain_x)
    else:
        # Place the switch pair, sources facing each other across the well tap
        pair_ng = 2 if bit == 5 else 1
        height = 2 ** bit / pair_ng
        output = Device("pmosHV", 2 ** bit, 1.0, pair_ng, column_x, SWITCH_BOTTOM)
        tap_x = column_x + output.width + TAP_GAP / 2
        dump = Device("pmosHV", 2 ** bit, 2.0, pair_ng, column_x + output.width + TAP_GAP,
                      SWITCH_BOTTOM)
        width = max(width, output.width + TAP_GAP + dump.width)
        pair_top = SWITCH_BOTTOM + height
        join_y = (pair_top + 0.25, pair_top + 0.55)
        gate_bar = (pair_top + 0.9, pair_top + 1.3)
        tap(tap_x - 0.3, SWITCH_BOTTOM, tap_x + 0.3, pair_top)
        box("m1", tap_x - 0.3, pair_top, tap_x + 0.3, join_y[1])
        output_sources = list(range(1, pair_ng + 1, 2))
        dump_sources = list(range(0, pair_ng + 1, 2))
        for device, strips in ((output, output_sources), (dump, dump_sources)):
            for i in strips:
                box("m1", device.strip(i) - 0.08, pair_top, device.strip(i) + 0.08, join_y[1])
        box("m1", output.strip(output_sources[0]) - 0.08, join_y[0],
            dump.strip(dump_sources[-1]) + 0.08, join_y[1])
        for device, strips, line_y in ((output, range(0, pair_ng + 1, 2), DACOUT_Y),
                                       (dump, range(1, pair_ng + 1, 2), GND_Y)):
            for i in strips:
                via1(device.strip(i), line_y, upper_pad=False)
        for device, name in ((output, f"DB{bit}"), (dump, f"D{bit}")):
            device.join_gates(1, gate_bar)
            x = sum(device.gate(0)) / 2
            poly_contact(x, sum(gate_bar) / 2)
            label("m1", name, x, sum(gate_bar) / 2)
        pair_right = column_x + output.width + TAP_GAP + dump.width
        box("nwell", column_x - 0.8, SWITCH_BOTTOM - 0.8, pair_right + 0.8, gate_bar[1] + 0.8)

        # Bring the common node down from the cascode's drain strap to the join
        box("m2", drain_x - 0.2, sum(join_y) / 2 - 0.2, drain_x + 0.2, CASCODE_BOTTOM + 0.2)
        box("m2", min(drain_x, tap_x) - 0.2, sum(join_y) / 2 - 0.2, max(drain_x, tap_x) + 0.2,
            sum(join_y) / 2 + 0.2)
        via1(tap_x, sum(join_y) / 2)
        pair_x.append(pair_right)

    column_x += width + COLUMN_GAP
    tap_xs.append(column_x - COLUMN_GAP / 2)
cascode_right = column_x - COLUMN_GAP
box("m1", mirror.strip(1) - 0.08, vcasc_bar[0] + 0.05, cascode_right, vcasc_bar[1] - 0.05)

# Tie the cascode well to VDD
box("nwell", WELL_X, CASCODE_BOTTOM - 1.5, tap_xs[-1] + 1.2, vdd_line_y + 1.2)
for x in tap_xs:
    tap(x - 0.3, CASCODE_BOTTOM, x + 0.3, vdd_line_y)
box("m1", bias_d.strip(0) - 0.08, vdd_line_y - 0.3, tap_xs[-1] + 0.3, vdd_line_y + 0.3)
box("m1", tap_xs[0] - 0.3, vdd_line_y, tap_xs[0] + 0.3, ring_y1)

# Run the DACOUT and GND lines under the switches
box("m2", mirror.strip(0) - 0.2, DACOUT_Y - 0.12, pair_x[-1] + 0.2, DACOUT_Y + 0.12)
box("m2", mirror.strip(0) - 0.2, GND_Y - 0.12, pair_x[-1] + 0.2, GND_Y + 0.12)
label("m2", "DACOUT", pair_x[-1], DACOUT_Y)
label("m2", "GND", pair_x[-1], GND_Y)

# Cover every device in thick gate oxide
extent = top.dbbox()
box("tgo", extent.left - 1.0, extent.bottom - 1.0, extent.right + 1.0, extent.top + 1.0)

# Write the GDS
drawing.write(OUTPUT)
