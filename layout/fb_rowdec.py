"""Draw fb_rowdec: the 4-to-16 row decoder and replica wordline driver on the array's left edge."""
import sys

import klayout.db as db

# GDS layers (sg13g2.map)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# array pitch and edge (um)
H = 1.38
ROWS = 16
X_EDGE = -0.70
Y_TOP_ROW = ROWS * H

# Every slot uses the same columns, so the supply straps run straight from top to bottom.
# Left to right: input contacts, gate NMOS, NWell with gate PMOS and driver PMOS, driver NMOS.
X_IN = -6.74
X_GATE_NMOS = -5.92
X_VSS_GATE = -6.07
X_GATE_PMOS = (-5.30, -4.85)
X_VDD_GATE = -5.075
X_TURN = -5.50
X_DRIVE = -4.29
X_DRIVER_PMOS = -2.47
X_VDD_DRIVER = -2.62
X_DRIVER_NMOS = -1.85
X_VSS_DRIVER = -1.70
X_OUT = -0.95
X_WL_END = -0.40
NWELL_X = (-5.61, -2.16)
PSD_GATE_RIGHT = -4.55

# vertical Metal2 lines for predecoded and address signals
LINE_X = [-12.55 + 0.44 * index for index in range(13)]
LINE_WIDTH = 0.23

# contact rows every 0.51 um in a slot, with a gate between each pair
PITCH = 0.51

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pin_layer = {name: layout.layer(*number) for name, number in PINS.items()}
text_layer = {name: layout.layer(*number) for name, number in TEXTS.items()}
top = layout.create_cell("fb_rowdec")

# via heights on each line, by line index and net
line_vias = {}
# driver Activ extents in y, for the pSD
driver_extents = []


def um(value):
    return int(round(value * 1000))


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def pin(name, text, x1, y1, x2, y2):
    top.shapes(pin_layer[name]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    top.shapes(text_layer[name]).insert(db.Text(text, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


def line_via(index, net, y):
    line_vias.setdefault(index, {}).setdefault(net, []).append(y)


class Slot:
    """A slot drawn in local y, placed at y0 and mirrored when flip is -1."""

    def __init__(self, y0, flip):
        self.y0 = y0
        self.flip = flip

    def y(self, local):
        return self.y0 + self.flip * local

    def box(self, name, x1, y1, x2, y2):
        box(name, x1, self.y(y1), x2, self.y(y2))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y):
        self.square("Cont", x, y, 0.16)

    def via1(self, x, y, pad=True):
        self.square("Via1", x, y, 0.19)
        if pad:
            self.square("Metal1", x, y, 0.29)

    def via2(self, x, y):
        self.square("Via2", x, y, 0.19)
        self.square("Metal3", x, y, 0.29)

    def supply(self, x, y):
        # taller than a via pad, for the Metal1 minimum area
        self.contact(x, y)
        self.box("Metal1", x - 0.145, y - 0.165, x + 0.145, y + 0.165)
        self.via1(x, y, pad=False)

    def poly_contact(self, x, y):
        self.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.contact(x, y)
        self.box("Metal1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)

    def stack(self, x, y, upright=True):
        """Via1 and Via2 on one spot; the Metal2 between them is stretched to its minimum area."""
        self.via1(x, y)
        if upright:
            self.box("Metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
        else:
            self.box("Metal2", x - 0.25, y - 0.145, x + 0.25, y + 0.145)
        self.via2(x, y)

    def jog(self, x_from, y, index, net):
        """Metal3 from a via stack at x_from over to line index."""
        x_line = LINE_X[index]
        self.box("Metal3", x_line, y - 0.10, x_from, y + 0.10)
        self.via2(x_line, y)
        line_via(index, net, self.y(y))

    def to_line(self, y, index, net):
        """Metal1 from an input contact to line index."""
        x_line = LINE_X[index]
        self.box("Metal1", x_line - 0.145, y - 0.145, X_IN + 0.13, y + 0.145)
        self.via1(x_line, y)
        line_via(index, net, self.y(y))


def gate(slot, inputs, nmos_width=0.6, output="driver"):
    """NAND or inverter in the gate columns, series NMOS left and parallel PMOS right.

    Each input is ("line", index, net), ("vss",) or ("vdd",), listed from the VSS end of the stack.
    """
    n = len(inputs)
    top_row = PITCH * n
    x_nmos = X_GATE_NMOS - nmos_width
    slot.box("Activ", x_nmos, -0.15, X_GATE_NMOS, top_row + 0.15)
    slot.box("Activ", X_GATE_PMOS[0], -0.15, X_GATE_PMOS[1], top_row + 0.15)

    for index, source in enumerate(inputs):
        y = PITCH * index + PITCH / 2
        slot.box("GatPoly", X_IN - 0.15, y - 0.065, X_GATE_PMOS[1] + 0.18, y + 0.065)
        slot.poly_contact(X_IN, y)
        if source[0] == "line":
            slot.to_line(y, source[1], source[2])
        elif source[0] == "vss":
            slot.box("Metal1", X_IN - 0.13, y - 0.145, X_VSS_GATE + 0.145, y + 0.145)

    # VDD inputs share one pad and reach the VDD strap over Metal3
    tied = [PITCH * index + PITCH / 2 for index, source in enumerate(inputs) if source[0] == "vdd"]
    if tied:
        slot.box("Metal1", X_IN - 0.245, tied[0] - 0.145, X_IN + 0.145, tied[-1] + 0.145)
        slot.stack(X_IN, tied[0])
        slot.box("Metal3", X_IN, tied[0] - 0.10, X_VDD_GATE, tied[0] + 0.10)
        slot.via2(X_VDD_GATE, tied[0])

    # supplies and output contacts
    slot.supply(X_VSS_GATE, 0.0)
    slot.contact(X_VSS_GATE, top_row)
    for row in range(n + 1):
        if row % 2 == 0:
            slot.supply(X_VDD_GATE, PITCH * row)
        else:
            slot.contact(X_VDD_GATE, PITCH * row)

    # output: NMOS drain over to the PMOS drains, then on to the driver
    if output == "driver":
        x_end = X_DRIVE + 0.08
    elif output == "line":
        x_end = X_DRIVE + 0.145
    else:
        x_end = X_VDD_GATE + 0.13
    if n == 1:
        slot.box("Metal1", X_VSS_GATE - 0.13, 0.43, x_end, 0.59)
    else:
        x_top = X_VDD_GATE + 0.13 if n % 2 else X_TURN + 0.08
        slot.box("Metal1", X_VSS_GATE - 0.13, top_row - 0.08, x_top, top_row + 0.08)
        slot.box("Metal1", X_TURN - 0.08, 0.43, X_TURN + 0.08, top_row + 0.08)
        slot.box("Metal1", X_TURN - 0.08, 0.43, x_end, 0.59)


def driver(slot, nmos_width, pmos_width, y_gate, output, line=None):
    """Inverter across the driver columns, its input contact left of the PMOS."""
    y_source = y_gate - 0.255
    y_drain = y_gate + 0.255
    x_pmos = X_DRIVER_PMOS - pmos_width
    x_nmos_end = X_DRIVER_NMOS + nmos_width

    slot.box("Activ", x_pmos, y_gate - 0.405, X_DRIVER_PMOS, y_gate + 0.405)
    driver_extents.append(sorted((slot.y(y_gate - 0.405), slot.y(y_gate + 0.405))))
    slot.box("Activ", X_DRIVER_NMOS, y_gate - 0.405, x_nmos_end, y_gate + 0.405)
    slot.box("GatPoly", X_DRIVE - 0.15, y_gate - 0.065, x_nmos_end + 0.18, y_gate + 0.065)
    slot.box("GatPoly", X_DRIVE - 0.15, y_gate - 0.15, X_DRIVE + 0.15, y_gate + 0.15)
    slot.contact(X_DRIVE, y_gate)
    slot.box("Metal1", X_DRIVE - 0.13, 0.43, X_DRIVE + 0.13, y_gate + 0.13)

    pmos_x = []
    x = X_VDD_DRIVER
    while x >= x_pmos + 0.15 - 1e-6:
        pmos_x.append(x)
        x -= 0.36
    nmos_x = []
    x = X_VSS_DRIVER
    while x <= x_nmos_end - 0.15 + 1e-6:
        nmos_x.append(x)
        x += 0.36
    for x in pmos_x + nmos_x:
        slot.contact(x, y_source)
        slot.contact(x, y_drain)

    slot.box("Metal1", min(pmos_x) - 0.13, y_source - 0.08, max(pmos_x) + 0.13, y_source + 0.08)
    slot.box("Metal1", min(nmos_x) - 0.13, y_source - 0.08, max(nmos_x) + 0.13, y_source + 0.08)
    slot.supply(X_VDD_DRIVER, y_source)
    slot.supply(X_VSS_DRIVER, y_source)

    x_start = min(pmos_x) - 0.13
    if output == "wordline":
        slot.box("Metal1", x_start, y_drain - 0.12, X_WL_END, y_drain + 0.12)
    elif output == "line":
        slot.box("Metal1", x_start, y_drain - 0.12, X_OUT, y_drain + 0.12)
        slot.stack(X_OUT, y_drain)
        slot.jog(X_OUT, y_drain, line[0], line[1])
    else:
        slot.box("Metal1", x_start, y_drain - 0.12, max(nmos_x) + 0.13, y_drain + 0.12)
    return y_drain


def column_nand(slot, line_b):
    """Spare NAND2 in the driver columns (PMOS on the left), A at VSS and B from a line."""
    x_pmos = (-2.92, X_DRIVER_PMOS)
    x_nmos = (X_DRIVER_NMOS, -1.25)
    x_pad = -3.30
    x_turn = -2.13
    slot.box("Activ", x_pmos[0], -0.15, x_pmos[1], 1.17)
    slot.box("Activ", x_nmos[0], -0.15, x_nmos[1], 1.17)
    for index in range(2):
        y = PITCH * index + PITCH / 2
        slot.box("GatPoly", x_pad - 0.15, y - 0.065, x_nmos[1] + 0.18, y + 0.065)
        slot.poly_contact(x_pad, y)
        slot.via1(x_pad, y)
        slot.via2(x_pad, y)
    slot.box("Metal1", x_pad - 0.145, -0.06, x_pad + 0.145, 0.40)
    slot.box("Metal1", x_pad - 0.145, 0.62, x_pad + 0.145, 1.08)
    slot.box("Metal2", x_pad - 0.145, -0.10, x_pad + 0.145, 0.40)
    slot.box("Metal2", x_pad - 0.145, 0.62, x_pad + 0.145, 1.12)

    # A to the VSS strap, B to its line
    slot.box("Metal3", X_VSS_GATE, 0.155, x_pad, 0.355)
    slot.via2(X_VSS_GATE, PITCH / 2)
    slot.jog(x_pad, PITCH * 1.5, line_b[0], line_b[1])

    slot.supply(X_VSS_DRIVER, 0.0)
    slot.contact(X_VSS_DRIVER, 2 * PITCH)
    slot.supply(X_VDD_DRIVER, 0.0)
    slot.contact(X_VDD_DRIVER, PITCH)
    slot.supply(X_VDD_DRIVER, 2 * PITCH)
    slot.box("Metal1", x_turn - 0.08, 2 * PITCH - 0.08, X_VSS_DRIVER + 0.13, 2 * PITCH + 0.08)
    slot.box("Metal1", x_turn - 0.08, 0.43, x_turn + 0.08, 2 * PITCH + 0.08)
    slot.box("Metal1", X_VDD_DRIVER - 0.13, 0.43, x_turn + 0.08, 0.59)


def well_tie(slot, y):
    """NWell tie in the driver PMOS column of a slot without driver."""
    slot.box("Activ", -3.40, y - 0.15, X_DRIVER_PMOS, y + 0.15)
    for x in (X_VDD_DRIVER, X_VDD_DRIVER - 0.36):
        slot.contact(x, y)
    slot.box("Metal1", X_VDD_DRIVER - 0.49, y - 0.08, X_VDD_DRIVER + 0.13, y + 0.08)
    slot.supply(X_VDD_DRIVER, y)


def substrate_tie(x1, x2, y1, y2, strap):
    """P+ strip under a VSS bar, joined to a VSS strap."""
    box("Activ", x1, y1, x2, y2)
    box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    y = (y1 + y2) / 2
    x = x2 - 0.15
    while x >= x1 + 0.15 - 1e-6:
        box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        x -= 0.36
    box("Via1", strap - 0.095, y - 0.095, strap + 0.095, y + 0.095)


flat = Slot(0.0, 1)

# rows, each a NAND2 of PH and PL and a wordline driver
for row in range(ROWS):
    slot = Slot((row + 1) * H, -1) if row % 2 else Slot(row * H, 1)
    high, low = row // 4, row % 4
    gate(slot, [("line", 4 + high, f"PH{high}"), ("line", low, f"PL{low}")])
    y_wl = slot.y(driver(slot, 0.8, 1.6, 0.87, "wordline"))
    pin("Metal1", f"WL{row}", X_EDGE - 0.20, y_wl - 0.12, X_EDGE, y_wl + 0.12)

# replica row below row 0, in the tap-row band
slot = Slot(0.0, -1)
gate(slot, [("vdd",), ("line", 12, "PLR")])
y_drain = driver(slot, 0.8, 1.6, 0.87, "replica")
x_rwl = -3.50
slot.stack(x_rwl, y_drain)

# spare NAND2 pair above row 15
slot = Slot(Y_TOP_ROW, 1)
gate(slot, [("vss",), ("line", 12, "PLR")], output="none")
column_nand(slot, (12, "PLR"))

# replica path, predecoders and address inverters below the rows
# Line 12 carries WLEN up to the replica NAND3 and PLR from there on up, so the replica slot is
# the flipped one of its pair, with its C input below its output.
lower = [
    ("spare", [("vss",), ("line", 12, "PLR")], None),
    ("replica", [("vdd",), ("vdd",), ("line", 12, "WLEN")], (12, "PLR")),
]
for j in range(4):
    a3 = (10, "A3") if j & 2 else (11, "A3B")
    a2 = (8, "A2") if j & 1 else (9, "A2B")
    lower.append(("high", [("line",) + a3, ("line",) + a2], (4 + j, f"PH{j}")))
for j in range(4):
    a1 = (6, "A1") if j & 2 else (7, "A1B")
    a0 = (4, "A0") if j & 1 else (5, "A0B")
    lower.append(("low", [("line",) + a1, ("line",) + a0, ("line", 12, "WLEN")], (j, f"PL{j}")))
for bit in range(4):
    lower.append(("inverter", [("line", 4 + 2 * bit, f"A{bit}")], (5 + 2 * bit, f"A{bit}B")))

# half-height of each kind of slot where two slots meet top to top
REACH = {"spare": 1.275, "replica": 1.785, "high": 1.275, "low": 1.785, "inverter": 0.765}

# the first slot keeps 0.21 um of Activ spacing to the replica row
y0 = -2.55
flip = 1
previous = None
for number, (kind, inputs, output) in enumerate(lower):
    if previous is not None:
        if flip == 1:
            flip = -1
        else:
            y0 -= REACH[previous] + REACH[kind]
            flip = 1
    slot = Slot(y0, flip)
    if kind == "spare":
        gate(slot, inputs, output="none")
        well_tie(slot, 0.51)
    elif kind == "inverter":
        gate(slot, inputs, nmos_width=0.3, output="line")
        slot.stack(X_DRIVE, 0.51, upright=False)
        slot.jog(X_DRIVE, 0.51, output[0], output[1])
        if number in (len(lower) - 4, len(lower) - 1):
            well_tie(slot, 0.51)
    else:
        gate(slot, inputs)
        driver(slot, 0.5, 1.0, 0.51, "line", output)
    previous = kind
y_lowest = y0 - REACH[previous]

# RWL load of 24 dummy access gates, three rows of eight fingers
comb_x = [-12.45 + PITCH * k for k in range(9)]
comb_rows = [(-1.84, -1.54), (-1.065, -0.765), (-0.555, -0.255)]
for y1, y2 in comb_rows:
    box("Activ", comb_x[0] - 0.15, y1, comb_x[-1] + 0.15, y2)
    y = (y1 + y2) / 2
    for x in comb_x:
        box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", comb_x[0] - 0.13, y - 0.08, comb_x[-1] + 0.13, y + 0.08)
for x in comb_x[:-1]:
    box("GatPoly", x + 0.19, comb_rows[0][0] - 0.18, x + 0.32, comb_rows[-1][1] + 0.18)
x_comb_pad = -7.80
box("GatPoly", comb_x[0] + 0.19, -1.265, x_comb_pad, -1.135)
flat.poly_contact(x_comb_pad, -1.20)
flat.box("Metal1", x_comb_pad - 0.145, -1.375, x_comb_pad + 0.145, -1.025)
flat.stack(x_comb_pad, -1.20)

# comb sources and drains to VSS
# The Metal3 bar also joins the two VSS straps, which would otherwise meet only through the
# substrate.
box("Metal1", -12.68, -1.77, -12.52, -0.325)
x_comb_vss = LINE_X[9]
y_comb_vss = sum(comb_rows[0]) / 2
box("Metal1", comb_x[0] - 0.13, y_comb_vss - 0.08, x_comb_vss, y_comb_vss + 0.08)
flat.stack(x_comb_vss, y_comb_vss)
box("Metal3", x_comb_vss, y_comb_vss - 0.10, X_VSS_DRIVER, y_comb_vss + 0.10)
flat.via2(X_VSS_GATE, y_comb_vss)
flat.via2(X_VSS_DRIVER, y_comb_vss)

# RWL out to the array
box("Metal3", x_comb_pad, -1.30, X_EDGE, -1.10)
pin("Metal3", "RWL", X_EDGE - 0.40, -1.30, X_EDGE, -1.10)

# lower tap-row rails
box("Metal1", -1.95, -1.93, X_EDGE, -1.62)
substrate_tie(-1.80, -0.90, -1.925, -1.625, X_VSS_DRIVER)
box("Metal1", -1.02, -0.85, X_EDGE, -0.55)
flat.stack(-0.85, -0.70)
box("Metal3", -0.85, -0.80, X_VDD_DRIVER, -0.60)
flat.via2(X_VDD_DRIVER, -0.70)
pin("Metal1", "VDD", X_EDGE - 0.30, -0.85, X_EDGE, -0.55)
pin("Metal1", "VSS", X_EDGE - 0.30, -1.93, X_EDGE, -1.62)

# upper tap-row rails and NWell tie
y_vdd = Y_TOP_ROW + 0.70
y_vss = Y_TOP_ROW + 1.775
box("Metal1", -1.02, y_vdd - 0.15, X_EDGE, y_vdd + 0.15)
flat.stack(-0.85, y_vdd)
box("Metal3", -0.85, y_vdd - 0.10, X_VDD_DRIVER, y_vdd + 0.10)
flat.via2(X_VDD_DRIVER, y_vdd)
box("Metal1", -1.95, y_vss - 0.155, X_EDGE, y_vss + 0.155)
substrate_tie(-1.80, -0.90, y_vss - 0.15, y_vss + 0.15, X_VSS_DRIVER)
box("Metal1", -7.05, y_vss - 0.155, -5.90, y_vss + 0.155)
substrate_tie(-7.00, -6.00, y_vss - 0.15, y_vss + 0.15, X_VSS_GATE)
y_well_tie = Y_TOP_ROW + 1.62
box("Activ", -4.20, y_well_tie - 0.15, X_DRIVER_PMOS, y_well_tie + 0.15)
x = X_VDD_DRIVER
while x >= -4.05:
    box("Cont", x - 0.08, y_well_tie - 0.08, x + 0.08, y_well_tie + 0.08)
    x -= 0.36
box("Metal1", X_VDD_GATE, y_well_tie - 0.08, X_VDD_DRIVER + 0.13, y_well_tie + 0.08)
flat.supply(X_VDD_DRIVER, y_well_tie)

# The two VDD straps meet only on this tie's bar. The VSS straps meet here again over Metal3.
flat.via1(X_VDD_GATE, y_well_tie)
y_vss_join = Y_TOP_ROW + 1.32
box("Metal3", X_VSS_GATE, y_vss_join - 0.10, X_VSS_DRIVER, y_vss_join + 0.10)
flat.via2(X_VSS_GATE, y_vss_join)
flat.via2(X_VSS_DRIVER, y_vss_join)

# substrate ties on the bottom edge
y_edge = -20.03
substrate_tie(-7.20, -6.45, y_edge + 0.05, y_edge + 0.35, X_VSS_GATE)
box("Metal1", -7.23, y_edge + 0.04, X_VSS_GATE + 0.145, y_edge + 0.36)
substrate_tie(-1.80, -0.90, y_edge + 0.05, y_edge + 0.35, X_VSS_DRIVER)
box("Metal1", -1.95, y_edge + 0.04, -0.87, y_edge + 0.36)

# NWell and pSD
# The pSD strip over the gate PMOS widens to the driver PMOS wherever there is a driver.
y_pmos_low = y_lowest + 0.105
y_psd_high = Y_TOP_ROW + 1.37
box("NWell", NWELL_X[0], y_pmos_low - 0.31, NWELL_X[1], y_well_tie + 0.39)
box("pSD", NWELL_X[0], y_pmos_low - 0.19, PSD_GATE_RIGHT, y_psd_high)
upper = [extent for extent in driver_extents if extent[0] > -2.03]
below = [extent for extent in driver_extents if extent[0] < -2.03]
box("pSD", NWELL_X[0], min(e[0] for e in upper) - 0.18, NWELL_X[1], y_psd_high)
box("pSD", NWELL_X[0], min(e[0] for e in below) - 0.18, NWELL_X[1], max(e[1] for e in below) + 0.18)

# supply straps
y_strap_low = y_edge + 0.055
for x in (X_VSS_GATE, X_VSS_DRIVER):
    box("Metal2", x - 0.14, y_strap_low, x + 0.14, y_vss + 0.145)
box("Metal2", X_VDD_GATE - 0.14, y_strap_low, X_VDD_GATE + 0.14, y_well_tie + 0.145)
box("Metal2", X_VDD_DRIVER - 0.14, y_strap_low, X_VDD_DRIVER + 0.14, y_well_tie + 0.165)

# predecoded and address lines, with the inputs pinned on the bottom edge
PINNED = {"A0": 4, "A1": 6, "A2": 8, "A3": 10, "WLEN": 12}
for index, nets in sorted(line_vias.items()):
    spans = []
    for net, ys in nets.items():
        low = y_edge if net in PINNED else min(ys) - 0.145
        spans.append((low, max(ys) + 0.145, net))
    spans.sort()
    for (low, high, net), (next_low, _, next_net) in zip(spans, spans[1:]):
        assert next_low - high >= 0.21, (index, net, next_net)
    x = LINE_X[index]
    for low, high, net in spans:
        box("Metal2", x - LINE_WIDTH / 2, low, x + LINE_WIDTH / 2, high)
for net, index in PINNED.items():
    x = LINE_X[index]
    pin("Metal2", net, x - LINE_WIDTH / 2, y_edge, x + LINE_WIDTH / 2, y_edge + 0.40)

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fb_rowdec.gds"
layout.write(output)
