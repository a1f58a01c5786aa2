# =============================================================================
# drawing.py  Layers, PCells and wiring helpers of the layouts
# =============================================================================

import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes its preprocessed modules under fixed names in
# the temporary folder and deletes them, so two layout runs at once (planted
# faults are built in parallel) race; each run gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KLAYOUT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KLAYOUT + "/python", KLAYOUT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # registers SG13_dev

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),   "GatPoly":   (5, 0),   "Cont":      (6, 0),
    "nSD":       (7, 0),   "Metal1":    (8, 0),   "Metal2":    (10, 0),
    "pSD":       (14, 0),  "Via1":      (19, 0),  "Via2":      (29, 0),
    "Metal3":    (30, 0),  "NWell":     (31, 0),  "ThickGateOx": (44, 0),
    "Via3":      (49, 0),  "Metal4":    (50, 0),  "Via4":      (66, 0),
    "Metal5":    (67, 0),  "TopVia1":   (125, 0), "TopMetal1": (126, 0),
}
PIN_TEXT = {
    "Metal1": (8, 25),   "Metal2": (10, 25), "Metal3": (30, 25),
    "Metal4": (50, 25),  "Metal5": (67, 25), "TopMetal1": (126, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def um(value):
    return int(round(value * 1000))


def layer(name):
    return layout.layer(*LAYERS[name])

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def device(name, **params):
    """One kit PCell. Sizes go in as strings such as '2u', via counts as integers."""
    return layout.create_cell(name, "SG13_dev", params)


def place(parent, child, x, y, rotation=0, mirror=False):
    trans = db.Trans(rotation, mirror, um(x), um(y))
    return parent.insert(db.CellInstArray(child.cell_index(), trans))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def path(cell, name, width, points):
    """An explicit wire with square ends half its width past each end point."""
    wire = db.Path([db.Point(um(x), um(y)) for x, y in points], um(width), um(width / 2), um(width / 2))
    cell.shapes(layer(name)).insert(wire)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """A stack of vias between two metals, centred on (x, y)."""
    stack = device("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                   vt1_columns=columns, vt1_rows=rows, vt2_columns=columns, vt2_rows=rows)
    return place(cell, stack, x, y)


def pin(cell, metal, name, x, y):
    """A port label on a metal's pin-text layer, over drawn metal at (x, y)."""
    cell.shapes(layout.layer(*PIN_TEXT[metal])).insert(db.Text(name, db.Trans(um(x), um(y))))


def write(cell, path_name):
    os.makedirs(os.path.dirname(path_name), exist_ok=True)
    cell.write(path_name)


# -----------------------------------------------------------------------------
# Substrate ties and rings
# -----------------------------------------------------------------------------

SUBSTRATE = (40, 0)            # Magic reads pSD Activ as a tap only under it


def tie_strip(cell, x1, y1, x2, y2):
    """A pSD Activ strip with one row of contacts along it, on Metal1."""
    for name in ("Activ", "Metal1"):
        box(cell, name, x1, y1, x2, y2)
    box(cell, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    cell.shapes(layout.layer(*SUBSTRATE)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    # contacts 0.16 um at 0.36 um pitch, 0.25 um clear of the strip ends
    along_x = x2 - x1 > y2 - y1
    start, end = (x1, x2) if along_x else (y1, y2)
    middle = (y1 + y2) / 2 if along_x else (x1 + x2) / 2
    count = int((end - start - 0.5 - 0.16) / 0.36) + 1
    first = round((start + end - (count - 1) * 0.36) / 2 / 0.005) * 0.005
    for index in range(count):
        centre = first + index * 0.36
        if along_x:
            box(cell, "Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        else:
            box(cell, "Cont", middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)


def tap_ring(cell, x1, y1, x2, y2, well):
    """A 0.5 um tie ring: p+ in the substrate, or n+ in an NWell."""
    sides = [(x1, y1, x2, y1 + 0.5), (x1, y2 - 0.5, x2, y2),
             (x1, y1, x1 + 0.5, y2), (x2 - 0.5, y1, x2, y2)]
    for side in sides:
        box(cell, "Activ", *side)
        box(cell, "Metal1", *side)
        if not well:
            box(cell, "pSD", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
    steps = int((x2 - x1 - 0.5) / 0.4)
    for i in range(steps + 1):
        x = x1 + 0.25 + i * (x2 - x1 - 0.5) / steps
        contact(cell, x, y1 + 0.25)
        contact(cell, x, y2 - 0.25)
    steps = int((y2 - y1 - 0.5) / 0.4)
    for i in range(1, steps):
        y = y1 + 0.25 + i * (y2 - y1 - 0.5) / steps
        contact(cell, x1 + 0.25, y)
        contact(cell, x2 - 0.25, y)


# -----------------------------------------------------------------------------
# Transistor rows
# -----------------------------------------------------------------------------

CONTACT = 0.16
TRACK = 0.3


class Row:
    """Strip and gate centres of one MOS PCell as placed."""

    def __init__(self, x, y, finger, length, fingers):
        pitch = length + 0.38
        self.strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        self.gates = [x + 0.34 + length / 2 + k * pitch for k in range(fingers)]
        self.bottom = y
        self.top = y + finger
        self.length = length


def transistor(cell, kind, x, y, finger, length, fingers):
    total = round(finger * fingers, 3)
    place(cell, device(kind, w=f"{total:g}u", l=f"{length:g}u", ng=str(fingers)), x, y)
    return Row(x, y, finger, length, fingers)


def snap(value):
    return round(value / 0.01) * 0.01


def contact(cell, x, y):
    x, y = snap(x), snap(y)
    box(cell, "Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)


def gate_pad(cell, row, first, last, side):
    """Poly bar over gates first..last past one end of the fingers, with a Metal1 pad."""
    if side > 0:
        poly, centre = row.top + 0.07, row.top + 0.32
    else:
        poly, centre = row.bottom - 0.47, row.bottom - 0.32
    left, right = row.gates[first], row.gates[last]
    box(cell, "GatPoly", left - row.length / 2, poly, right + row.length / 2, poly + 0.40)
    for x in row.gates[first:last + 1]:
        contact(cell, x, centre)
    box(cell, "Metal1", left - 0.2, centre - 0.13, right + 0.2, centre + 0.13)
    return centre


def strip_to(cell, row, k, y):
    """Carry a source or drain strip's Metal1 out of the device to height y."""
    x = row.strips[k]
    edge = row.top if y > row.top else row.bottom
    box(cell, "Metal1", x - 0.08, min(edge, y - 0.13), x + 0.08, max(edge, y + 0.13))


def tie_pad(cell, row, k, first, last, side):
    """Gates first..last tied to strip k (a diode or a dummy)."""
    centre = gate_pad(cell, row, first, last, side)
    strip_to(cell, row, k, centre)
    x = row.strips[k]
    box(cell, "Metal1", min(x - 0.08, row.gates[first] - 0.2), centre - 0.13,
        max(x + 0.08, row.gates[last] + 0.2), centre + 0.13)
    return centre


def stack(cell, x, y, bottom, top, columns=1, rows=1):
    """A via stack with enough Metal2 round it for the area rule."""
    via(cell, x, y, bottom, top, columns, rows)
    box(cell, "Metal2", x - 0.3, y - 0.15, x + 0.3, y + 0.15)


def hline(cell, name, y, x1, x2, width=TRACK):
    path(cell, name, width, [(x1, y), (x2, y)])


def vline(cell, name, x, y1, y2, width=TRACK):
    path(cell, name, width, [(x, y1), (x, y2)])


def port(cell, name, x1, y1, x2, y2):
    """A block's port on Metal3, at the edge where the top cell lands on it.
    Only the top cell labels nets, so name says which port this is and draws nothing."""
    box(cell, "Metal3", x1, y1, x2, y2)


# -----------------------------------------------------------------------------
# Cuts and pads
# -----------------------------------------------------------------------------

def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def poly_contact(cell, x, y):
    square(cell, "Cont", x, y, 0.16)
    box(cell, "Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)


def via1(cell, x, y):
    square(cell, "Via1", x, y, 0.19)
    box(cell, "Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    box(cell, "Metal2", x - 0.18, y - 0.15, x + 0.18, y + 0.15)


def via2(cell, x, y):
    square(cell, "Via2", x, y, 0.19)
    box(cell, "Metal2", x - 0.18, y - 0.15, x + 0.18, y + 0.15)
    box(cell, "Metal3", x - 0.18, y - 0.15, x + 0.18, y + 0.15)


def rail_via(cell, x, y):
    via1(cell, x, y)
    square(cell, "Metal2", x, y, 0.4)
    via2(cell, x, y)


def track(cell, name, x1, x2, y, width=0.3):
    box(cell, name, x1, y - width / 2, x2, y + width / 2)


def wire(cell, x, y1, y2):
    box(cell, "Metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


# -----------------------------------------------------------------------------
# Top-level wires
# -----------------------------------------------------------------------------

WIRE = 0.5


def down(cell, x, y_top, y_bottom, width=WIRE):
    """A Metal4 wire with Via3 at both ends, onto Metal3 below."""
    path(cell, "Metal4", width, [(x, y_top), (x, y_bottom)])
    via(cell, x, y_top, "Metal3", "Metal4", columns=2, rows=2)
    via(cell, x, y_bottom, "Metal3", "Metal4", columns=2, rows=2)


def run(cell, y, x1, x2, width=WIRE):
    path(cell, "Metal3", width, [(x1, y), (x2, y)])

