"""Assemble fb_core from the drawn leaves: the array, the row decoder and the column slices."""
import pathlib
import sys

import klayout.db as db

# column pitch, replica column and the array's lower edge (um), as in fb_array.py
W = 4.40
COLUMNS = 16
X_REPLICA = 70.50
Y_SLICES = -2.03

PINS = {(8, 2): (8, 25), (10, 2): (10, 25), (30, 2): (30, 25)}

output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/fb_core.gds")
layout = db.Layout()
layout.dbu = 0.001

# Each leaf's file carries its own copy of shared subcells (fb_sa in both slice files), so a
# second copy replaces the first instead of doubling its shapes.
options = db.LoadLayoutOptions()
options.cell_conflict_resolution = db.LoadLayoutOptions.OverwriteCell
for name in ("fb_array", "fb_rowdec", "fb_column", "fb_column_replica"):
    layout.read(str(output.parent / f"{name}.gds"), options)

top = layout.create_cell("fb_core")


def um(value):
    return int(round(value * 1000))


def place(name, trans):
    top.insert(db.CellInstArray(layout.cell(name).cell_index(), trans))
    return trans


def labels(name):
    """A leaf's port labels: {text: [(pin layer, pin box, text layer, text position)]}."""
    cell = layout.cell(name)
    found = {}
    for (pin_number, pin_datatype), (text_number, text_datatype) in PINS.items():
        pin_layer = layout.find_layer(pin_number, pin_datatype)
        text_layer = layout.find_layer(text_number, text_datatype)
        if pin_layer is None or text_layer is None:
            continue
        boxes = [shape.box for shape in cell.shapes(pin_layer).each() if shape.is_box()]
        for shape in cell.shapes(text_layer).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            box = next((b for b in boxes if b.contains(db.Point(point.x, point.y))), None)
            if box is None:
                raise SystemExit(f"{name}: label {shape.text.string} has no pin shape under it")
            found.setdefault(shape.text.string, []).append((pin_layer, box, text_layer, point))
    return found


def port(name, trans, leaf_port, core_port):
    """Label a leaf's port in the top cell under the core's name for it."""
    entries = labels(name).get(leaf_port)
    if not entries:
        raise SystemExit(f"{name} has no port {leaf_port}")
    pin_layer, box, text_layer, point = entries[0]
    top.shapes(pin_layer).insert(box.transformed(trans))
    at = trans * db.Point(point.x, point.y)
    top.shapes(text_layer).insert(db.Text(core_port, db.Trans(at.x, at.y)))


# array and decoder share the array's origin
array = place("fb_array", db.Trans(0, 0))
decoder = place("fb_rowdec", db.Trans(0, 0))

# slices under the columns, mirrored like the cells; the replica slice under the replica column
slices = []
for column in range(COLUMNS):
    if column % 2:
        trans = db.Trans(db.Trans.M90, um((column + 1) * W), um(Y_SLICES))
    else:
        trans = db.Trans(db.Trans.R0, um(column * W), um(Y_SLICES))
    slices.append(place("fb_column", trans))
replica = place("fb_column_replica", db.Trans(db.Trans.R0, um(X_REPLICA), um(Y_SLICES)))

# ports
for bit in range(4):
    port("fb_rowdec", decoder, f"A{bit}", f"AL{bit}")
port("fb_rowdec", decoder, "WLEN", "WLEN")
port("fb_rowdec", decoder, "RWL", "RWL")
for line in ("PCHB", "WEN", "ISO", "SAE"):
    port("fb_column", slices[0], line, line)
for column, trans in enumerate(slices):
    port("fb_column", trans, "D", f"DL{column}")
    port("fb_column", trans, "SQ", f"SQ{column}")
    port("fb_column", trans, "SQB", f"SQB{column}")
port("fb_column_replica", replica, "DET", "DET")
port("fb_array", array, "VDD", "VDD")
port("fb_array", array, "VSS", "VSS")

save = db.SaveLayoutOptions()
save.select_cell(top.cell_index())
layout.write(str(output), save)
