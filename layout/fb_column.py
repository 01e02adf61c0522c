"""Draw the column periphery: fb_sa, the column slice fb_column and the replica slice fb_column_replica."""
import os
import sys

import klayout.db as db

# GDS layers (sg13g2.map)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

# column pitch (um); every cell is drawn for column 0, BL on the left
W = 4.40
MID = W / 2

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pin_layer = {name: layout.layer(*number) for name, number in PINS.items()}
text_layer = {name: layout.layer(*number) for name, number in TEXTS.items()}


def um(value):
    return int(round(value * 1000))


def rectangle(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(rectangle(x1, y1, x2, y2))


def both(cell, name, x1, y1, x2, y2):
    """A box and its mirror image about the cell's centre line."""
    box(cell, name, x1, y1, x2, y2)
    box(cell, name, W - x1, y1, W - x2, y2)


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x, y):
    square(cell, "Cont", x, y, 0.16)


def via1(cell, x, y):
    square(cell, "Via1", x, y, 0.19)


def via2(cell, x, y):
    square(cell, "Via2", x, y, 0.19)


def via3(cell, x, y):
    square(cell, "Via3", x, y, 0.19)


def pin(cell, name, text, x1, y1, x2, y2):
    cell.shapes(pin_layer[name]).insert(rectangle(x1, y1, x2, y2))
    centre = db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))
    cell.shapes(text_layer[name]).insert(db.Text(text, centre))


def contacts_along_y(cell, x, y1, y2, pitch=0.34):
    """Contacts centred between y1 and y2 (centres), as many as fit at the pitch."""
    count = int(round(abs(y2 - y1) / pitch)) + 1
    top = max(y1, y2)
    for index in range(count):
        contact(cell, x, top - index * pitch)


def tie_row(cell, y_top, inset):
    """A tie strip 0.30 tall with contacts every 0.5 um, under a rail drawn by the caller.

    The strip stops short of the cell edges, so a neighbour's strip is an active space away.
    """
    box(cell, "Activ", inset, y_top, W - inset, y_top - 0.30)
    for index in range(9):
        x = 0.20 + 0.50 * index
        if inset + 0.07 <= x - 0.08 and x + 0.08 <= W - inset - 0.07:
            contact(cell, x, y_top - 0.15)


# ------------------------------------------------------------------------------------------------
# sense amplifier
# ------------------------------------------------------------------------------------------------
# P band at the top (output PMOS, then isolation and PMOS pair in one row), N band below. Each
# NMOS of the pair is two 2 um fingers in a common-centroid ABBA: A B in the upper row, B A in
# the lower, the tail row between the halves. The dummy gates at the row ends stand on field
# oxide, so they extract as nothing. Every device is the mirror image of its partner about
# x = 2.2, with BL and SBL on the left; the two crossings of the latch nodes mirror each other.

SA = {
    "x_bl": 1.09,          # BL and BLB stubs (the slice's bitline tracks join them)
    "x_q": 0.27,           # output tracks to the bottom edge
    "x_iso": 0.68,         # ISO stacks
    "w_iso": 0.50,         # isolation width; up to 0.75 fits by growing the P row's narrow strip down
    "y_iso": -1.51,
    "y_sae": -5.82,
    "y_vdd": (-0.20, -0.58),
    "y_vss": (-10.345, -10.645),
    "y_psd": (-10.27, -10.63),   # substrate tie implant
    "height": 10.80,
}


def draw_sa():
    cell = layout.create_cell("fb_sa")
    top_row = (-3.31, -5.31)
    bottom_row = (-7.33, -9.33)

    # P band: well, tie and VDD rail
    box(cell, "NWell", 0.0, 0.0, W, -2.87)
    tie_row(cell, -0.24, 0.24)
    box(cell, "Metal1", 0.0, SA["y_vdd"][0], W, SA["y_vdd"][1])
    box(cell, "pSD", 0.20, -0.57, W - 0.20, -2.78)

    # output PMOS: Q, gate SBLB, VDD, gate SBL, QB
    box(cell, "Activ", 1.54, -0.87, 2.86, -1.27)
    for x in (1.69, MID, W - 1.69):
        contact(cell, x, -1.07)

    # isolation and PMOS pair: BL, ISO, SBL, gate SBLB, VDD, gate SBL, SBLB, ISO, BLB
    y_iso_bottom = -1.73 - SA["w_iso"]
    y_bl = (-1.73 + y_iso_bottom) / 2
    box(cell, "Activ", 1.00, -1.73, 3.40, y_iso_bottom)
    box(cell, "Activ", 1.54, -1.48, 2.86, -2.48)
    for x in (1.69, MID, W - 1.69):
        contact(cell, x, -1.81)
        contact(cell, x, -2.15)
    contact(cell, 1.15, y_bl)
    contact(cell, W - 1.15, y_bl)

    # PMOS pair and output gates, continuing down as the NMOS pair's top-row gates; they widen
    # in two steps to stay clear of the isolation gates
    both(cell, "GatPoly", 1.88, -0.69, 2.01, -2.55)
    both(cell, "GatPoly", 1.71, -2.55, 2.01, -2.85)
    both(cell, "GatPoly", 1.61, -2.85, 2.01, top_row[1] - 0.18)

    # isolation gates with their pads above the row
    both(cell, "GatPoly", 1.34, y_iso_bottom - 0.18, 1.47, -1.36)
    both(cell, "GatPoly", 1.10, -1.36, 1.47, -1.66)
    contact(cell, 1.25, SA["y_iso"])
    contact(cell, W - 1.25, SA["y_iso"])

    # VDD to the rail
    box(cell, "Metal1", MID - 0.08, SA["y_vdd"][1], MID + 0.08, -2.28)

    # outputs out to their tracks
    both(cell, "Metal1", SA["x_q"] - 0.145, -0.965, 1.82, -1.175)
    via1(cell, SA["x_q"], -1.07)
    via1(cell, W - SA["x_q"], -1.07)

    # bitlines up to the top edge
    both(cell, "Metal1", 0.985, y_bl + 0.18, 1.245, y_bl - 0.18)
    via1(cell, SA["x_bl"], y_bl)
    via1(cell, W - SA["x_bl"], y_bl)
    both(cell, "Metal2", SA["x_bl"] - 0.10, 0.0, SA["x_bl"] + 0.10, y_bl - 0.145)

    # ISO: contact, M1 out to the stack, M3 between the two stacks
    both(cell, "Metal1", SA["x_iso"] - 0.145, SA["y_iso"] - 0.105, 1.38, SA["y_iso"] + 0.105)
    for x in (SA["x_iso"], W - SA["x_iso"]):
        via1(cell, x, SA["y_iso"])
        box(cell, "Metal2", x - 0.10, SA["y_iso"] - 0.145, x + 0.10, SA["y_iso"] + 0.575)
        via2(cell, x, SA["y_iso"])
    box(cell, "Metal3", 0.53, SA["y_iso"] - 0.10, W - 0.53, SA["y_iso"] + 0.10)

    # SBL and SBLB contacts of the P row
    both(cell, "Metal1", 1.585, -1.68, 1.795, -2.295)

    # crossing: SBLB on the upper line, SBL on the lower; each pair gate runs under the other line
    y_upper, y_lower = -2.70, -3.09
    contact(cell, 1.86, y_upper)                 # top-row A gate, SBLB
    contact(cell, W - 1.86, y_lower)             # top-row B gate, SBL
    both(cell, "GatPoly", 0.76, y_lower + 0.15, 1.16, top_row[1] - 0.18)  # dummy gates
    box(cell, "GatPoly", 3.24, y_upper + 0.15, 3.64, y_lower)             # right dummy reaches the upper line
    contact(cell, 0.96, y_lower)                 # left dummy, SBL
    contact(cell, 3.44, y_upper)                 # right dummy, SBLB
    box(cell, "Metal1", 0.535, y_upper + 0.105, 3.57, y_upper - 0.105)
    box(cell, "Metal1", 0.83, y_lower + 0.105, W - 0.535, y_lower - 0.105)

    # P-row diffusions down to the top row's plates in Metal2
    for x, y_line in ((1.69, y_lower), (W - 1.69, y_upper)):
        for y in (-2.15, y_line, -3.60):
            via1(cell, x, y)
        box(cell, "Metal2", x - 0.10, -2.005, x + 0.10, -3.745)
    both(cell, "Metal1", 1.585, -3.455, 1.795, -3.745)

    # NMOS rows: dummy | drain | gate | tail | gate | drain | dummy
    for row in (top_row, bottom_row):
        y_top, y_bottom = row
        box(cell, "Activ", 1.23, y_top, W - 1.23, y_bottom)
        centre = (y_top + y_bottom) / 2
        for x in (1.42, W - 1.42):
            contacts_along_y(cell, x, centre + 0.68, centre - 0.68)
        both(cell, "Metal1", 0.51, y_top - 0.19, 1.60, y_bottom + 0.19)

    # tail region: the rows' tail diffusions run down through the tail row as one strip
    box(cell, "Activ", 2.08, top_row[1], 2.32, bottom_row[0])

    # tail row: Q | gate SBLB | VSS | SAE | TAIL | SAE | VSS | gate SBL | QB
    y_tail = -6.415
    box(cell, "Activ", 0.95, y_tail + 0.30, W - 0.95, y_tail - 0.30)
    box(cell, "Activ", 1.49, y_tail + 0.375, W - 1.49, y_tail - 0.375)
    for x in (1.10, 1.65, W - 1.65, W - 1.10):
        contact(cell, x, y_tail)

    # tail-row gates and their pads above the row
    y_pad = SA["y_sae"]
    both(cell, "GatPoly", 1.29, y_pad, 1.42, y_tail - 0.48)
    both(cell, "GatPoly", 1.20, y_pad + 0.15, 1.50, y_pad - 0.15)
    both(cell, "GatPoly", 1.88, y_pad, 2.01, y_tail - 0.555)
    both(cell, "GatPoly", 1.71, y_pad + 0.15, 2.01, y_pad - 0.15)
    for x in (1.35, 1.86):
        contact(cell, x, y_pad)
        contact(cell, W - x, y_pad)

    # output gates to the SBL and SBLB links, SAE up to Metal3
    both(cell, "Metal1", SA["x_iso"] - 0.145, y_pad + 0.105, 1.48, y_pad - 0.105)
    both(cell, "Metal1", 1.73, y_pad + 0.175, 1.99, y_pad - 0.175)
    for x in (1.86, W - 1.86):
        via1(cell, x, y_pad)
        box(cell, "Metal2", x - 0.10, y_pad - 0.145, x + 0.10, y_pad + 0.575)
        via2(cell, x, y_pad)
    box(cell, "Metal3", 0.53, y_pad - 0.10, W - 0.53, y_pad + 0.10)

    # outputs and VSS in the tail row
    both(cell, "Metal1", SA["x_q"] - 0.145, y_tail + 0.105, 1.23, y_tail - 0.105)
    via1(cell, SA["x_q"], y_tail)
    via1(cell, W - SA["x_q"], y_tail)
    box(cell, "Metal1", 1.52, y_tail + 0.105, W - 1.52, y_tail - 0.105)
    via1(cell, MID, y_tail)

    # links from the upper crossing down to the lower one, each landing on its bottom-row plate:
    # SBLB on the left, SBL on the right, both the same length
    y_upper2, y_lower2 = bottom_row[1] - 0.22, bottom_row[1] - 0.61
    for x, y_line, y_line2 in ((SA["x_iso"], y_upper, y_upper2), (W - SA["x_iso"], y_lower, y_lower2)):
        for y in (y_line, y_pad, -7.65, y_line2):
            via1(cell, x, y)
        box(cell, "Metal2", x - 0.10, y_upper + 0.145, x + 0.10, y_lower2 - 0.145)

    # bottom-row gates down to the second crossing, which mirrors the first
    box(cell, "GatPoly", 1.61, bottom_row[0] + 0.18, 2.01, y_lower2 - 0.15)         # B gate, SBL
    box(cell, "GatPoly", W - 1.61, bottom_row[0] + 0.18, W - 2.01, y_lower2 - 0.15)  # A gate, SBLB
    box(cell, "GatPoly", 0.76, bottom_row[0] + 0.18, 1.16, y_upper2 - 0.15)         # dummy, SBLB
    box(cell, "GatPoly", W - 0.76, bottom_row[0] + 0.18, W - 1.16, y_lower2 - 0.15)  # dummy, SBL
    contact(cell, 1.86, y_lower2)
    contact(cell, W - 1.86, y_upper2)
    contact(cell, 0.96, y_upper2)
    contact(cell, W - 0.96, y_lower2)
    box(cell, "Metal1", SA["x_iso"] - 0.145, y_upper2 + 0.105, W - 1.73, y_upper2 - 0.105)
    box(cell, "Metal1", 1.73, y_lower2 + 0.105, W - SA["x_iso"] + 0.145, y_lower2 - 0.105)

    # VSS from the tail row down to the bottom rail
    y_rail = sum(SA["y_vss"]) / 2
    box(cell, "Metal2", MID - 0.10, y_tail + 0.145, MID + 0.10, y_rail - 0.145)
    via1(cell, MID, y_rail)

    # substrate tie and VSS rail
    box(cell, "pSD", 0.0, SA["y_psd"][0], W, SA["y_psd"][1])
    tie_row(cell, SA["y_vss"][1] + 0.345, 0.105)
    box(cell, "Metal1", 0.0, SA["y_vss"][0], W, SA["y_vss"][1])

    # outputs to the bottom edge
    for x in (SA["x_q"], W - SA["x_q"]):
        box(cell, "Metal2", x - 0.10, -0.925, x + 0.10, -SA["height"])

    # ports
    y_bottom = -SA["height"]
    pin(cell, "Metal2", "BL", SA["x_bl"] - 0.10, -0.40, SA["x_bl"] + 0.10, 0.0)
    pin(cell, "Metal2", "BLB", W - SA["x_bl"] - 0.10, -0.40, W - SA["x_bl"] + 0.10, 0.0)
    pin(cell, "Metal2", "Q", SA["x_q"] - 0.10, y_bottom, SA["x_q"] + 0.10, y_bottom + 0.40)
    pin(cell, "Metal2", "QB", W - SA["x_q"] - 0.10, y_bottom, W - SA["x_q"] + 0.10, y_bottom + 0.40)
    pin(cell, "Metal3", "ISO", 0.53, SA["y_iso"] - 0.10, 0.93, SA["y_iso"] + 0.10)
    pin(cell, "Metal3", "SAE", 0.53, y_pad - 0.10, 0.93, y_pad + 0.10)
    pin(cell, "Metal1", "VDD", 0.0, SA["y_vdd"][0], 0.40, SA["y_vdd"][1])
    pin(cell, "Metal1", "VSS", 0.0, SA["y_vss"][0], 0.40, SA["y_vss"][1])
    return cell


# ------------------------------------------------------------------------------------------------
# column and replica slices
# ------------------------------------------------------------------------------------------------
# Write driver (no well) under the array, then the precharge in a well that runs on into the sense
# amplifier's. The data inverter sits at the left: its NMOS beside the driver, its PMOS at the
# left end of the precharge row, one poly line for D. D arrives from the bottom edge in Metal4.
# The replica slice draws the same devices with WEN, D, ISO and SAE at VSS, BLB at VDD and the
# driver's RBL-side diffusion at VSS, and the RBL detector at the right: its NMOS beside the
# driver, its PMOS at the right end of the row.

Y_SA = -4.76              # the sense amplifier's top edge
Y_DRIVER = -1.73          # centre of the write-driver row
Y_PRECHARGE = -4.12       # centre of the precharge row
Y_WEN = -1.01
Y_PCHB = -4.60            # PCHB line; its poly contact sits 0.04 higher
Y_VDD = Y_SA + sum(SA["y_vdd"]) / 2
X_VDD = 1.50
X_D = 2.90                # D pin on the bottom edge
X_DET = X_D               # DET pin on the replica's bottom edge
HEIGHT = -Y_SA + SA["height"]
REPLICA_REACH = 0.10      # the replica sits this far right of column 15's edge


def draw_top_tracks(cell, replica):
    """The array's Metal2 tracks at the top edge: VSS on the edges, the bitlines jogged in to the
    sense amplifier's stubs, VDD down to its rail."""
    x_bl = SA["x_bl"]
    edges = (W,) if replica else (0.0, W)
    for x in edges:
        box(cell, "Metal2", x - 0.10, 0.0, x + 0.10, -1.725)
        via1(cell, x, -0.495)
    box(cell, "Metal1", -0.145, -0.35, W + 0.145, -0.64)

    # substrate ties under the rail, clear of the driver's gates
    both(cell, "pSD", 0.25, -0.35, 0.99, -0.71)
    both(cell, "Activ", 0.30, -0.38, 0.94, -0.68)
    for x in (0.45, 0.79):
        contact(cell, x, -0.53)
        contact(cell, W - x, -0.53)

    both(cell, "Metal2", 0.32, 0.0, 0.52, -0.30)
    both(cell, "Metal2", 0.32, -0.10, x_bl + 0.10, -0.30)
    box(cell, "Metal2", x_bl - 0.10, -0.10, x_bl + 0.10, Y_SA)
    if replica:
        # BLB is VDD: the jog joins the VDD track, and the track stops at the driver
        box(cell, "Metal2", W - X_VDD - 0.10, -0.10, W - x_bl, -0.30)
        box(cell, "Metal2", W - x_bl - 0.10, -0.10, W - x_bl + 0.10, Y_DRIVER - 0.145)
    else:
        box(cell, "Metal2", W - x_bl - 0.10, -0.10, W - x_bl + 0.10, Y_SA)

    for x in (X_VDD, W - X_VDD):
        box(cell, "Metal2", x - 0.10, 0.0, x + 0.10, Y_VDD - 0.145)
        via1(cell, x, Y_VDD)


def draw_driver(cell, replica):
    """Write driver: BL | WEN | NBL | DB | VSS | D | NBLB | WEN | BLB, with 1 um WEN devices and
    2.4 um data devices."""
    y = Y_DRIVER
    box(cell, "Activ", 1.11, y + 0.50, W - 1.11, y - 0.50)
    box(cell, "Activ", 1.65, y + 1.20, W - 1.65, y - 1.20)

    # WEN gates with pads above the bitline diffusions
    both(cell, "GatPoly", 1.45, y - 0.68, 1.58, y + 0.87)
    both(cell, "GatPoly", 1.28, y + 0.57, 1.58, y + 0.87)
    contact(cell, 1.43, Y_WEN)
    contact(cell, W - 1.43, Y_WEN)
    both(cell, "Metal1", 0.525, Y_WEN + 0.105, 1.56, Y_WEN - 0.105)
    if replica:
        both(cell, "Metal1", 0.525, -0.64, 0.725, Y_WEN)
    else:
        for x in (0.67, W - 0.67):
            via1(cell, x, Y_WEN)
            box(cell, "Metal2", x - 0.10, Y_WEN + 0.36, x + 0.10, Y_WEN - 0.36)
            via2(cell, x, Y_WEN)

    # data gates with pads below the row; D runs on down to the inverter
    box(cell, "GatPoly", 1.88, y + 1.38, 2.01, -3.30)
    box(cell, "GatPoly", 1.795, -3.00, 2.095, -3.30)
    box(cell, "GatPoly", 2.39, y + 1.38, 2.52, -3.61)
    box(cell, "GatPoly", 2.305, -3.00, 2.605, -3.30)
    contact(cell, 1.945, -3.15)
    contact(cell, 2.455, -3.15)

    # bitline contacts to the jogged tracks
    # In the replica the RBL side goes to VSS (WEN's tie) instead: the detector's gate on RBL
    # takes the place of that junction, so C_RBL keeps tracking C_BL.
    for x in (1.26, W - 1.26):
        contact(cell, x, y + 0.17)
        contact(cell, x, y - 0.17)
    both(cell, "Metal1", 0.985, y + 0.30, 1.39, y - 0.30)
    if replica:
        box(cell, "Metal1", 0.985, y + 0.30, 1.39, Y_WEN - 0.105)
    else:
        via1(cell, SA["x_bl"], y)
    via1(cell, W - SA["x_bl"], y)

    # VSS up to the rail; in the replica it also holds D low
    for index in range(6):
        contact(cell, MID, y + 1.02 - 0.34 * index)
    if replica:
        box(cell, "Metal1", MID - 0.08, -0.64, MID + 0.08, -2.75)
        box(cell, "Metal1", MID - 0.08, -2.55, 2.535, -2.75)
        box(cell, "Metal1", 2.375, -2.55, 2.535, -3.28)
    else:
        box(cell, "Metal1", MID - 0.08, -0.64, MID + 0.08, y - 0.81)


def draw_inverter_and_precharge(cell, replica):
    """Data inverter on the left; precharge VDD | BL | BLB | VDD with the equaliser between the bitlines."""
    # NMOS: VSS above, D, DB below
    box(cell, "Activ", 0.35, -1.43, 0.65, -2.24)
    box(cell, "GatPoly", 0.17, -1.77, 1.03, -1.90)
    contact(cell, 0.50, -1.58)
    contact(cell, 0.50, -2.09)
    if replica:
        # No VSS track on the replica's left edge (column 15's serves the array there), so VSS
        # reaches the source through the WEN tie.
        box(cell, "Metal1", 0.37, -1.475, 0.725, -1.685)
        box(cell, "Metal1", 0.525, Y_WEN, 0.725, -1.475)
    else:
        box(cell, "Metal1", -0.145, -1.475, 0.63, -1.685)
        via1(cell, 0.0, -1.58)

    # D: one poly line from the driver's pad round to both inverter gates
    box(cell, "GatPoly", 0.90, -1.77, 1.03, Y_PRECHARGE - 0.405)
    box(cell, "GatPoly", 0.90, -3.48, 2.52, -3.61)

    # DB to the driver's pad and down to the PMOS drain
    box(cell, "Metal1", 0.42, -1.96, 0.58, -3.255)
    box(cell, "Metal1", 0.155, -3.045, 2.075, -3.255)
    box(cell, "Metal1", 0.63, -3.045, 0.79, Y_PRECHARGE - 0.13)

    # In a column, D is drawn as the mirror image of DB and of its own poly on the left, so BLB
    # sees the same data wiring as BL. Both are steady through a read.
    if not replica:
        box(cell, "GatPoly", W - 1.03, -1.77, W - 0.90, -3.48)
        box(cell, "GatPoly", 2.39, -3.48, W - 0.90, -3.61)
        box(cell, "Metal1", W - 0.58, -1.96, W - 0.42, -3.255)
        box(cell, "Metal1", W - 2.075, -3.045, W - 0.155, -3.255)
        box(cell, "Metal1", W - 0.79, -3.045, W - 0.63, Y_PRECHARGE - 0.13)
        box(cell, "Metal1", W - 0.63, -1.475, W + 0.145, -1.685)
        via1(cell, W, -1.58)

    # well, implant and the row: DB | D | VDD | PBL | BL | PEQ | BLB | PBLB | VDD
    y = Y_PRECHARGE
    box(cell, "NWell", 0.0, -3.24, W, Y_SA)
    if replica:
        box(cell, "pSD", 0.30, y + 0.60, 4.32, y - 0.60)
    else:
        box(cell, "pSD", 0.30, y + 0.53, 3.40, y - 0.53)
    box(cell, "Activ", 0.56, y + 0.225, 1.30, y - 0.225)
    box(cell, "Activ", 0.56, y + 0.15, W - 1.285, y - 0.15)
    for x in (0.71, 1.435, 1.945, W - 1.945, W - 1.435):
        contact(cell, x, y)

    # PCHB gates joined below the row
    for x in (1.625, MID - 0.065, W - 1.755):
        box(cell, "GatPoly", x, y + 0.33, x + 0.13, y - 0.22)
    box(cell, "GatPoly", 1.625, y - 0.22, W - 1.625, Y_PCHB - 0.11)
    contact(cell, MID, Y_PCHB + 0.04)
    box(cell, "Metal1", MID - 0.13, Y_PCHB + 0.17, MID + 0.13, Y_PCHB - 0.18)
    via1(cell, MID, Y_PCHB)
    box(cell, "Metal2", MID - 0.10, Y_PCHB + 0.36, MID + 0.10, Y_PCHB - 0.36)
    via2(cell, MID, Y_PCHB)

    # VDD to the tracks, bitlines up and over to the jogged tracks
    both(cell, "Metal1", 1.345, y + 0.175, 1.605, y - 0.175)
    via1(cell, X_VDD, y)
    via1(cell, W - X_VDD, y)
    both(cell, "Metal1", 1.865, -3.475, 2.025, y - 0.13)
    box(cell, "Metal1", 0.985, -3.475, 2.025, -3.685)
    box(cell, "Metal1", 0.985, -3.435, 1.195, -3.725)
    via1(cell, SA["x_bl"], -3.58)
    if replica:
        # BLB is VDD here: straight down to the VDD pad
        box(cell, "Metal1", 2.375, -3.475, W - 1.345, -3.685)
        box(cell, "Metal1", W - 1.605, -3.475, W - 1.345, y)
    else:
        box(cell, "Metal1", 2.375, -3.475, W - 0.985, -3.685)
        box(cell, "Metal1", W - 1.195, -3.435, W - 0.985, -3.725)
        via1(cell, W - SA["x_bl"], -3.58)


def draw_d_input(cell):
    """D from its bottom pin up in Metal4 at the slice's right, clear of the BLB track."""
    down_to_pin(cell, W - 0.30, -3.15, X_D)


def down_to_pin(cell, x, y, x_pin):
    """From Metal1 at (x, y) up to Metal4, down the slice, over to x_pin and to its bottom pin."""
    via1(cell, x, y)
    box(cell, "Metal2", x - 0.10, y + 0.36, x + 0.10, y - 0.36)
    via2(cell, x, y)
    box(cell, "Metal3", x - 0.10, y + 0.36, x + 0.10, y - 0.36)
    via3(cell, x, y)
    y_pin = -HEIGHT + 0.22
    box(cell, "Metal4", x - 0.10, y + 0.145, x + 0.10, y_pin - 0.10)
    box(cell, "Metal4", x_pin - 0.145, y_pin + 0.10, x + 0.10, y_pin - 0.10)
    bottom_pin(cell, x_pin, y_pin)


def bottom_pin(cell, x, y_pin):
    """A Metal4 end down to a Metal2 pin on the bottom edge."""
    via3(cell, x, y_pin)
    box(cell, "Metal3", x - 0.10, y_pin - 0.145, x + 0.10, y_pin + 0.575)
    via2(cell, x, y_pin)
    box(cell, "Metal2", x - 0.10, y_pin + 0.53, x + 0.10, -HEIGHT)


def draw_detector(cell):
    """RBL detector: NMOS beside the driver's BLB end, the 1.2 um PMOS as two fingers at the right end
    of the precharge row, RBL over in Metal3, DET down in Metal4."""
    # NMOS: VSS above, RBL, DET below
    box(cell, "Activ", W - 0.65, -1.43, W - 0.35, -2.24)
    box(cell, "GatPoly", W - 1.03, -1.77, W - 0.17, -1.90)
    contact(cell, W - 0.50, -1.58)
    contact(cell, W - 0.50, -2.09)
    box(cell, "Metal1", W - 0.63, -1.475, W + 0.145, -1.685)
    via1(cell, W, -1.58)

    # PMOS: VDD (the precharge's) | RBL | DET | RBL | VDD
    y = Y_PRECHARGE
    box(cell, "Activ", 2.845, y + 0.30, 4.135, y - 0.30)
    for x in (3.155, 3.665):
        box(cell, "GatPoly", x, -3.62, x + 0.13, y - 0.48)
    box(cell, "GatPoly", 3.155, -3.62, 3.795, -3.75)
    contact(cell, 3.475, y)
    contact(cell, 3.985, y)
    box(cell, "Metal1", 3.905, y + 0.13, 4.065, Y_VDD)

    # The last finger is 0.045 um too close to the slice edge for the well's enclosure, and nothing
    # lies to the replica's right, so its well reaches 0.05 um past the edge there.
    box(cell, "NWell", W, -3.24, W + 0.05, Y_SA)

    # RBL: from the NMOS gate down to the PMOS gates, contacted halfway, taken over from the
    # RBL track in Metal3
    x_rbl, y_rbl = W - 0.965, -2.60
    box(cell, "GatPoly", W - 1.03, -1.77, W - 0.90, -3.62)
    box(cell, "GatPoly", x_rbl - 0.15, y_rbl + 0.15, x_rbl + 0.15, y_rbl - 0.15)
    contact(cell, x_rbl, y_rbl)
    box(cell, "Metal1", x_rbl - 0.105, y_rbl + 0.22, x_rbl + 0.105, y_rbl - 0.22)
    via1(cell, x_rbl, y_rbl)
    via2(cell, x_rbl, y_rbl)
    via2(cell, SA["x_bl"], y_rbl)
    box(cell, "Metal2", x_rbl - 0.10, y_rbl + 0.36, x_rbl + 0.10, y_rbl - 0.36)
    box(cell, "Metal3", SA["x_bl"] - 0.145, y_rbl + 0.10, x_rbl + 0.145, y_rbl - 0.10)

    # DET: PMOS drain up and over to the NMOS drain, then down in Metal4
    x_stack, y_stack = W - 0.50, -2.45
    box(cell, "Metal1", 3.395, y + 0.13, 3.66, y - 0.13)
    box(cell, "Metal1", 3.50, -3.00, 3.66, y - 0.13)
    box(cell, "Metal1", 3.50, -3.00, W - 0.42, -3.20)
    box(cell, "Metal1", W - 0.58, -1.96, W - 0.42, -3.20)
    box(cell, "Metal1", x_stack - 0.105, y_stack + 0.145, x_stack + 0.105, y_stack - 0.145)
    down_to_pin(cell, x_stack, y_stack, X_DET)


def draw_vss_strap(cell, replica):
    """Metal4 from the top VSS rail to the sense amplifier's VSS track, so the driver's substrate and
    the sense amplifier's are one net in metal, not only through the substrate. In the replica it
    also holds the sense amplifier's ISO and SAE low."""
    y_top, y_bottom = -0.495, Y_SA - 7.00
    box(cell, "Metal2", MID - 0.10, -0.35, MID + 0.10, -1.07)
    via1(cell, MID, y_top)
    via2(cell, MID, y_top)
    box(cell, "Metal3", MID - 0.21, -0.35, MID + 0.21, -0.70)
    via3(cell, MID, y_top)
    box(cell, "Metal4", MID - 0.10, y_top + 0.145, MID + 0.10, y_bottom - 0.145)
    via3(cell, MID, y_bottom)
    box(cell, "Metal3", MID - 0.10, y_bottom + 0.36, MID + 0.10, y_bottom - 0.36)
    via2(cell, MID, y_bottom)
    if replica:
        for y in (Y_SA + SA["y_iso"], Y_SA + SA["y_sae"]):
            via3(cell, MID, y)


def draw_lines(cell, names, x_left=0.0):
    """Horizontal Metal3 lines across the slice, with their pins at the left edge."""
    heights = {"WEN": Y_WEN, "PCHB": Y_PCHB, "ISO": Y_SA + SA["y_iso"], "SAE": Y_SA + SA["y_sae"]}
    for name in names:
        y = heights[name]
        box(cell, "Metal3", x_left, y - 0.10, W, y + 0.10)
        pin(cell, "Metal3", name, 0.0, y - 0.10, 0.40, y + 0.10)


def draw_column(sa):
    cell = layout.create_cell("fb_column")
    cell.insert(db.CellInstArray(sa.cell_index(), db.Trans(0, um(Y_SA))))
    draw_top_tracks(cell, False)
    draw_driver(cell, False)
    draw_inverter_and_precharge(cell, False)
    draw_d_input(cell)
    draw_vss_strap(cell, False)
    draw_lines(cell, ["WEN", "PCHB", "ISO", "SAE"])

    # ports
    pin(cell, "Metal2", "BL", 0.32, -0.30, 0.52, 0.0)
    pin(cell, "Metal2", "BLB", W - 0.52, -0.30, W - 0.32, 0.0)
    pin(cell, "Metal2", "VDD", X_VDD - 0.10, -0.30, X_VDD + 0.10, 0.0)
    pin(cell, "Metal1", "VSS", 0.0, -0.35, 0.40, -0.64)
    pin(cell, "Metal2", "D", X_D - 0.10, -HEIGHT, X_D + 0.10, -HEIGHT + 0.30)
    pin(cell, "Metal2", "SQ", SA["x_q"] - 0.10, -HEIGHT, SA["x_q"] + 0.10, -HEIGHT + 0.30)
    pin(cell, "Metal2", "SQB", W - SA["x_q"] - 0.10, -HEIGHT, W - SA["x_q"] + 0.10, -HEIGHT + 0.30)
    return cell


def draw_replica(sa):
    cell = layout.create_cell("fb_column_replica")
    cell.insert(db.CellInstArray(sa.cell_index(), db.Trans(0, um(Y_SA))))
    draw_top_tracks(cell, True)
    draw_driver(cell, True)
    draw_inverter_and_precharge(cell, True)
    draw_detector(cell)
    draw_vss_strap(cell, True)
    draw_lines(cell, ["PCHB"], -REPLICA_REACH)

    # the sense amplifier's BLB to its VDD rail
    via1(cell, W - SA["x_bl"], Y_VDD)

    # wells, implant and rails out to column 15's edge
    x = -REPLICA_REACH
    box(cell, "NWell", x, -3.24, 0.0, Y_SA - 2.87)
    box(cell, "pSD", x, Y_SA + SA["y_psd"][0], 0.0, Y_SA + SA["y_psd"][1])
    box(cell, "Metal1", x, Y_SA + SA["y_vdd"][0], 0.0, Y_SA + SA["y_vdd"][1])
    box(cell, "Metal1", x, Y_SA + SA["y_vss"][0], 0.0, Y_SA + SA["y_vss"][1])

    # ports
    pin(cell, "Metal2", "RBL", 0.32, -0.30, 0.52, 0.0)
    pin(cell, "Metal2", "VDD", X_VDD - 0.10, -0.30, X_VDD + 0.10, 0.0)
    pin(cell, "Metal1", "VSS", 0.0, -0.35, 0.40, -0.64)
    pin(cell, "Metal2", "DET", X_DET - 0.10, -HEIGHT, X_DET + 0.10, -HEIGHT + 0.30)
    return cell


def write(cell, folder):
    path = os.path.join(folder, cell.name + ".gds")
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
os.makedirs(folder, exist_ok=True)
sense_amplifier = draw_sa()
column = draw_column(sense_amplifier)
replica = draw_replica(sense_amplifier)
for cell in (sense_amplifier, column, replica):
    write(cell, folder)
