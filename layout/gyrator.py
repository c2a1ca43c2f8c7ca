# Gyrator core: four Nauta units as one row of inverter columns on IHP SG13G2
# klayout -zz -r layout/gyrator.py (KLAYOUT_PATH pointing at the kit's klayout folder)

import os
import pya

OUT = "build/layout/gyrator.gds"

# ota pins of each unit on the gyrator's nets
UNITS = {
    1: dict(ip="an", inn="ap", op="xp", on="xn"),
    2: dict(ip="bp", inn="bn", op="xp", on="xn"),
    3: dict(ip="xp", inn="xn", op="ap", on="an"),
    4: dict(ip="xn", inn="xp", op="bp", on="bn"),
}

# inverters of a unit as (gate pin, drain pin, widened)
INVERTERS = [("ip", "op", False), ("inn", "on", False), ("on", "on", False),
             ("op", "on", True), ("on", "op", True), ("op", "op", False)]

# Every device is drawn as two halves, so each inverter type gets eight columns in the
# order ABCD DCBA and the four units share one centroid.
ORDER = [1, 2, 3, 4, 4, 3, 2, 1]

TRACKS = ["ap", "an", "bp", "bn", "xp", "xn"]

PITCH = 3.5          # column pitch
# The PCells with l = 1u put their fingers at 0.34 + 1.38 k and their first drain strip
# at 1.53, in the PMOS (ng = 2, 3.06 wide) and the NMOS (ng = 1) alike, so one gate
# wire and one drain wire serve the PMOS and the NMOS of a column.
GATE_X = 0.84
DRAIN_X = 1.53
N_TOP = -7.5         # top of the NMOS active, PMOS active starts at 0
RAIL_VT = (4.9, 5.9)
RAIL_VSS = (-12.2, -11.2)
TRACK_Y0 = -1.4
TRACK_STEP = 0.9
WIRE = 0.3

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("gyrator")


def layer(number, datatype=0):
    return ly.layer(number, datatype)


POLY, CONT, M1, VIA1, M2 = layer(5), layer(6), layer(8), layer(19), layer(10)
PSD, NWELL, TGO = layer(14), layer(31), layer(44)
M1_PIN, M1_TEXT, M2_PIN, M2_TEXT = layer(8, 2), layer(8, 25), layer(10, 2), layer(10, 25)


def box(lay, x1, y1, x2, y2):
    top.shapes(lay).insert(pya.DBox(x1, y1, x2, y2))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contact(x, y):
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def track_y(net):
    return TRACK_Y0 - TRACK_STEP * TRACKS.index(net)


# PCells, created one at a time and reused
cells = {}
for wide in (False, True):
    cells["p", wide] = ly.create_cell("pmosHV", "SG13_dev", {
        "w": "7.65u" if wide else "7.5u", "l": "1u", "ng": "2"})
    cells["n", wide] = ly.create_cell("nmosHV", "SG13_dev", {
        "w": "2.55u" if wide else "2.5u", "l": "1u", "ng": "1"})

columns = [None]
for gate_pin, drain_pin, wide in INVERTERS:
    for unit in ORDER:
        nets = UNITS[unit]
        columns.append((nets[gate_pin], nets[drain_pin], wide))
columns.append(None)

# row extent: a 1 um margin around the outer columns
left = -1.0
right = PITCH * (len(columns) - 1) + 3.06 + 1.0

for index, column in enumerate(columns):
    x = PITCH * index
    wide = bool(column and column[2])
    p_height = 3.825 if wide else 3.75
    n_height = 2.55 if wide else 2.5
    n_bottom = N_TOP - n_height
    place(cells["p", wide], x, 0)
    place(cells["n", wide], x, n_bottom)

    # PMOS fingers joined by a poly bar below the active, NMOS finger extended above it
    box(POLY, x + 0.34, -0.68, x + 2.72, -0.18)
    box(POLY, x + 0.34, N_TOP + 0.18, x + 1.34, N_TOP + 0.68)
    contact(x + GATE_X, -0.43)
    contact(x + GATE_X, N_TOP + 0.43)

    # sources to the rails
    for source_x in (0.07, 2.83):
        box(M1, x + source_x, p_height - 0.1, x + source_x + 0.16, RAIL_VT[0])
    box(M1, x + 0.07, RAIL_VSS[1], x + 0.23, n_bottom + 0.1)

    if column is None:
        # Row-end dummies: gate and drain on the source rail, so LVS drops them as shorted.
        box(M1, x + 0.07, -0.58, x + 0.23, 0.1)
        box(M1, x + 0.07, -0.58, x + GATE_X + 0.15, -0.28)
        box(M1, x + 1.45, p_height - 0.1, x + 1.61, RAIL_VT[0])
        box(M1, x + 0.07, N_TOP - 0.1, x + 0.23, N_TOP + 0.58)
        box(M1, x + 0.07, N_TOP + 0.28, x + GATE_X + 0.15, N_TOP + 0.58)
        box(M1, x + 1.45, RAIL_VSS[1], x + 1.61, n_bottom + 0.1)
        continue

    # gate and drain wires down the column, each with one via to its track
    gate_net, drain_net, _ = column
    gate_x, drain_x = x + GATE_X, x + DRAIN_X
    box(M1, gate_x - WIRE / 2, N_TOP + 0.28, gate_x + WIRE / 2, -0.28)
    box(M1, drain_x - WIRE / 2, N_TOP - 0.3, drain_x + WIRE / 2, 0.3)
    via1(gate_x, track_y(gate_net))
    via1(drain_x, track_y(drain_net))

# tracks of the six signal nets, labelled at the left end
for net in TRACKS:
    y = track_y(net)
    box(M2, left, y - 0.2, right, y + 0.2)
    box(M2_PIN, left, y - 0.2, left + 1, y + 0.2)
    for text_layer in (M2_PIN, M2_TEXT):
        top.shapes(text_layer).insert(pya.DText(net, left + 0.5, y))

# rails with their ties underneath
tap_length = "%gu" % (right - left - 1.0)
ntap = ly.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": tap_length})
ptap = ly.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": tap_length})
# the tap PCells draw vertical strips, so they are turned onto the rails
for tap, rail in ((ntap, RAIL_VT), (ptap, RAIL_VSS)):
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(1, False, right - 0.5, rail[0])))
for net, rail in (("vt", RAIL_VT), ("vss", RAIL_VSS)):
    box(M1, left, rail[0], right, rail[1])
    box(M1_PIN, left, rail[0], left + 1, rail[1])
    for text_layer in (M1_PIN, M1_TEXT):
        top.shapes(text_layer).insert(pya.DText(net, left + 0.5, (rail[0] + rail[1]) / 2))

# Wells, implant and thick oxide as single shapes over the rows, because the PCells' own
# are spaced too closely between columns. The taps stay outside the thick oxide, where
# the extraction recognizes them.
box(NWELL, left, -0.7, right, RAIL_VT[1] + 0.7)
box(PSD, -0.2, -0.4, right - 0.8, 4.25)
box(TGO, -0.7, N_TOP - 3.15, right - 0.7, 4.4)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print("wrote %s, %.1f x %.1f um" % (OUT, right - left, RAIL_VT[1] + 0.7 - RAIL_VSS[0]))
