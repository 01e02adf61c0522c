"""Draw fb_array: 16 x 16 fb_bitcell tiled in mirror, with the replica column at the far end."""
import sys

import klayout.db as db

# GDS layers (sg13g2.map)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# cell pitch and array shape (um)
W = 4.40
H = 1.38
ROWS = 16
COLUMNS = 16
REPLICA_GAP = 0.10
ACTIVE_REPLICA_ROWS = range(4)

# left-half x positions; the right half is the mirror image about W / 2
X_NMOS_CONTACT = 0.42
X_VDD = 1.50
Y_CONTACT_Q = 0.62
Y_WL = (1.06, 1.19)

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pin_layer = {name: layout.layer(*number) for name, number in PINS.items()}
text_layer = {name: layout.layer(*number) for name, number in TEXTS.items()}


def um(value):
    return int(round(value * 1000))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def both(cell, name, x1, y1, x2, y2):
    box(cell, name, x1, y1, x2, y2)
    box(cell, name, W - x2, y1, W - x1, y2)


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x, y):
    square(cell, "Cont", x, y, 0.16)


def via1(cell, x, y):
    square(cell, "Via1", x, y, 0.19)


def via2(cell, x, y):
    square(cell, "Via2", x, y, 0.19)


def pin(cell, name, text, x1, y1, x2, y2):
    cell.shapes(pin_layer[name]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    cell.shapes(text_layer[name]).insert(db.Text(text, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


def draw_devices(cell, wordline=True):
    """Six devices, mirror-symmetric; shared contacts sit on the cell edges."""
    # pull-down and access in line on one active strip
    both(cell, "Activ", 0.27, -0.15, 0.57, H + 0.15)
    both(cell, "Activ", 0.27, 0.00, 0.73, 0.58)

    # pull-up: contact pads joined by a 0.15 um neck under the gate
    both(cell, "Activ", 1.35, -0.15, 1.65, 0.15)
    both(cell, "Activ", 1.425, 0.15, 1.575, 0.47)
    both(cell, "Activ", 1.35, 0.47, 1.65, 0.77)

    # inverter gates: 0.13 um over the pull-down, 0.18 um over the pull-up
    both(cell, "GatPoly", 0.09, 0.22, 0.91, 0.35)
    box(cell, "GatPoly", 0.91, 0.22, 1.85, 0.40)
    box(cell, "GatPoly", 2.03, 0.22, W - 0.91, 0.40)
    if wordline:
        box(cell, "GatPoly", 0.00, Y_WL[0], W, Y_WL[1])

    # wells and implant
    box(cell, "NWell", 1.04, 0.00, W - 1.04, H)
    box(cell, "pSD", 1.10, 0.00, W - 1.10, H)

    # source, drain and bitline contacts
    for y in (0.0, Y_CONTACT_Q, H):
        contact(cell, X_NMOS_CONTACT, y)
        contact(cell, W - X_NMOS_CONTACT, y)
    for y in (0.0, Y_CONTACT_Q):
        contact(cell, X_VDD, y)
        contact(cell, W - X_VDD, y)

    # VSS stubs to the column edges, VDD and bitline pads
    both(cell, "Metal1", -0.145, -0.105, 0.55, 0.105)
    both(cell, "Metal1", 1.345, -0.155, 1.655, 0.155)
    both(cell, "Metal1", 0.265, H - 0.155, 0.575, H + 0.155)
    via1(cell, X_VDD, 0.0)
    via1(cell, W - X_VDD, 0.0)
    via1(cell, X_NMOS_CONTACT, H)
    via1(cell, W - X_NMOS_CONTACT, H)

    # Cross-couple. The devices are mirror images, but two wires that swap sides must
    # cross once: Q crosses in Metal1 and the left gate crosses under it in poly.
    box(cell, "Metal1", 0.29, 0.54, 2.26, 0.70)
    box(cell, "Metal1", 2.10, 0.12, 2.26, 0.70)
    box(cell, "GatPoly", 2.03, 0.10, 2.33, 0.40)
    contact(cell, 2.18, 0.25)

    box(cell, "Metal1", 2.44, 0.54, W - 0.29, 0.70)
    box(cell, "Metal1", 2.44, 0.54, 2.60, 0.86)
    box(cell, "GatPoly", 1.72, 0.22, 1.85, 0.795)
    box(cell, "GatPoly", 1.72, 0.665, 2.67, 0.795)
    box(cell, "GatPoly", 2.37, 0.58, 2.67, 0.88)
    contact(cell, 2.52, 0.73)

    # bitlines, VDD and VSS in Metal2
    for x in (0.0, W):
        box(cell, "Metal2", x - 0.10, 0.0, x + 0.10, H)
    for x in (X_NMOS_CONTACT, X_VDD, W - X_VDD, W - X_NMOS_CONTACT):
        box(cell, "Metal2", x - 0.10, 0.0, x + 0.10, H)


def bitcell():
    cell = layout.create_cell("fb_bitcell")
    draw_devices(cell)
    via1(cell, 0.0, 0.0)
    via1(cell, W, 0.0)
    return cell


def replica(active):
    """A bitcell rewired as a replica cell; its left VSS via is the last array column's."""
    cell = layout.create_cell("fb_replica_on" if active else "fb_replica_off")
    draw_devices(cell, wordline=False)
    via1(cell, W, 0.0)

    # own wordline with a contact beside the BLB-side access device
    box(cell, "GatPoly", 0.09, Y_WL[0], W - 0.09, Y_WL[1])
    box(cell, "GatPoly", 3.25, 0.90, 3.55, 1.20)
    contact(cell, 3.40, 1.05)

    if active:
        # BLB-side node to VDD; the gate goes up to RWL
        box(cell, "Metal1", 2.82, 0.0, 2.98, 0.62)
        box(cell, "Metal1", 3.24, 0.905, 3.56, 1.195)
        via1(cell, 3.40, 1.05)
    else:
        # Q to VDD, QB and the gate to VSS
        box(cell, "Metal1", 1.42, 0.0, 1.58, 0.62)
        box(cell, "Metal1", 3.90, 0.0, 4.06, 0.62)
        box(cell, "Metal1", 3.32, 0.62, 3.48, 1.18)
    return cell


def placement(column, row, x0=0.0):
    mirror_x = column % 2 == 1
    mirror_y = row % 2 == 1
    x = x0 + (column + 1) * W if mirror_x else x0 + column * W
    y = (row + 1) * H if mirror_y else row * H
    rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(mirror_x, mirror_y)]
    return db.Trans(rotation, um(x), um(y))


def wordline_y(row):
    low, high = Y_WL
    if row % 2 == 1:
        low, high = H - high, H - low
    return row * H + low, row * H + high


def tap_row(top, base_y, x_left, x_right, x_replica):
    """Substrate and well ties below (or, mirrored, above) the array."""
    def y(value):
        return base_y + value if top else base_y - value

    def hbox(name, x1, y1, y2, x2):
        low, high = sorted((y(y1), y(y2)))
        box(top_cell, name, x1, low, x2, high)

    # NWell and pSD reach over the edge PMOS pads
    for column in range(COLUMNS + 1):
        x0 = column * W + (REPLICA_GAP if column == COLUMNS else 0.0)
        hbox("NWell", x0 + 1.04, 0.0, 1.26, x0 + W - 1.04)
        hbox("pSD", x0 + 1.10, 0.0, 0.35, x0 + W - 1.10)
        hbox("Activ", x0 + 1.35, 0.45, 0.95, x0 + W - 1.35)
        hbox("Activ", x0 + 0.27, 0.0, 0.15, x0 + 0.73)
        hbox("Activ", x0 + W - 0.73, 0.0, 0.15, x0 + W - 0.27)
        for x in (1.50, 2.20, 2.90):
            contact(top_cell, x0 + x, y(0.70))
        for x in (X_VDD, W - X_VDD):
            hbox("Metal2", x0 + x - 0.10, 0.0, 0.85, x0 + x + 0.10)
            via1(top_cell, x0 + x, y(0.70))

    # VDD rail on the well ties
    hbox("Metal1", x_left, 0.55, 0.85, x_right)

    # substrate tie strip and VSS rail
    hbox("Activ", x_left + 0.2, 1.55, 2.00, x_right - 0.2)
    hbox("pSD", x_left + 0.17, 1.52, 2.03, x_right - 0.17)
    hbox("Metal1", x_left, 1.62, 1.93, x_right)
    edges = [column * W for column in range(COLUMNS + 1)] + [x_replica + W]
    for x in edges:
        hbox("Metal2", x - 0.10, 0.0, 1.93, x + 0.10)
        via1(top_cell, x, y(1.775))
        for offset in (-0.60, 0.60):
            if x_left + 0.5 < x + offset < x_right - 0.5:
                contact(top_cell, x + offset, y(1.775))
        contact(top_cell, x, y(1.775))

    # the replica column's BLB-side track is VDD
    x_track = x_replica + W - X_NMOS_CONTACT
    hbox("Metal2", x_track - 0.10, 0.0, 0.85, x_track + 0.10)
    via1(top_cell, x_track, y(0.70))


output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fb_array.gds"

cell = bitcell()
replica_on = replica(True)
replica_off = replica(False)
top_cell = layout.create_cell("fb_array")

# array in mirror: odd columns flipped in x, odd rows in y
for row in range(ROWS):
    for column in range(COLUMNS):
        top_cell.insert(db.CellInstArray(cell.cell_index(), placement(column, row)))

# replica column at the far end of the wordlines
x_replica = COLUMNS * W + REPLICA_GAP
for row in range(ROWS):
    chosen = replica_on if row in ACTIVE_REPLICA_ROWS else replica_off
    top_cell.insert(db.CellInstArray(chosen.cell_index(), placement(0, row, x_replica)))

x_left = -0.70
x_right = x_replica + W + 0.55
tap_row(False, 0.0, x_left, x_right, x_replica)
tap_row(True, ROWS * H, x_left, x_right, x_replica)

# wordline contacts on the decoder edge
for row in range(ROWS):
    low, high = wordline_y(row)
    middle = (low + high) / 2
    box(top_cell, "GatPoly", -0.62, middle - 0.15, 0.0, middle + 0.15)
    contact(top_cell, -0.47, middle)
    box(top_cell, "Metal1", -0.625, middle - 0.155, -0.315, middle + 0.155)
    pin(top_cell, "Metal1", f"WL{row}", -0.625, middle - 0.155, -0.315, middle + 0.155)

# RWL: Metal3 along the lower tap row, then Metal2 up the replica column to its active rows
x_rwl = x_replica + 3.40
last = max(ACTIVE_REPLICA_ROWS)
rwl_top = (last + 1) * H - 1.05 + 0.145 if last % 2 else last * H + 1.05 + 0.145
box(top_cell, "Metal3", x_left, -1.30, x_rwl + 0.145, -1.10)
via2(top_cell, x_rwl, -1.20)
box(top_cell, "Metal2", x_rwl - 0.10, -1.345, x_rwl + 0.10, rwl_top)
pin(top_cell, "Metal3", "RWL", x_left, -1.30, x_left + 0.40, -1.10)

# The column slices abut the lower tap row's edge: bitlines, VDD tracks and the VSS edges run
# down to it in Metal2.
y_edge = -2.03
for column in range(COLUMNS + 1):
    x0 = column * W + (REPLICA_GAP if column == COLUMNS else 0.0)
    tracks = [X_NMOS_CONTACT, X_VDD, W - X_VDD, W - X_NMOS_CONTACT]
    for x in tracks:
        box(top_cell, "Metal2", x0 + x - 0.10, y_edge, x0 + x + 0.10, 0.0)
for x in [column * W for column in range(COLUMNS + 1)] + [x_replica + W]:
    box(top_cell, "Metal2", x - 0.10, y_edge, x + 0.10, -1.93)

# bitline, supply and RBL ports
for column in range(COLUMNS):
    x_bl = column * W + (W - X_NMOS_CONTACT if column % 2 else X_NMOS_CONTACT)
    x_blb = column * W + (X_NMOS_CONTACT if column % 2 else W - X_NMOS_CONTACT)
    pin(top_cell, "Metal2", f"BL{column}", x_bl - 0.10, 0.30, x_bl + 0.10, 0.90)
    pin(top_cell, "Metal2", f"BLB{column}", x_blb - 0.10, 0.30, x_blb + 0.10, 0.90)
x_rbl = x_replica + X_NMOS_CONTACT
pin(top_cell, "Metal2", "RBL", x_rbl - 0.10, 0.30, x_rbl + 0.10, 0.90)
pin(top_cell, "Metal1", "VDD", x_left, -0.85, x_left + 0.40, -0.55)
pin(top_cell, "Metal1", "VSS", x_left, -1.93, x_left + 0.40, -1.62)

layout.write(output)
