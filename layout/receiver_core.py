# =============================================================================
# receiver_core.py  Receiver core layout from the kit's PCells
# =============================================================================

import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes its preprocessed modules under fixed names in
# the temporary folder and deletes them, so two layout runs at once (planted
# faults are built in parallel) race; each run gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="receiver_core_")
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
# Passive array floor plan
# -----------------------------------------------------------------------------

# Line p is drawn on the left and mirrored about CENTRE for line n.

# capacitor array
CAP            = 9.95          # barrier, node and replica shunt
CAP_TAP        = 36.5
PLATE          = 0.6           # Metal5 beyond MIM (MIM.c)
INSET          = 0.565         # TopMetal1 inside MIM for the 9.95 um cell
PITCH          = 12.0          # column and row pitch, 0.85 um between plates
SHIELD         = 1.64          # vss TopMetal1 beside each column pair
SHIELD_GAP     = 1.075         # MIM to shield, TM1.b from the top plate
COLUMN_REPLICA = SHIELD + SHIELD_GAP + CAP / 2
COLUMN_NODE    = COLUMN_REPLICA + PITCH
SHIELD_INNER   = COLUMN_NODE + CAP / 2 + SHIELD_GAP
TAP_LEFT       = SHIELD_INNER + SHIELD + 1.7
CENTRE         = TAP_LEFT + CAP_TAP / 2
WIDTH          = 2 * CENTRE
ROW_LOW        = 27.1
ROW_MID        = ROW_LOW + PITCH
ROW_TOP        = ROW_MID + PITCH
TX_GROUND_Y    = 65.5          # Metal5 bar joining both replica barriers
TOP            = 67.0

# resistor array
RES_W          = 2.0
RES_L          = 6.95
RES_PITCH      = 3.0
RES_BOTTOM     = 12.45
RES_TOP        = RES_BOTTOM + RES_L
ARRAY_CENTRE   = (COLUMN_REPLICA + COLUMN_NODE) / 2
RES_REPLICA    = ARRAY_CENTRE - RES_PITCH / 2
RES_NODE       = ARRAY_CENTRE + RES_PITCH / 2
RES_DUMMIES    = (ARRAY_CENTRE - 1.5 * RES_PITCH, ARRAY_CENTRE + 1.5 * RES_PITCH)
HEAD           = 0.41          # rhigh contact head reaches this far past the body

# centre resistors, drawn across
ROW_XRB        = 9.5
ROW_XRD2       = 12.0
ROW_XRD1       = 14.5

# routing rows
BUS_Y          = 20.6          # tap, Metal2
LANDING_Y      = 24.5          # TopMetal1 down to Metal4
PORT_Y         = 0.75

# substrate ties
TIE_WIDTH      = 0.5
RING_BOTTOM    = 2.2
RING_TOP       = 22.0
RING_OUTER     = RES_DUMMIES[0] - RES_W / 2 - 1.7
RING_INNER     = RES_DUMMIES[1] + RES_W / 2 + 1.2
TIE_ROW        = 7.8
XMB_X          = CENTRE - 2.91
XMB_Y          = 4.2
XMB_TIES       = (CENTRE - 4.5, CENTRE + 4.0)

SUBSTRATE = (40, 0)            # Magic reads pSD Activ as a tap only under it


# -----------------------------------------------------------------------------
# Passive array mirrored drawing
# -----------------------------------------------------------------------------

def mirror_x(x, side):
    return x if side == "p" else WIDTH - x


def side_box(cell, name, side, x1, y1, x2, y2):
    a, b = mirror_x(x1, side), mirror_x(x2, side)
    box(cell, name, min(a, b), y1, max(a, b), y2)


def side_path(cell, name, side, width, points):
    path(cell, name, width, [(mirror_x(x, side), y) for x, y in points])


def side_place(cell, child, side, x, y):
    if side == "p":
        return place(cell, child, x, y)
    return place(cell, child, WIDTH - x, y, rotation=2, mirror=True)


def side_via(cell, side, x, y, bottom, top, columns=1, rows=1):
    return via(cell, mirror_x(x, side), y, bottom, top, columns, rows)


# -----------------------------------------------------------------------------
# Passive array substrate ties
# -----------------------------------------------------------------------------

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


def draw_ties(cell):
    top = RING_TOP + TIE_WIDTH
    tie_strip(cell, RING_OUTER, RING_BOTTOM, WIDTH - RING_OUTER, RING_BOTTOM + TIE_WIDTH)
    tie_strip(cell, RING_OUTER, RING_TOP, WIDTH - RING_OUTER, top)

    # one bay for each resistor array, one for the centre
    for x in (RING_OUTER, RING_INNER, WIDTH - RING_INNER - TIE_WIDTH, WIDTH - RING_OUTER - TIE_WIDTH):
        tie_strip(cell, x, RING_BOTTOM + TIE_WIDTH, x + TIE_WIDTH, RING_TOP)

    # XMB in its own bay below the centre resistors
    tie_strip(cell, RING_INNER + TIE_WIDTH, TIE_ROW, WIDTH - RING_INNER - TIE_WIDTH, TIE_ROW + TIE_WIDTH)
    for x in XMB_TIES:
        tie_strip(cell, x, RING_BOTTOM + TIE_WIDTH, x + TIE_WIDTH, TIE_ROW)


# -----------------------------------------------------------------------------
# Passive array line
# -----------------------------------------------------------------------------

def draw_line(cell, side):
    cap = device("cmim", w="9.95u", l="9.95u")
    resistor = device("rhigh", w="2u", l="6.95u", b="0")
    left_replica = COLUMN_REPLICA - CAP / 2
    left_node = COLUMN_NODE - CAP / 2

    # capacitors, node column inside, replica column outside, drawn alike
    side_place(cell, cap, side, left_node, ROW_TOP)                                   # XC1P
    side_place(cell, cap, side, left_node, ROW_MID)                                   # XC2P
    side_place(cell, cap, side, left_node, ROW_LOW)                                   # XCNP
    side_place(cell, cap, side, left_replica, ROW_TOP)                                # XC1RP
    side_place(cell, cap, side, left_replica, ROW_MID)                                # XC2RP
    side_place(cell, cap, side, left_replica, ROW_LOW)                                # XCRP

    # Metal5 plates: each column's middle node joins its upper pair, vss its lowest cap
    for left in (left_node, left_replica):
        side_box(cell, "Metal5", side, left - PLATE, ROW_MID + CAP + PLATE,
                 left + CAP + PLATE, ROW_TOP - PLATE)
    plate_left_node = left_node - PLATE
    plate_right_node = left_node + CAP + PLATE
    plate_left_replica = left_replica - PLATE
    side_box(cell, "Metal5", side, left_replica + CAP + PLATE, ROW_LOW - PLATE,
             plate_left_node, ROW_LOW + CAP + PLATE)
    side_box(cell, "Metal5", side, plate_right_node, ROW_LOW - PLATE,
             TAP_LEFT - PLATE, ROW_LOW + CAP + PLATE)

    # vss shields outside the pair, so that node and replica face alike
    shield_outer = left_replica - SHIELD_GAP - SHIELD
    plate_top = ROW_MID + CAP + PLATE
    side_box(cell, "Metal5", side, shield_outer, ROW_LOW - PLATE,
             plate_left_replica, ROW_LOW + CAP + PLATE)
    side_box(cell, "Metal5", side, shield_outer, ROW_LOW - PLATE, plate_left_replica - 0.7, plate_top)
    side_box(cell, "Metal5", side, plate_right_node + 0.7, ROW_LOW - PLATE, TAP_LEFT - PLATE, plate_top)
    for x in (shield_outer, SHIELD_INNER):
        side_box(cell, "TopMetal1", side, x, ROW_LOW - PLATE, x + SHIELD, plate_top)
        for index in range(9):
            y = ROW_LOW + 0.9 + 2.5 * index
            side_box(cell, "TopVia1", side, x + SHIELD / 2 - 0.21, y - 0.21, x + SHIELD / 2 + 0.21, y + 0.21)

    # top plates, node and replica strapped alike
    joint_low = ROW_LOW + CAP - INSET
    joint_high = ROW_MID + INSET
    for column in (COLUMN_NODE, COLUMN_REPLICA):
        side_box(cell, "TopMetal1", side, column - 2, joint_low - 0.5, column + 2, joint_high + 0.5)
        side_box(cell, "TopMetal1", side, column - 1, LANDING_Y, column + 1, ROW_LOW + INSET + 0.5)
        side_via(cell, side, column, LANDING_Y, "Metal4", "TopMetal1")

    # transmit plates to the top edge, the transmit ground through the Metal5 bar
    for column in (COLUMN_NODE, COLUMN_REPLICA):
        side_box(cell, "TopMetal1", side, column - 2, ROW_TOP + CAP - INSET - 0.5, column + 2, TOP)
    for dx in (-1.0, 0.0, 1.0):
        x = COLUMN_REPLICA + dx
        side_box(cell, "TopVia1", side, x - 0.21, TX_GROUND_Y - 0.21, x + 0.21, TX_GROUND_Y + 0.21)

    # resistor array: dummy, replica, node, dummy
    for x in (RES_DUMMIES[0], RES_REPLICA, RES_NODE, RES_DUMMIES[1]):
        side_place(cell, resistor, side, x - RES_W / 2, RES_BOTTOM)

    # tap ends to the Metal2 bus
    head_low = RES_BOTTOM - HEAD
    head_high = RES_TOP + HEAD
    for x in (RES_REPLICA, RES_NODE):
        side_box(cell, "Metal1", side, x - 0.98, RES_TOP + 0.15, x + 0.98, BUS_Y + 0.31)
        side_via(cell, side, x, BUS_Y, "Metal1", "Metal2", 2, 2)

    # dummies to the ring
    for x, ring in ((RES_DUMMIES[0], RING_OUTER), (RES_DUMMIES[1], RING_INNER + TIE_WIDTH)):
        for y1, y2 in ((head_low, RES_BOTTOM - 0.15), (RES_TOP + 0.15, head_high)):
            side_box(cell, "Metal1", side, min(ring, x - 0.98), y1, max(ring, x + 0.98), y2)

    # node and replica on Metal4, equal jogs, down to the ports
    for column, x in ((COLUMN_NODE, RES_NODE), (COLUMN_REPLICA, RES_REPLICA)):
        side_path(cell, "Metal4", side, 0.6, [(column, LANDING_Y), (x, LANDING_Y), (x, PORT_Y)])
        side_box(cell, "Metal1", side, x - 0.98, RES_BOTTOM - 1.2, x + 0.98, RES_BOTTOM - 0.15)
        side_via(cell, side, x, RES_BOTTOM - 0.85, "Metal1", "Metal4", 2, 2)
        side_via(cell, side, x, PORT_Y, "Metal3", "Metal4", 2, 2)
        side_box(cell, "Metal3", side, x - 0.75, 0, x + 0.75, 1.5)


# -----------------------------------------------------------------------------
# Passive array centre: divider, tap capacitor, tail bias
# -----------------------------------------------------------------------------

def across(cell, length, centre_x, bottom):
    """One 1 um rhigh laid along x about centre_x, returning the x of its two contact heads."""
    resistor = device("rhigh", w="1u", l="%gu" % length, b="0")
    place(cell, resistor, centre_x + length / 2, bottom, rotation=1)
    return centre_x - length / 2 - 0.28, centre_x + length / 2 + 0.28


def draw_centre(cell):
    # tap capacitor, top plate to the bus, bottom plate to the ring
    place(cell, device("cmim", w="36.5u", l="36.5u"), TAP_LEFT, ROW_LOW)
    box(cell, "TopMetal1", CENTRE - 1, BUS_Y, CENTRE + 1, ROW_LOW + 0.5)
    via(cell, CENTRE, BUS_Y, "Metal2", "TopMetal1", 2, 2)
    for x in (CENTRE - 10, CENTRE + 10):
        box(cell, "Metal5", x - 0.5, RING_TOP, x + 0.5, ROW_LOW - PLATE + 0.3)
        via(cell, x, RING_TOP + TIE_WIDTH / 2, "Metal1", "Metal5", 2, 2)

    # tap bus across both arrays
    box(cell, "Metal2", RES_REPLICA, BUS_Y - 0.3, WIDTH - RES_REPLICA, BUS_Y + 0.3)

    # divider and tail resistor, divider heads aligned on the ref side
    xrb_left, xrb_right = across(cell, 39.5, CENTRE, ROW_XRB)
    xrd2_left, xrd2_right = across(cell, 33.0, CENTRE, ROW_XRD2)
    xrd1_left, xrd1_right = across(cell, 22.0, xrd2_left + 0.28 + 11.0, ROW_XRD1)

    # ref down to the buffer below
    ref_x = xrd1_left - 0.4
    box(cell, "Metal1", xrd1_left - 0.75, ROW_XRD2, xrd1_left + 0.13, ROW_XRD1 + 1)
    via(cell, ref_x, ROW_XRD1 + 0.5, "Metal1", "Metal3", 2, 2)
    path(cell, "Metal3", 0.6, [(ref_x, ROW_XRD1 + 0.5), (ref_x, 0.3)])

    # tap from the bus down to the buffer
    tap_x = CENTRE + 12.0
    via(cell, tap_x, BUS_Y, "Metal2", "Metal4", 2, 2)
    path(cell, "Metal4", 0.8, [(tap_x, BUS_Y), (tap_x, PORT_Y)])
    via(cell, tap_x, PORT_Y, "Metal3", "Metal4", 2, 2)
    box(cell, "Metal3", tap_x - 0.75, 0, tap_x + 0.75, 1.5)

    # transmit ground bar across the top edge
    box(cell, "Metal5", COLUMN_REPLICA - 2, TX_GROUND_Y - 0.6, WIDTH - COLUMN_REPLICA + 2, TX_GROUND_Y + 0.6)

    # vdd
    box(cell, "Metal1", xrd1_right - 0.13, ROW_XRD1, xrd1_right + 0.75, ROW_XRD1 + 1)
    via(cell, xrd1_right + 0.4, ROW_XRD1 + 0.5, "Metal1", "Metal2", 2, 2)
    box(cell, "Metal1", xrb_right - 0.13, ROW_XRB, xrb_right + 0.75, ROW_XRB + 1)
    via(cell, xrb_right + 0.4, ROW_XRB + 0.5, "Metal1", "Metal2", 2, 2)
    vdd_x = xrb_right + 0.4
    path(cell, "Metal2", 0.6, [(xrd1_right + 0.4, ROW_XRD1 + 0.5), (vdd_x, ROW_XRD1 + 0.5), (vdd_x, PORT_Y)])

    # divider foot to the ring
    box(cell, "Metal1", xrd2_right - 0.13, ROW_XRD2, WIDTH - RING_INNER, ROW_XRD2 + 1)

    # XMB, gates joined above the fingers and tied to the drains
    place(cell, device("nmosHV", w="8u", l="1u", ng="4"), XMB_X, XMB_Y)
    box(cell, "GatPoly", XMB_X + 0.34, XMB_Y + 2.18, XMB_X + 5.48, XMB_Y + 2.9)
    box(cell, "ThickGateOx", XMB_X - 0.27, XMB_Y - 0.52, XMB_X + 6.09, XMB_Y + 3.2)
    for finger in (0.84, 2.22, 3.6, 4.98):
        box(cell, "Cont", XMB_X + finger - 0.08, XMB_Y + 2.55, XMB_X + finger + 0.08, XMB_Y + 2.71)
    gate_y = XMB_Y + 2.63
    box(cell, "Metal1", XMB_X + 0.3, gate_y - 0.15, XMB_X + 5.52, gate_y + 0.15)
    for drain in (1.45, 4.21):
        box(cell, "Metal1", XMB_X + drain, XMB_Y + 1.9, XMB_X + drain + 0.16, gate_y)
    for source in (0.07, 2.83, 5.59):
        box(cell, "Metal1", XMB_X + source, RING_BOTTOM + 0.25, XMB_X + source + 0.16, XMB_Y + 0.1)

    # vbias
    box(cell, "Metal1", xrb_left - 0.75, ROW_XRB, xrb_left + 0.13, ROW_XRB + 1)
    via(cell, xrb_left - 0.4, ROW_XRB + 0.5, "Metal1", "Metal2", 2, 2)
    via(cell, CENTRE, gate_y, "Metal1", "Metal2", 2, 2)
    path(cell, "Metal2", 0.6, [(xrb_left - 0.4, ROW_XRB + 0.5), (xrb_left - 0.4, gate_y),
                               (CENTRE, gate_y), (CENTRE, PORT_Y)])

    # ports
    via(cell, CENTRE, PORT_Y, "Metal2", "Metal3", 2, 2)
    box(cell, "Metal3", CENTRE - 0.75, 0, CENTRE + 0.75, 1.5)

    box(cell, "Metal3", vdd_x - 2.5, 0, vdd_x + 2.5, 3.0)
    for dx in (-1.5, 0, 1.5):
        via(cell, vdd_x + dx, PORT_Y, "Metal2", "Metal3", 2, 2)
    path(cell, "Metal2", 0.6, [(vdd_x - 1.5, PORT_Y), (vdd_x + 1.5, PORT_Y)])

    vss_x = WIDTH - vdd_x
    box(cell, "Metal3", vss_x - 2.5, 0, vss_x + 2.5, 3.0)
    for dx in (-1.5, 0, 1.5):
        via(cell, vss_x + dx, RING_BOTTOM + TIE_WIDTH / 2, "Metal1", "Metal3", 2, 2)
    return {"ref": ref_x, "tap": tap_x, "vbias": CENTRE, "vdd": vdd_x, "vss": vss_x}


# -----------------------------------------------------------------------------
# Passive array cell
# -----------------------------------------------------------------------------

def draw_passives():
    cell = layout.create_cell("receiver_passives")
    draw_line(cell, "p")
    draw_line(cell, "n")
    ports = draw_centre(cell)
    draw_ties(cell)
    return cell, ports


# -----------------------------------------------------------------------------
# Comparator transistor rows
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


def port(cell, name, x1, y1, x2, y2):
    """A block's port on Metal3, at the edge where the top cell lands on it.
    Only the top cell labels nets, so name says which port this is and draws nothing."""
    box(cell, "Metal3", x1, y1, x2, y2)

# -----------------------------------------------------------------------------
# Comparator
# -----------------------------------------------------------------------------

def draw_comparator():
    cell = layout.create_cell("comparator")

    # ptap ring and cell edges
    left, bottom, right, top = -2.2, -20.2, 32.8, 29.4
    tap_ring(cell, left, bottom, right, top, well=False)
    ring_left, ring_right = left + 0.25, right - 0.25
    edge_top, edge_right = top + 0.03, right + 0.03

    # input quad A B B A, each half two 3 um fingers, dummies tied to tail
    for x, n in [(0, 1), (1.38, 2), (4.14, 2), (6.90, 2), (9.66, 2), (12.42, 1)]:
        transistor(cell, "nmosHV", x, 0, 3, 1, n)
    q = Row(0, 0, 3, 1, 10)
    tie_pad(cell, q, 0, 0, 0, -1)
    tie_pad(cell, q, 10, 9, 9, -1)
    for first in (1, 3, 5, 7):
        gate_pad(cell, q, first, first + 1, -1)
    hline(cell, "Metal2", 0.5, q.strips[2], q.strips[8])
    hline(cell, "Metal2", 1.5, q.strips[0], q.strips[10])
    hline(cell, "Metal2", 2.5, q.strips[2], q.strips[8])
    for k in (0, 1, 3, 5, 7, 9, 10):
        via(cell, q.strips[k], 1.5, "Metal1", "Metal2")
    for k in (2, 8):
        via(cell, q.strips[k], 0.5, "Metal1", "Metal2")
    for k in (4, 6):
        via(cell, q.strips[k], 2.5, "Metal1", "Metal2")

    # inm to the inner halves on Metal2, inp to the outer ones through Metal1
    for k in (4, 6):
        via(cell, q.strips[k], -0.32, "Metal1", "Metal2")
        vline(cell, "Metal2", q.strips[k], -0.32, -1.0)
    hline(cell, "Metal2", -1.0, q.strips[4], 15.1)
    for k in (2, 8):
        vline(cell, "Metal1", q.strips[k], -0.4, -1.6)
        via(cell, q.strips[k], -1.6, "Metal1", "Metal2")
    hline(cell, "Metal2", -1.6, -1.0, q.strips[8])
    for x, y in [(-1.0, -1.6), (15.1, -1.0)]:
        via(cell, x, y, "Metal2", "Metal3")
        vline(cell, "Metal3", x, y, edge_top - 0.5)
    port(cell, "inp", -1.5, edge_top - 1.0, -0.5, edge_top)
    port(cell, "inm", 14.6, edge_top - 1.0, 15.6, edge_top)

    # load resistors A B B A, 2 um halves over the drain strips
    base = 4.5
    for centre in (2.82, 5.64, 8.46, 11.28):
        place(cell, device("rhigh", w="2u", l="21.4u", b="0"), centre - 1.0, base)
    for k in (2, 4, 6, 8):
        strip_to(cell, q, k, base - 0.28)
    box(cell, "Metal1", 1.84, base + 21.55, 16.78, base + 22.05)

    # latch quad A B B A, 4 um fingers, A gates to dp and B gates to dm
    for x, n in [(0, 1), (0.88, 2), (2.64, 2), (4.40, 2), (6.16, 2), (7.92, 1)]:
        transistor(cell, "nmosHV", 2.5 + x, -6.6, 4, 0.5, n)
    lt = Row(2.5, -6.6, 4, 0.5, 10)
    tie_pad(cell, lt, 0, 0, 0, -1)
    tie_pad(cell, lt, 10, 9, 9, -1)
    for first in (1, 3, 5, 7):
        gate_pad(cell, lt, first, first + 1, -1)
    hline(cell, "Metal2", -5.6, lt.strips[2], lt.strips[8])
    hline(cell, "Metal2", -4.6, lt.strips[0], lt.strips[10])
    hline(cell, "Metal2", -3.6, lt.strips[2], lt.strips[8])
    for k in (0, 1, 3, 5, 7, 9, 10):
        via(cell, lt.strips[k], -4.6, "Metal1", "Metal2")
    for k in (2, 8):
        via(cell, lt.strips[k], -5.6, "Metal1", "Metal2")
    for k in (4, 6):
        via(cell, lt.strips[k], -3.6, "Metal1", "Metal2")
    for k in (4, 6):
        via(cell, lt.strips[k], -6.92, "Metal1", "Metal2")
        vline(cell, "Metal2", lt.strips[k], -6.92, -7.7)
    for k in (2, 8):
        vline(cell, "Metal1", lt.strips[k], -7.0, -8.3)
        via(cell, lt.strips[k], -8.3, "Metal1", "Metal2")

    # dm and dp spines, tail pair and tailx between them
    spines = [(6.45, [0.5, -5.6, -7.7]), (7.65, [2.5, -3.6, -8.3]),
              (5.25, [1.5, -13.5, -17.0]), (8.85, [1.5, -13.5, -17.0]), (7.05, [-4.6, -10.0])]
    for x, stops in spines:
        vline(cell, "Metal3", x, max(stops), min(stops))
        for y in stops:
            via(cell, x, y, "Metal2", "Metal3")

    # tail sources, XMT2 above the two halves of XMT1
    for y, drain in [(-11.5, -10.0), (-15.0, -13.5), (-18.5, -17.0)]:
        tail = transistor(cell, "nmosHV", 1.38, y, 2, 1, 8)
        gate_pad(cell, tail, 0, 7, -1)
        hline(cell, "Metal2", drain, tail.strips[1], tail.strips[7])
        hline(cell, "Metal2", drain - 1.0, ring_left, tail.strips[8])
        via(cell, ring_left, drain - 1.0, "Metal1", "Metal2")
        for k in range(9):
            via(cell, tail.strips[k], drain - (k + 1) % 2, "Metal1", "Metal2")
        box(cell, "Metal1", tail.gates[7], y - 0.45, 16.75, y - 0.19)
        stack(cell, 16.6, y - 0.32, "Metal1", "Metal3")
    box(cell, "ThickGateOx", 1.11, -19.02, 12.99, -8.98)

    # vbias spine and the top edge ports
    vline(cell, "Metal3", 16.6, -18.82, edge_top - 0.5)
    port(cell, "vbias", 16.1, edge_top - 1.0, 17.1, edge_top)
    port(cell, "vdd", 3.0, base + 21.7, 11.0, edge_top)
    for x in (4.0, 6.0, 8.0, 10.0):
        stack(cell, x, base + 21.8, "Metal1", "Metal3", columns=2)

    draw_output_stage(cell, ring_right, edge_right)

    # vss strap on the right edge
    port(cell, "vss", edge_right - 1.0, -19.0, edge_right, -16.0)
    via(cell, ring_right, -17.5, "Metal1", "Metal3", rows=3)

    shift = cell.bbox()
    cell.transform(db.Trans(-shift.left, -shift.bottom))
    return cell


def draw_output_stage(cell, ring_right, edge_right):
    x0 = 18.0
    lines = {"p1": 27.2, "p2": 27.8, "n1": 28.4, "n2": 29.0,
             "a": 29.6, "b": 30.2, "out_b": 30.8, "out": 31.4}
    spans = {name: [] for name in lines}

    def run(net, row, k, y, width=TRACK):
        """Strip k of a row to its net's channel line on Metal2."""
        via(cell, row.strips[k], y, "Metal1", "Metal2")
        hline(cell, "Metal2", y, row.strips[k], lines[net], width)
        spans[net].append(y)

    def gate_run(net, x, pad, y):
        """A gate pad to its net's channel line: Metal2 down or up to track y."""
        via(cell, x, pad, "Metal1", "Metal2")
        vline(cell, "Metal2", x, pad, y)
        hline(cell, "Metal2", y, x, lines[net])
        spans[net].append(y)

    def vss_run(x, y):
        via(cell, x, y, "Metal1", "Metal2")
        hline(cell, "Metal2", y, x, ring_right)
        via(cell, ring_right, y, "Metal1", "Metal2")

    # PMOS mirrors: XMP5 XMP1, XMP2 XMP6 over XMP3 XMP4, XMP8 XMP7
    pa = transistor(cell, "pmosHV", x0, 22, 4, 0.5, 2)
    pb = transistor(cell, "pmosHV", x0 + 3.5, 22, 4, 0.5, 2)
    pc = transistor(cell, "pmosHV", x0, 15, 4, 0.5, 2)
    pd = transistor(cell, "pmosHV", x0 + 3.5, 15, 4, 0.45, 2)
    tie_pad(cell, pa, 2, 0, 1, 1)
    tie_pad(cell, pb, 0, 0, 1, 1)
    run("n1", pa, 0, 22.4)
    run("n2", pb, 2, 23.0)
    run("p2", pb, 0, 24.2)
    run("p1", pa, 2, 24.8)
    for row in (pa, pb):
        via(cell, row.strips[1], 23.6, "Metal1", "Metal2")
    hline(cell, "Metal2", 23.6, pa.strips[1], 25.03)

    pad = gate_pad(cell, pc, 0, 0, 1)
    gate_pad(cell, pc, 1, 1, 1)
    gate_run("p1", pc.gates[0], pad, 20.5)
    gate_run("p2", pc.gates[1], pad, 19.9)
    pad = gate_pad(cell, pd, 0, 0, -1)
    gate_pad(cell, pd, 1, 1, -1)
    gate_run("a", pd.gates[0], pad, 13.4)
    gate_run("b", pd.gates[1], pad, 14.0)
    run("a", pc, 0, 15.5)
    run("b", pc, 2, 16.1)
    run("out_b", pd, 0, 16.7)
    run("out", pd, 2, 17.3)
    for row in (pc, pd):
        via(cell, row.strips[1], 18.0, "Metal1", "Metal2")
    hline(cell, "Metal2", 18.0, pc.strips[1], 25.03)

    # NWell with its ntap ring to vdd
    box(cell, "ThickGateOx", 17.38, 14.38, 24.18, 26.62)
    tap_ring(cell, 16.28, 13.28, 25.28, 27.72, well=True)
    box(cell, "NWell", 15.88, 12.88, 25.68, 28.12)
    for y in (18.0, 23.6):
        via(cell, 25.03, y, "Metal1", "Metal2")

    # NMOS mirrors: XMN1 XMN2 and XMN4 XMN3, gates at the bottom
    na = transistor(cell, "nmosHV", x0, 9, 2, 0.5, 2)
    nb = transistor(cell, "nmosHV", x0 + 3.5, 9, 2, 0.5, 2)
    tie_pad(cell, na, 0, 0, 1, -1)
    tie_pad(cell, nb, 2, 0, 1, -1)
    run("n1", na, 0, 9.25, 0.26)
    run("b", na, 2, 9.75, 0.26)
    run("a", nb, 0, 10.25, 0.26)
    run("n2", nb, 2, 10.75, 0.26)
    for row in (na, nb):
        strip_to(cell, row, 1, 11.5)
    box(cell, "Metal1", na.strips[1] - 0.08, 11.35, nb.strips[1] + 0.08, 11.65)
    vss_run(nb.strips[1], 11.5)

    # output inverters XMN6 XMN5
    nd = transistor(cell, "nmosHV", x0, 5, 2, 0.45, 2)
    pad = gate_pad(cell, nd, 0, 0, 1)
    gate_pad(cell, nd, 1, 1, 1)
    gate_run("a", nd.gates[0], pad, 8.45)
    gate_run("b", nd.gates[1], pad, 7.9)
    run("out_b", nd, 0, 5.4)
    run("out", nd, 2, 6.0)
    vss_run(nd.strips[1], 6.6)

    # rail-to-rail pair XM5 XM6, dp and dm from the latch tracks
    nm = transistor(cell, "nmosHV", x0, -4, 4, 0.5, 2)
    pad = gate_pad(cell, nm, 0, 0, -1)
    gate_pad(cell, nm, 1, 1, -1)
    vline(cell, "Metal1", nm.gates[0], pad - 0.08, -8.3)
    via(cell, nm.gates[0], -8.3, "Metal1", "Metal2")
    via(cell, nm.gates[1], pad, "Metal1", "Metal2")
    vline(cell, "Metal2", nm.gates[1], pad, -7.7)
    hline(cell, "Metal2", -7.7, 6.17, nm.gates[1])
    hline(cell, "Metal2", -8.3, 4.41, nm.gates[0])
    run("p1", nm, 0, -3.0)
    run("p2", nm, 2, -1.0)
    via(cell, nm.strips[1], -2.0, "Metal1", "Metal2")
    hline(cell, "Metal2", -2.0, 17.4, nm.strips[1])

    # bleeds XML1 XML2
    nl = transistor(cell, "nmosHV", x0, -10.5, 1, 2, 2)
    gate_pad(cell, nl, 0, 1, 1)
    box(cell, "Metal1", 16.45, -9.31, nl.gates[0], -9.05)
    stack(cell, 16.6, -9.18, "Metal1", "Metal3")
    strip_to(cell, nl, 0, -11.0)
    strip_to(cell, nl, 1, -11.6)
    run("p2", nl, 2, -10.0)
    via(cell, nl.strips[0], -11.0, "Metal1", "Metal2")
    hline(cell, "Metal2", -11.0, nl.strips[0], lines["p1"])
    spans["p1"].append(-11.0)
    vss_run(nl.strips[1], -11.6)

    # XMT3, gates on the XMT1 bar
    nt = transistor(cell, "nmosHV", x0, -15, 2, 1, 6)
    gate_pad(cell, nt, 0, 5, -1)
    box(cell, "Metal1", 16.45, -15.45, nt.gates[0], -15.19)
    hline(cell, "Metal2", -13.5, 17.4, nt.strips[5])
    for k in range(7):
        via(cell, nt.strips[k], -13.5 - (k + 1) % 2, "Metal1", "Metal2")
    hline(cell, "Metal2", -14.5, 12.5, ring_right)
    via(cell, ring_right, -14.5, "Metal1", "Metal2")

    # tailo line
    vline(cell, "Metal3", 17.4, -2.0, -13.5)
    for y in (-2.0, -13.5):
        via(cell, 17.4, y, "Metal2", "Metal3")

    # channel lines and the output ports
    for net, x in lines.items():
        vline(cell, "Metal3", x, min(spans[net]), max(spans[net]))
        for y in spans[net]:
            via(cell, x, y, "Metal2", "Metal3")
    vline(cell, "Metal3", lines["out_b"], 4.0, min(spans["out_b"]))
    hline(cell, "Metal3", 4.0, lines["out_b"], edge_right - 0.5)
    port(cell, "out_b", edge_right - 1.0, 3.5, edge_right, 4.5)
    hline(cell, "Metal3", 11.5, lines["out"], edge_right - 0.5)
    port(cell, "out", edge_right - 1.0, 11.0, edge_right, 12.0)


# -----------------------------------------------------------------------------
# Tap buffer channel
# -----------------------------------------------------------------------------

# Metal3 net lines between the NMOS and PMOS columns, left to right, with widths
BUFFER_LINES = [("vss", 0.8), ("b1", 0.3), ("tail", 0.3), ("ref", 0.3), ("vbias", 0.3),
                ("gn", 0.3), ("tap", 0.8), ("vb", 0.3), ("vbp", 0.3), ("gp", 0.3),
                ("d1", 0.3), ("a1", 0.3), ("va", 0.3), ("vdd", 0.8)]
LINE_SPACE = 0.35
ROW_GAP    = 1.4           # row top to the next row's fingers, room for a gate pad
RUN_SPACE  = 0.25          # Metal2 between runs inside a row


class Channel:
    """Vertical Metal3 net lines that every device terminal reaches on a Metal2 run."""

    def __init__(self, cell, left):
        self.cell = cell
        self.x, self.width, self.spans, self.runs = {}, {}, {}, []
        x = left
        for net, width in BUFFER_LINES:
            x += width / 2
            self.x[net], self.width[net], self.spans[net] = round(x, 3), width, []
            x += width / 2 + LINE_SPACE
        self.right = x - LINE_SPACE

    def land(self, net, x, y, width=TRACK):
        line = self.x[net]
        hline(self.cell, "Metal2", y, x, line, width)
        near = [other for other in self.spans[net] if abs(other - y) < 1.0]
        if near:
            # a second run close by shares the first one's via, joined on the line
            box(self.cell, "Metal2", line - 0.15, min(near + [y]), line + 0.15, max(near + [y]))
        else:
            via(self.cell, line, y, "Metal2", "Metal3")
        self.spans[net].append(y)
        self.runs.append((net, y, min(x, line), max(x, line), width))

    def check(self):
        """Fail on Metal2 runs of two nets that touch."""
        for index, (net, y, x1, x2, width) in enumerate(self.runs):
            for other, y_o, x1_o, x2_o, width_o in self.runs[index + 1:]:
                near = abs(y - y_o) < (width + width_o) / 2 + 0.21
                if other != net and near and x1 < x2_o + 0.3 and x1_o < x2 + 0.3:
                    raise ValueError(f"tap buffer runs {net} at {y} and {other} at {y_o} touch")

    def finish(self, reach):
        """Draw each line over its runs and on to the edges that reach lists."""
        for net, x in self.x.items():
            stops = self.spans[net] + reach.get(net, [])
            vline(self.cell, "Metal3", x, min(stops), max(stops), self.width[net])


def buffer_row(cell, channel, kind, y, finger, length, parts, toward, top_gates=(), bar=None):
    """One row of PCells at height y, every strip and gate run to its channel line.

    parts holds (x, strip nets, gate nets) for each PCell. Strip nets get levels
    inside the fingers; the bar net is carried up to a Metal1 bar above them.
    """
    rows = []
    for x, strips, gates in parts:
        total = round(finger * len(gates), 3)
        place(cell, device(kind, w=f"{total:g}u", l=f"{length:g}u", ng=str(len(gates))), x, y)
        rows.append((Row(x, y, finger, length, len(gates)), strips, gates))

    # strip levels, one a net
    nets = []
    for _, strips, _ in rows:
        for net in strips:
            if net not in nets and net != bar:
                nets.append(net)
    width = 0.6 if len(nets) <= 2 else TRACK
    margin = 0.15 + width / 2
    pitch = (finger - 2 * margin) / max(1, len(nets) - 1)
    width = min(width, round(pitch - RUN_SPACE, 2))
    for index, net in enumerate(nets):
        level = snap(y + margin + index * pitch) if len(nets) > 1 else snap(y + finger / 2)
        xs = [row.strips[k] for row, strips, _ in rows for k, name in enumerate(strips) if name == net]
        for x in xs:
            via(cell, x, level, "Metal1", "Metal2")
        channel.land(net, min(xs) if toward > 0 else max(xs), level, width)

    # bar above the fingers
    if bar:
        bar_y = snap(y + finger + 0.35)
        xs = []
        for row, strips, _ in rows:
            for k, name in enumerate(strips):
                if name == bar:
                    strip_to(cell, row, k, bar_y)
                    xs.append(row.strips[k])
        box(cell, "Metal1", min(xs) - 0.08, bar_y - 0.15, max(xs) + 0.08, bar_y + 0.15)
        end = max(xs) if toward > 0 else min(xs)
        via(cell, end, bar_y, "Metal1", "Metal2")
        channel.land(bar, end, bar_y)

    # gate pads, one a run of fingers on one net
    for row, _, gates in rows:
        first = 0
        while first < len(gates):
            last = first
            while last + 1 < len(gates) and gates[last + 1] == gates[first]:
                last += 1
            side = 1 if gates[first] in top_gates else -1
            pad = gate_pad(cell, row, first, last, side)
            x = row.gates[first] if toward > 0 else row.gates[last]
            via(cell, x, pad, "Metal1", "Metal2")
            channel.land(gates[first], x, pad)
            first = last + 1
    return rows


def cap_over(cell, channel, size, x, y, top_net, top_y, bottom_net, bottom_y):
    """A cap_cmim over the buffer, each plate reaching its channel line on Metal4 below it.
    Returns the top plate line's reach."""
    place(cell, device("cmim", w=f"{size:g}u", l=f"{size:g}u"), x, y)

    # top plate: TopMetal1 tab down past the Metal5 plate
    tab = x + 2.0
    box(cell, "TopMetal1", tab - 0.82, top_y - 0.82, tab + 0.82, y + 0.5)
    via(cell, tab, top_y, "Metal4", "TopMetal1")
    path(cell, "Metal4", 0.5, [(tab, top_y), (channel.x[top_net], top_y)])
    via(cell, channel.x[top_net], top_y, "Metal3", "Metal4")

    # bottom plate: Metal5 tab at the far side
    tab = x + size - 1.5
    box(cell, "Metal5", tab - 0.3, bottom_y - 0.3, tab + 0.3, y - 0.5)
    via(cell, tab, bottom_y, "Metal4", "Metal5")
    path(cell, "Metal4", 0.5, [(tab, bottom_y), (channel.x[bottom_net], bottom_y)])
    via(cell, channel.x[bottom_net], bottom_y, "Metal3", "Metal4")
    return [top_y]


# -----------------------------------------------------------------------------
# Tap buffer
# -----------------------------------------------------------------------------

def draw_tap_buffer():
    """The class-AB tap buffer with its Miller caps. Returns the cell and its line positions."""
    cell = layout.create_cell("tap_buffer")
    ring = 0.5

    # NMOS column, output device at the bottom with its translinear copy above it
    n_left = ring + 1.2
    n_right = n_left + 8 * 1.38 + 0.3 + 1.2 + ring
    channel = Channel(cell, n_right + 1.0)
    y = ring + 1.2
    n_rows = [
        # XMNO
        ("nmosHV", 5.0, 0.45, [(n_left, ["vss", "tap"] * 4 + ["vss"], ["gn"] * 8)], (), None),
        # XMB2
        ("nmosHV", 2.5, 0.45, [(n_left, ["b1", "vss"], ["b1"])], (), None),
        # XMB1 and XMB, one gate
        ("nmosHV", 5.0, 0.45, [(n_left, ["b1", "vb"], ["vb"]), (n_left + 2.0, ["gn", "gp"], ["vb"])], (), None),
        # XM1 XM2 XM2 XM1, ref gates contacted above
        ("nmosHV", 5.0, 1.0, [(n_left, ["d1", "tail", "gp", "tail", "d1"], ["tap", "ref", "ref", "tap"])],
         ("ref",), None),
        # XMPB0, XMK, XMT, XMAK on vbias
        ("nmosHV", 2.0, 1.0, [(n_left, ["vbp", "vss", "gn", "vss", "tail", "vss", "tail", "vss", "va"],
                               ["vbias"] * 8)], (), "vss"),
    ]
    for kind, finger, length, parts, top_gates, bar in n_rows:
        buffer_row(cell, channel, kind, y, finger, length, parts, 1, top_gates, bar)
        y += finger + ROW_GAP + (0.6 if top_gates or bar else 0)
    n_top = y - ROW_GAP + 1.2 + ring

    # PMOS column, output device at the bottom with its translinear copy above it
    p_ring = channel.right + 1.0
    p_left = p_ring + ring + 1.4
    y = ring + 1.4             # 0.2 um above the NMOS rows, so that no two runs meet
    p_rows = [
        # XMPO
        ("pmosHV", 5.0, 0.45, [(p_left, ["vdd", "tap"] * 12 + ["vdd"], ["gp"] * 24)], ()),
        # XMA2
        ("pmosHV", 2.5, 0.45, [(p_left, ["a1", "vdd", "a1", "vdd"], ["a1"] * 3)], ()),
        # XMA1 and XMA, one gate
        ("pmosHV", 5.0, 0.45, [(p_left, ["va", "a1"], ["va"]), (p_left + 2.0, ["gn", "gp"], ["va"])], ()),
        # XM3 XM4 XM4 XM3
        ("pmosHV", 4.0, 1.0, [(p_left, ["d1", "vdd", "gp", "vdd", "d1"], ["d1"] * 4)], ()),
        # XMPB, XMS, XMBS on vbp
        ("pmosHV", 4.0, 1.0, [(p_left, ["vbp", "vdd", "gp", "vdd", "vb"], ["vbp"] * 4)], ()),
    ]
    for kind, finger, length, parts, top_gates in p_rows:
        buffer_row(cell, channel, kind, y, finger, length, parts, -1, top_gates)
        y += finger + ROW_GAP
    p_top = y - ROW_GAP + 1.2 + ring
    p_right = p_left + 24 * 0.83 + 0.3 + 1.4 + ring
    top = max(n_top, p_top)

    # guard rings, wells and thick oxide
    tap_ring(cell, 0, 0, n_right, top, well=False)
    tap_ring(cell, p_ring, 0, p_right, top, well=True)
    box(cell, "NWell", p_ring - 0.4, -0.4, p_right + 0.4, top + 0.4)
    box(cell, "ThickGateOx", ring + 0.3, ring + 0.3, n_right - ring - 0.3, top - ring - 0.3)
    box(cell, "ThickGateOx", p_ring + ring + 0.3, ring + 0.3, p_right - ring - 0.3, top - ring - 0.3)

    # rings to their rails
    for y_tie in (ring / 2, top - ring / 2):
        via(cell, n_right - ring / 2, y_tie, "Metal1", "Metal2")
        channel.land("vss", n_right - ring / 2, y_tie)
        via(cell, p_ring + ring / 2, y_tie, "Metal1", "Metal2")
        channel.land("vdd", p_ring + ring / 2, y_tie)

    # Miller caps over the buffer, top plates on gn and gp, bottom plates on tap
    cap_y = top - 0.6 - 14.1
    reach = {net: [top + 1.0] for net in ("vss", "vdd", "tap", "vbias", "ref")}
    for net in ("vss", "vdd", "tap", "vbias"):
        reach[net].append(-1.0)
    reach["gn"] = cap_over(cell, channel, 14.1, 0.6, cap_y, "gn", cap_y - 1.2, "tap", cap_y - 2.4)
    reach["gp"] = cap_over(cell, channel, 14.1, 16.6, cap_y, "gp", cap_y - 3.6, "tap", cap_y - 4.8)
    reach["tap"] += [cap_y - 2.4, cap_y - 4.8]
    channel.check()
    channel.finish(reach)
    return cell, channel, top, p_right

# -----------------------------------------------------------------------------
# C-element grid
# -----------------------------------------------------------------------------

FINGER_PITCH    = 0.83     # finger pitch of an l=0.45u HV PCell
COLUMN_GAP      = 0.5      # Activ space between columns
SIDE_MARGIN     = 1.0      # cell side to the outer Activ
CELEMENT_HEIGHT = 12.25

# rows, NMOS hanging from N_TOP and PMOS standing on P_BOTTOM
N_TOP           = 3.2
P_BOTTOM        = 5.6
P_TOP           = 10.6
VSS_Y           = 0.5      # rail centres
VDD_Y           = 11.4

# gate contact and Metal2 levels in the row gap
X_LEVEL         = 3.5
A_LEVEL         = 4.1
B_LEVEL         = 4.7
C_LEVEL         = 5.3
AB_LEVEL        = 4.4      # Metal3 of both inputs, midway so their neighbours match

# local straps
OUT_Y1          = 1.5      # out, over the NMOS row
OUT_Y2          = 2.5
SET_Y           = 1.6      # set contact, below its NMOS
N3_Y            = 2.35
P0_Y            = 6.0
P3_Y            = 7.0

# -----------------------------------------------------------------------------
# C-element cuts and pads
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
# C-element columns
# -----------------------------------------------------------------------------

class Column:
    """An NMOS and a PMOS of equal finger count sharing vertical gates."""

    def __init__(self, cell, x, fingers, n_width, p_width, n_nets, p_nets):
        self.x = x
        self.fingers = fingers
        self.n_bottom = N_TOP - n_width / fingers
        self.p_top = P_BOTTOM + p_width / fingers
        self.n_nets = n_nets
        self.p_nets = p_nets
        place(cell, device("nmosHV", w=f"{n_width:g}u", l="0.45u", ng=str(fingers)), x, self.n_bottom)
        place(cell, device("pmosHV", w=f"{p_width:g}u", l="0.45u", ng=str(fingers)), x, P_BOTTOM)

        # gates through the row gap
        for index in range(fingers):
            gate = self.gate(index)
            box(cell, "GatPoly", gate - 0.225, N_TOP, gate + 0.225, P_BOTTOM)

        # rails and drains through the gap
        for index, (n_net, p_net) in enumerate(zip(n_nets, p_nets)):
            strip = self.strip(index)
            if n_net == "vss":
                wire(cell, strip, VSS_Y, self.n_bottom)
            if p_net == "vdd":
                wire(cell, strip, self.p_top, VDD_Y)
            if n_net == p_net:
                wire(cell, strip, N_TOP, P_BOTTOM)

    @staticmethod
    def width(fingers):
        return fingers * FINGER_PITCH + 0.3

    def gate(self, index):
        return self.x + 0.565 + index * FINGER_PITCH

    def strip(self, index):
        return self.x + 0.15 + index * FINGER_PITCH

    def strips(self, net):
        return [self.strip(i) for i, n in enumerate(self.n_nets) if n == net]

    def gate_bar(self, cell, level):
        """Poly bar joining every finger, contacted at each one."""
        first, last = self.gate(0), self.gate(self.fingers - 1)
        box(cell, "GatPoly", first - 0.225, level - 0.18, last + 0.225, level + 0.18)
        for index in range(self.fingers):
            poly_contact(cell, self.gate(index), level)
            via1(cell, self.gate(index), level)
        track(cell, "Metal2", first - 0.18, last + 0.18, level)

# -----------------------------------------------------------------------------
# C-element
# -----------------------------------------------------------------------------

def draw_celement():
    cell = layout.create_cell("celement")
    width = Column.width

    # placement, with a/b symmetry about the cell centre
    order = [("buffer_left", 8), ("inverter", 1), ("set", 1), ("keeper", 3),
             ("main", 2), ("buffer_c", 4), ("buffer_right", 8)]
    start, x = {}, SIDE_MARGIN
    for name, fingers in order:
        start[name] = x
        x += width(fingers) + COLUMN_GAP
    right = x - COLUMN_GAP + SIDE_MARGIN

    # Shift everything right of buffer_left so the a and b wires are of equal length.
    shift = right - (start["keeper"] + 0.565 + start["main"] + 0.565 + FINGER_PITCH)
    shift = round(shift / 0.005) * 0.005
    for name, _ in order[1:]:
        start[name] += shift
    right += shift

    # devices: buffer halves XMN9/XMP9, inverter XMN7/XMP7, set XMN6/XMP0,
    # keeper XMN3-5/XMP3-5, main XMN1-2/XMP1-2, buffer_c XMN8/XMP8.
    # The buffer NMOS use 2 um fingers, one under each PMOS finger, so XMN8 and XMN9
    # have twice the schematic's finger count at the same total width.
    buffer_nets_n = ["vss", "out"] * 4 + ["vss"]
    buffer_nets_p = ["vdd", "out"] * 4 + ["vdd"]
    buffer_left = Column(cell, start["buffer_left"], 8, 16, 40, buffer_nets_n, buffer_nets_p)
    inverter = Column(cell, start["inverter"], 1, 1.5, 3, ["vss", "c"], ["vdd", "c"])
    setter = Column(cell, start["set"], 1, 1, 4, ["vss", "x"], ["vdd", "p0"])
    keeper = Column(cell, start["keeper"], 3, 1.5, 3, ["n3", "vss", "n3", "x"], ["p3", "p0", "p3", "x"])
    main = Column(cell, start["main"], 2, 2, 4, ["x", "n1", "vss"], ["x", "p1", "p0"])
    buffer_c = Column(cell, start["buffer_c"], 4, 8, 20, ["vss", "cb"] * 2 + ["vss"], ["vdd", "cb"] * 2 + ["vdd"])
    buffer_right = Column(cell, start["buffer_right"], 8, 16, 40, buffer_nets_n, buffer_nets_p)

    # wells, implant and thick oxide
    box(cell, "ThickGateOx", 0, 0, right, CELEMENT_HEIGHT)
    box(cell, "NWell", 0, P_BOTTOM - 0.65, right, CELEMENT_HEIGHT)
    box(cell, "pSD", SIDE_MARGIN - 0.4, P_BOTTOM - 0.4, right - SIDE_MARGIN + 0.4, P_TOP + 0.4)

    # substrate and well ties
    box(cell, "Activ", 0.7, VSS_Y - 0.2, right - 0.7, VSS_Y + 0.2)
    box(cell, "pSD", 0.6, VSS_Y - 0.3, right - 0.6, VSS_Y + 0.3)
    box(cell, "Activ", 0.7, VDD_Y - 0.2, right - 0.7, VDD_Y + 0.2)
    tie = 0.9
    while tie <= right - 0.9:
        square(cell, "Cont", tie, VSS_Y, 0.16)
        square(cell, "Cont", tie, VDD_Y, 0.16)
        tie += 0.5
    box(cell, "Metal1", 0.7, VSS_Y - 0.25, right - 0.7, VSS_Y + 0.25)
    box(cell, "Metal1", 0.7, VDD_Y - 0.25, right - 0.7, VDD_Y + 0.25)

    # x: keeper and main drains, set drain, inverter gate
    poly_contact(cell, inverter.gate(0), X_LEVEL)
    via1(cell, inverter.gate(0), X_LEVEL)
    wire(cell, setter.strip(1), N_TOP, X_LEVEL + 0.18)
    for x_strip in (setter.strip(1), keeper.strip(3), main.strip(0)):
        via1(cell, x_strip, X_LEVEL)
    track(cell, "Metal2", inverter.gate(0) - 0.18, main.strip(0) + 0.18, X_LEVEL)

    # c: inverter output to keeper gate and first buffer
    via1(cell, inverter.strip(1), C_LEVEL)
    poly_contact(cell, keeper.gate(2), C_LEVEL)
    via1(cell, keeper.gate(2), C_LEVEL)
    buffer_c.gate_bar(cell, C_LEVEL)
    track(cell, "Metal2", inverter.strip(1) - 0.18, buffer_c.gate(3) + 0.18, C_LEVEL)

    # a and b, mirror images about the cell centre
    for gate in (keeper.gate(0), main.gate(0)):
        poly_contact(cell, gate, A_LEVEL)
        via1(cell, gate, A_LEVEL)
    track(cell, "Metal2", keeper.gate(0) - 0.18, main.gate(0) + 0.18, A_LEVEL)
    box(cell, "Metal2", keeper.gate(0) - 0.18, A_LEVEL, keeper.gate(0) + 0.18, AB_LEVEL)
    via2(cell, keeper.gate(0), AB_LEVEL)
    track(cell, "Metal3", 0, keeper.gate(0) + 0.18, AB_LEVEL)
    port(cell, "a", 0, AB_LEVEL - 0.5, 1.0, AB_LEVEL + 0.5)

    for gate in (keeper.gate(1), main.gate(1)):
        poly_contact(cell, gate, B_LEVEL)
        via1(cell, gate, B_LEVEL)
    track(cell, "Metal2", keeper.gate(1) - 0.18, main.gate(1) + 0.18, B_LEVEL)
    box(cell, "Metal2", main.gate(1) - 0.18, AB_LEVEL, main.gate(1) + 0.18, B_LEVEL)
    via2(cell, main.gate(1), AB_LEVEL)
    track(cell, "Metal3", main.gate(1) - 0.18, right, AB_LEVEL)
    port(cell, "b", right - 1.0, AB_LEVEL - 0.5, right, AB_LEVEL + 0.5)

    # n3 and p3: keeper outer strips
    for n3_strip in keeper.strips("n3"):
        wire(cell, n3_strip, N3_Y - 0.18, keeper.n_bottom)
        via1(cell, n3_strip, N3_Y)
    track(cell, "Metal2", keeper.strip(0) - 0.18, keeper.strip(2) + 0.18, N3_Y)
    for p3_strip in (keeper.strip(0), keeper.strip(2)):
        wire(cell, p3_strip, keeper.p_top, P3_Y + 0.18)
        via1(cell, p3_strip, P3_Y)
    track(cell, "Metal2", keeper.strip(0) - 0.18, keeper.strip(2) + 0.18, P3_Y)

    # p0: set drain to both pull-up stacks
    for p0_strip in (setter.strip(1), keeper.strip(1), main.strip(2)):
        via1(cell, p0_strip, P0_Y)
    track(cell, "Metal2", setter.strip(1) - 0.18, main.strip(2) + 0.18, P0_Y)

    # set: contacted below its NMOS, down to the bottom edge
    set_gate = setter.gate(0)
    box(cell, "GatPoly", set_gate - 0.225, SET_Y - 0.18, set_gate + 0.225, setter.n_bottom)
    poly_contact(cell, set_gate, SET_Y)
    via1(cell, set_gate, SET_Y)
    box(cell, "Metal2", set_gate - 0.15, VSS_Y - 0.15, set_gate + 0.15, SET_Y + 0.15)
    via2(cell, set_gate, VSS_Y)
    port(cell, "set", set_gate - 0.5, 0, set_gate + 0.5, 1.0)

    # cb: first buffer drains to both output halves
    for cb_strip in buffer_c.strips("cb"):
        via1(cell, cb_strip, X_LEVEL)
        via2(cell, cb_strip, X_LEVEL)
    track(cell, "Metal2", buffer_c.strip(1) - 0.18, buffer_c.strip(3) + 0.18, X_LEVEL)
    for half in (buffer_left, buffer_right):
        half.gate_bar(cell, X_LEVEL)
        for index in range(half.fingers):
            via2(cell, half.gate(index), X_LEVEL)
    track(cell, "Metal3", buffer_left.gate(0) - 0.18, buffer_right.gate(7) + 0.18, X_LEVEL)

    # out: wide straps over the NMOS row, two vias a drain
    for half in (buffer_left, buffer_right):
        for out_strip in half.strips("out"):
            middle = (OUT_Y1 + OUT_Y2) / 2
            box(cell, "Metal1", out_strip - 0.13, middle - 0.35, out_strip + 0.13, middle + 0.35)
            for y in (middle - 0.205, middle + 0.205):
                square(cell, "Via1", out_strip, y, 0.19)
                square(cell, "Via2", out_strip, y, 0.19)
        box(cell, "Metal2", half.strip(1) - 0.3, OUT_Y1, half.strip(7) + 0.3, OUT_Y2)

        # PMOS drains reach the strap through the gap, widened clear of the gate contacts
        for out_strip in half.strips("out"):
            box(cell, "Metal1", out_strip - 0.2, X_LEVEL + 0.4, out_strip + 0.2, P_BOTTOM)
    box(cell, "Metal3", buffer_left.strip(1) - 0.3, OUT_Y1, buffer_right.strip(7) + 0.3, OUT_Y2)
    out_x = round((buffer_c.strip(0) + buffer_c.strip(4)) / 2 / 0.005) * 0.005
    port(cell, "out", out_x - 0.5, 0, out_x + 0.5, OUT_Y1)

    # vss straps on the bottom edge, clear of set and out
    pieces = [(0.2, set_gate - 0.75), (set_gate + 0.75, out_x - 0.75), (out_x + 0.75, right - 0.2)]
    for x1, x2 in pieces:
        box(cell, "Metal3", x1, 0, x2, 1.0)
        stack = x1 + 0.5
        while stack <= x2 - 0.5:
            rail_via(cell, stack, VSS_Y)
            stack += 1.5

    # vdd strap on the top edge
    box(cell, "Metal3", 0.2, CELEMENT_HEIGHT - 1.0, right - 0.2, CELEMENT_HEIGHT)
    stack = 1.0
    while stack <= right - 1.0:
        rail_via(cell, stack, VDD_Y)
        stack += 1.5

    return cell


# -----------------------------------------------------------------------------
# Receiver core floor plan
# -----------------------------------------------------------------------------

SIDE_GAP    = 6.0              # routing between a comparator and the C-element
CHANNEL     = 12.0             # routing between the comparators and the passive array
COMPARATOR  = (35.06, 49.66)
CELEMENT    = (30.37, 12.25)
CELEMENT_Y  = 10.0
BOTTOM      = -3.0             # bottom edge, where the logic-side ports leave
WIRE        = 0.5
LOWER_GAP   = 3.0              # channel to the tap buffer
UPPER_GAP   = 5.5              # tap buffer to the passive array, three jog levels
BUFFER_SHIFT = 0.0             # tap buffer off the centre line
CELEMENT_VDD = 7.33            # C-element vdd drop from the centre line


def mirror(x):
    return round(2 * CENTRE - x, 3)


def down(cell, x, y_top, y_bottom, width=WIRE):
    """A Metal4 wire with Via3 at both ends, onto Metal3 below."""
    path(cell, "Metal4", width, [(x, y_top), (x, y_bottom)])
    via(cell, x, y_top, "Metal3", "Metal4", columns=2, rows=2)
    via(cell, x, y_bottom, "Metal3", "Metal4", columns=2, rows=2)


def run(cell, y, x1, x2, width=WIRE):
    path(cell, "Metal3", width, [(x1, y), (x2, y)])

# -----------------------------------------------------------------------------
# Receiver core top cell
# -----------------------------------------------------------------------------

def draw_receiver_core():
    top = layout.create_cell("receiver_core")
    (passives, ports), comparator, celement = draw_passives(), draw_comparator(), draw_celement()
    buffer, lines, buffer_top, buffer_width = draw_tap_buffer()

    # placement, the tap buffer between the channel and the passive array
    comparator_x = CENTRE - CELEMENT[0] / 2 - SIDE_GAP - COMPARATOR[0]
    celement_x = CENTRE - CELEMENT[0] / 2
    buffer_x = round(CENTRE - buffer_width / 2 + BUFFER_SHIFT, 2)
    buffer_y = COMPARATOR[1] + CHANNEL + LOWER_GAP
    passives_y = buffer_y + buffer_top + UPPER_GAP
    place(top, passives, 0, passives_y)
    place(top, buffer, buffer_x, buffer_y)
    place(top, comparator, comparator_x, 0)
    place(top, comparator, mirror(comparator_x), 0, rotation=2, mirror=True)
    place(top, celement, celement_x, CELEMENT_Y)
    line = {net: buffer_x + x for net, x in lines.x.items()}

    # XCR over the buffer's PMOS side, drawn in the buffer's frame
    reference = layout.create_cell("reference_cap")
    cap_y = buffer_top - 0.6 - 18.0
    cap_over(reference, lines, 18.0, 32.6, cap_y, "ref", cap_y - 2.1, "vss", cap_y - 3.3)
    path(reference, "Metal3", 0.3, [(lines.x["ref"], cap_y - 2.1), (lines.x["ref"], buffer_top)])
    place(top, reference, buffer_x, buffer_y)

    # pins of the blocks, in the top cell's coordinates
    pin_y = passives_y + 0.75
    comparator_top = COMPARATOR[1] - 0.5
    inp = comparator_x + 1.23
    inm = comparator_x + 17.33
    vbias = comparator_x + 18.83
    out_y, out_b_y, vss_y = 31.73, 24.23, 2.73
    comparator_right = comparator_x + COMPARATOR[0]
    a_y = CELEMENT_Y + 4.4

    # passive array down to the buffer, lowest jogs first where they pass another drop
    jogs = [("vss", 0, 1.0), ("vdd", 0, 1.0), ("ref", 1, 0.6), ("tap", 1, 1.0), ("vbias", 2, 0.6)]
    buffer_edge = buffer_y + buffer_top + 1.0
    for net, level, width in jogs:
        y = buffer_edge + 1.0 + 1.3 * level
        path(top, "Metal3", lines.width[net], [(line[net], buffer_edge), (line[net], y)])
        path(top, "Metal4", width, [(ports[net], pin_y), (ports[net], y), (line[net], y)])
        cuts = 2 if lines.width[net] > 0.5 else 1
        via(top, ports[net], pin_y, "Metal3", "Metal4", 2, 2)
        via(top, line[net], y, "Metal3", "Metal4", cuts, cuts)

    # node, replica and tail bias across the channel
    tracks = {"node": COMPARATOR[1] + 1.85, "replica": COMPARATOR[1] + 3.35,
              "vbias": COMPARATOR[1] + 4.85, "tap": COMPARATOR[1] + 6.1}
    for side in ("p", "n"):
        x = (lambda value: value) if side == "p" else mirror
        down(top, x(15.19), pin_y, tracks["node"])
        run(top, tracks["node"], x(15.19), x(inp))
        down(top, x(inp), tracks["node"], comparator_top)
        down(top, x(12.19), pin_y, tracks["replica"])
        run(top, tracks["replica"], x(12.19), x(inm))
        down(top, x(inm), tracks["replica"], comparator_top)
        down(top, x(vbias), tracks["vbias"], comparator_top)
        pin(top, "Metal3", "node_" + side, x(15.19), tracks["node"])
        pin(top, "Metal3", "replica_" + side, x(12.19), tracks["replica"])
    buffer_bottom = buffer_y - 1.0
    down(top, line["vbias"], buffer_bottom, tracks["vbias"])
    run(top, tracks["vbias"], vbias, mirror(vbias))

    # tap out to the channel
    down(top, line["tap"], buffer_bottom, tracks["tap"], width=0.8)
    run(top, tracks["tap"], line["tap"] - 1.0, line["tap"] + 1.0)
    pin(top, "Metal3", "tap", line["tap"], tracks["tap"])

    # vdd: one track across the channel, down to the comparators and the C-element
    vdd_y = COMPARATOR[1] + 8.35
    run(top, vdd_y, comparator_x + 5.23, mirror(comparator_x + 5.23), width=2.0)
    down(top, line["vdd"], buffer_bottom, vdd_y, width=0.8)
    for x in (comparator_x + 9.23, mirror(comparator_x + 9.23)):
        down(top, x, vdd_y, COMPARATOR[1] - 1.5, width=2.0)
    down(top, CENTRE + CELEMENT_VDD, vdd_y, CELEMENT_Y + 11.75, width=2.0)
    pin(top, "Metal3", "vdd", CENTRE, vdd_y)

    # vss: a bus under the gap, up to the buffer, over to each block
    vss_bus = -1.0
    vss_jog = buffer_bottom - 1.2
    run(top, vss_bus, comparator_right - 0.5, mirror(comparator_right - 0.5), width=1.0)
    for x in (comparator_right - 0.5, mirror(comparator_right - 0.5)):
        path(top, "Metal3", 1.0, [(x, vss_y + 1.5), (x, vss_bus)])
    path(top, "Metal3", 0.8, [(line["vss"], buffer_bottom), (line["vss"], vss_jog), (26.9, vss_jog)])
    down(top, 26.9, vss_jog, vss_bus, width=2.0)
    for x in (celement_x + 3.0, celement_x + 26.0):
        path(top, "Metal3", 1.0, [(x, CELEMENT_Y + 0.5), (x, vss_bus)])
    pin(top, "Metal3", "vss", CENTRE, vss_bus)

    # comparator outputs: one to the C-element, the other to a monitor port
    for side in ("p", "n"):
        x = (lambda value: value) if side == "p" else mirror
        to_celement, to_monitor = (out_y, out_b_y) if side == "p" else (out_b_y, out_y)
        run(top, to_celement, x(comparator_right - 0.5), x(comparator_right + 3.5))
        down(top, x(comparator_right + 3.5), to_celement, a_y)
        run(top, a_y, x(comparator_right + 3.5), x(celement_x + 0.5))
        run(top, to_monitor, x(comparator_right - 0.5), x(comparator_right + 5.0))
        down(top, x(comparator_right + 5.0), to_monitor, BOTTOM + 0.5)
        pin(top, "Metal4", "monitor_in_" + side, x(comparator_right + 5.0), BOTTOM + 0.5)

    # set and data_out leave at the bottom edge
    down(top, celement_x + 11.495, CELEMENT_Y + 0.5, BOTTOM + 0.5)
    pin(top, "Metal4", "set", celement_x + 11.495, BOTTOM + 0.5)
    down(top, celement_x + 20.12, CELEMENT_Y + 0.75, BOTTOM + 0.5, width=1.0)
    pin(top, "Metal4", "data_out", celement_x + 20.12, BOTTOM + 0.5)

    # transmit plates and their ground
    pin(top, "TopMetal1", "tx_p", COLUMN_NODE, passives_y + TOP - 1.0)
    pin(top, "TopMetal1", "tx_n", mirror(COLUMN_NODE), passives_y + TOP - 1.0)
    pin(top, "TopMetal1", "tx_ground", COLUMN_REPLICA, passives_y + TOP - 1.0)
    return top


if __name__ == "__main__":
    write(draw_receiver_core(), sys.argv[1] if len(sys.argv) > 1 else "build/layout/receiver_core.gds")
