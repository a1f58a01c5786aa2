# =============================================================================
# lane.py  One lane: barrier, node network, comparators, C-element
# =============================================================================

from drawing import box, device, down, layout, path, place, run, tie_strip, via
from comparator import draw_comparator
from celement import draw_celement

# -----------------------------------------------------------------------------
# Passive array floor plan
# -----------------------------------------------------------------------------

# Line p is drawn on the left and mirrored about CENTRE for line n. The gap
# between the two lines is the width of the shared bias's tap capacitor, which
# the one-lane core places there.

# capacitor array
CAP            = 9.95          # barrier, node and replica shunt
CAP_TAP        = 36.5          # the shared bias's tap capacitor, between the lines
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

def draw_ties(cell):
    top = RING_TOP + TIE_WIDTH
    tie_strip(cell, RING_OUTER, RING_BOTTOM, WIDTH - RING_OUTER, RING_BOTTOM + TIE_WIDTH)
    tie_strip(cell, RING_OUTER, RING_TOP, WIDTH - RING_OUTER, top)

    # one bay for each resistor array, the one between them for the shared bias
    for x in (RING_OUTER, RING_INNER, WIDTH - RING_INNER - TIE_WIDTH, WIDTH - RING_OUTER - TIE_WIDTH):
        tie_strip(cell, x, RING_BOTTOM + TIE_WIDTH, x + TIE_WIDTH, RING_TOP)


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
# Passive array cell
# -----------------------------------------------------------------------------

def draw_passives():
    cell = layout.create_cell("lane_passives")
    draw_line(cell, "p")
    draw_line(cell, "n")

    # tap bus across both arrays
    box(cell, "Metal2", RES_REPLICA, BUS_Y - 0.3, WIDTH - RES_REPLICA, BUS_Y + 0.3)

    # transmit ground bar across the top edge
    box(cell, "Metal5", COLUMN_REPLICA - 2, TX_GROUND_Y - 0.6, WIDTH - COLUMN_REPLICA + 2, TX_GROUND_Y + 0.6)

    draw_ties(cell)
    return cell

# -----------------------------------------------------------------------------
# Lane floor plan
# -----------------------------------------------------------------------------

SIDE_GAP     = 6.0             # routing between a comparator and the C-element
CHANNEL      = 12.0            # routing between the comparators and the passive array
COMPARATOR   = (35.06, 49.66)
CELEMENT     = (30.37, 12.25)
CELEMENT_Y   = 10.0
BOTTOM       = -3.0            # bottom edge, where the logic-side ports leave
CELEMENT_VDD = 7.33            # C-element vdd drop from the centre line

COMPARATOR_X = CENTRE - CELEMENT[0] / 2 - SIDE_GAP - COMPARATOR[0]
CELEMENT_X   = CENTRE - CELEMENT[0] / 2
LEFT         = COMPARATOR_X
RIGHT        = round(2 * CENTRE - COMPARATOR_X, 3)

# channel tracks and the vss bus
TRACKS = {"node": COMPARATOR[1] + 1.85, "replica": COMPARATOR[1] + 3.35,
          "vbias": COMPARATOR[1] + 4.85, "tap": COMPARATOR[1] + 6.1}
VDD_TRACK    = COMPARATOR[1] + 8.35
VSS_BUS      = -1.0

# comparator pins in the lane's coordinates
INP          = COMPARATOR_X + 1.23
INM          = COMPARATOR_X + 17.33
VBIAS        = COMPARATOR_X + 18.83


def mirror(x):
    return round(2 * CENTRE - x, 3)


# -----------------------------------------------------------------------------
# Lane cell
# -----------------------------------------------------------------------------

def draw_lane(passives_y):
    """The lane slice with its passive array at passives_y. Returns the cell and
    the place of each port, which the top cell labels."""
    cell = layout.create_cell("receiver_lane")
    passives, comparator, celement = draw_passives(), draw_comparator(), draw_celement()
    place(cell, passives, 0, passives_y)
    place(cell, comparator, COMPARATOR_X, 0)
    place(cell, comparator, mirror(COMPARATOR_X), 0, rotation=2, mirror=True)
    place(cell, celement, CELEMENT_X, CELEMENT_Y)
    ports = {}

    # pins of the blocks
    pin_y = passives_y + 0.75
    comparator_top = COMPARATOR[1] - 0.5
    out_y, out_b_y, vss_y = 31.73, 24.23, 2.73
    comparator_right = COMPARATOR_X + COMPARATOR[0]
    a_y = CELEMENT_Y + 4.4

    # node, replica and tail bias across the channel
    for side in ("p", "n"):
        x = (lambda value: value) if side == "p" else mirror
        down(cell, x(15.19), pin_y, TRACKS["node"])
        run(cell, TRACKS["node"], x(15.19), x(INP))
        down(cell, x(INP), TRACKS["node"], comparator_top)
        down(cell, x(12.19), pin_y, TRACKS["replica"])
        run(cell, TRACKS["replica"], x(12.19), x(INM))
        down(cell, x(INM), TRACKS["replica"], comparator_top)
        down(cell, x(VBIAS), TRACKS["vbias"], comparator_top)
        ports["node_" + side] = ("Metal3", x(15.19), TRACKS["node"])
        ports["replica_" + side] = ("Metal3", x(12.19), TRACKS["replica"])
    run(cell, TRACKS["vbias"], VBIAS, mirror(VBIAS))

    # vdd: one track across the channel, down to the comparators and the C-element
    run(cell, VDD_TRACK, COMPARATOR_X + 5.23, mirror(COMPARATOR_X + 5.23), width=2.0)
    for x in (COMPARATOR_X + 9.23, mirror(COMPARATOR_X + 9.23)):
        down(cell, x, VDD_TRACK, COMPARATOR[1] - 1.5, width=2.0)
    down(cell, CENTRE + CELEMENT_VDD, VDD_TRACK, CELEMENT_Y + 11.75, width=2.0)
    ports["vdd"] = ("Metal3", CENTRE, VDD_TRACK)

    # vss: a bus under the gap, up to each block
    run(cell, VSS_BUS, comparator_right - 0.5, mirror(comparator_right - 0.5), width=1.0)
    for x in (comparator_right - 0.5, mirror(comparator_right - 0.5)):
        path(cell, "Metal3", 1.0, [(x, vss_y + 1.5), (x, VSS_BUS)])
    for x in (CELEMENT_X + 3.0, CELEMENT_X + 26.0):
        path(cell, "Metal3", 1.0, [(x, CELEMENT_Y + 0.5), (x, VSS_BUS)])
    ports["vss"] = ("Metal3", CENTRE, VSS_BUS)

    # comparator outputs: one to the C-element, the other to a monitor port
    for side in ("p", "n"):
        x = (lambda value: value) if side == "p" else mirror
        to_celement, to_monitor = (out_y, out_b_y) if side == "p" else (out_b_y, out_y)
        run(cell, to_celement, x(comparator_right - 0.5), x(comparator_right + 3.5))
        down(cell, x(comparator_right + 3.5), to_celement, a_y)
        run(cell, a_y, x(comparator_right + 3.5), x(CELEMENT_X + 0.5))
        run(cell, to_monitor, x(comparator_right - 0.5), x(comparator_right + 5.0))
        down(cell, x(comparator_right + 5.0), to_monitor, BOTTOM + 0.5)
        ports["monitor_in_" + side] = ("Metal4", x(comparator_right + 5.0), BOTTOM + 0.5)

    # set and data_out leave at the bottom edge
    down(cell, CELEMENT_X + 11.495, CELEMENT_Y + 0.5, BOTTOM + 0.5)
    ports["set"] = ("Metal4", CELEMENT_X + 11.495, BOTTOM + 0.5)
    down(cell, CELEMENT_X + 20.12, CELEMENT_Y + 0.75, BOTTOM + 0.5, width=1.0)
    ports["data_out"] = ("Metal4", CELEMENT_X + 20.12, BOTTOM + 0.5)

    # transmit plates and their ground
    ports["tx_p"] = ("TopMetal1", COLUMN_NODE, passives_y + TOP - 1.0)
    ports["tx_n"] = ("TopMetal1", mirror(COLUMN_NODE), passives_y + TOP - 1.0)
    ports["tx_ground"] = ("TopMetal1", COLUMN_REPLICA, passives_y + TOP - 1.0)
    return cell, ports
