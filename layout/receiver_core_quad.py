# =============================================================================
# receiver_core_quad.py  Four-lane receiver core layout
# =============================================================================

import sys

from drawing import box, layout, path, pin, place, run, tie_strip, via, write
from lane import BUS_Y, CAP, CAP_TAP, CENTRE, COLUMN_REPLICA, LEFT, PLATE, RIGHT, RING_BOTTOM
from lane import RING_INNER, RING_OUTER, RING_TOP, ROW_LOW, TAP_LEFT, TIE_WIDTH, TOP, TRACKS
from lane import COMPARATOR, TX_GROUND_Y, VDD_TRACK, VSS_BUS, WIDTH, draw_lane
from shared_bias import TAP_X, draw_shared_bias

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------

# Lanes 0 and 1 are the lane slice as drawn, lanes 2 and 3 their mirror images
# about the bias's centre line, so that lanes 0 and 3, and 1 and 2, are mirror
# pairs whose lines have the same neighbours. The quad's x is lane 0's.

LANE_GAP    = 4.0              # comparator ring to the next lane's
BIAS_GAP    = 8.0              # a lane's passive array to the bias's tie ring
LANE_PITCH  = RIGHT - LEFT + LANE_GAP
BIAS_X      = LANE_PITCH + WIDTH + BIAS_GAP - RING_INNER
MIDDLE      = BIAS_X + CENTRE
OFFSETS     = (0.0, LANE_PITCH)

# tap tree in the passive array's lower bay, in its coordinates; TopMetal1
# throughout, the trunk below the branches so that no leaf crosses it
TRUNK_Y     = 4.25
BRANCH_Y    = 8.75
TREE_WIDTH  = 2.5
LEAF_WIDTH  = 2.5
LEAF_CUTS   = 4

# vss shield in each gap between passive arrays
GAP_SHIELD  = 3.0


def lane_x(lane, x):
    """A point of the lane slice, in the quad's x."""
    if lane < 2:
        return x + OFFSETS[lane]
    return 2 * MIDDLE - (x + OFFSETS[3 - lane])


def place_lane(top, cell, lane):
    if lane < 2:
        return place(top, cell, OFFSETS[lane], 0)
    return place(top, cell, 2 * MIDDLE - OFFSETS[3 - lane], 0, rotation=2, mirror=True)


# -----------------------------------------------------------------------------
# Lane bay: vss plate and tap leaf
# -----------------------------------------------------------------------------

def draw_lane_bay(passives_y):
    """What a lane holds in place of the one-lane core's bias, in the lane's frame.

    The node shunts' vss plates end on the tap capacitor's bottom plate in the
    one-lane core, so a Metal5 bar as high as the lowest row joins them here
    and is tied down to the lane's ring (a plate of the capacitor's outline
    would need slits)."""
    cell = layout.create_cell("lane_bay")
    y = passives_y
    box(cell, "Metal5", TAP_LEFT - PLATE, y + ROW_LOW - PLATE, TAP_LEFT + CAP_TAP + PLATE,
        y + ROW_LOW + CAP + PLATE)
    for x in (CENTRE - 10, CENTRE + 10):
        box(cell, "Metal5", x - 0.5, y + RING_TOP, x + 0.5, y + ROW_LOW - PLATE + 0.3)
        via(cell, x, y + RING_TOP + TIE_WIDTH / 2, "Metal1", "Metal5", 2, 2)

    # tap leaf from the tree's branch up to the lane's bus
    box(cell, "TopMetal1", CENTRE - LEAF_WIDTH / 2, y + BRANCH_Y, CENTRE + LEAF_WIDTH / 2, y + BUS_Y)
    via(cell, CENTRE, y + BUS_Y, "Metal2", "TopMetal1", LEAF_CUTS, LEAF_CUTS)
    return cell


# -----------------------------------------------------------------------------
# Bias bay: ring and tap root
# -----------------------------------------------------------------------------

def draw_bias_bay(passives_y):
    """The tie ring that a lane's ring gives the bias in the one-lane core, and
    the tap's root at the tap capacitor, in the bias's frame."""
    cell = layout.create_cell("bias_bay")
    y = passives_y
    tie_strip(cell, RING_INNER, y + RING_BOTTOM, WIDTH - RING_INNER, y + RING_BOTTOM + TIE_WIDTH)
    tie_strip(cell, RING_INNER, y + RING_TOP, WIDTH - RING_INNER, y + RING_TOP + TIE_WIDTH)
    for x in (RING_INNER, WIDTH - RING_INNER - TIE_WIDTH):
        tie_strip(cell, x, y + RING_BOTTOM + TIE_WIDTH, x + TIE_WIDTH, y + RING_TOP)

    # tap capacitor down to the trunk, which is the tree's root
    box(cell, "Metal2", CENTRE - 0.5, y + BUS_Y - 0.5, TAP_X + 0.5, y + BUS_Y + 0.5)
    box(cell, "TopMetal1", CENTRE - TREE_WIDTH / 2, y + TRUNK_Y, CENTRE + TREE_WIDTH / 2, y + BUS_Y)

    # The buffer's tap reaches the bus through a 0.8 um drop and 2 x 2 via
    # stacks, which four lanes' current would share, so the drop also feeds
    # the root directly, on Metal5 under the trunk, with the only cuts up to
    # the trunk at the centre line.
    via(cell, TAP_X, y + TRUNK_Y, "Metal4", "Metal5", 2, 3)
    box(cell, "Metal5", CENTRE - 1.0, y + TRUNK_Y - 1.0, TAP_X + 0.6, y + TRUNK_Y + 1.0)
    via(cell, CENTRE, y + TRUNK_Y, "Metal5", "TopMetal1", 2, 2)
    return cell


# -----------------------------------------------------------------------------
# Four-lane core
# -----------------------------------------------------------------------------

def draw_receiver_core_quad():
    top = layout.create_cell("receiver_core_quad")
    bias, passives_y, bias_ports = draw_shared_bias()
    lane, lane_ports = draw_lane(passives_y)
    lane_bay, bias_bay = draw_lane_bay(passives_y), draw_bias_bay(passives_y)
    for number in range(4):
        place_lane(top, lane, number)
        place_lane(top, lane_bay, number)
    place(top, bias, BIAS_X, 0)
    place(top, bias_bay, BIAS_X, 0)
    y = passives_y

    # tap tree: trunk from the root to the middle of each lane pair, a branch
    # from there to both lanes' leaves, so that every lane sees the same wire.
    # Trunk and branches run on to the lanes' outer edges, where they carry no
    # current, so that every line's node and replica drops cross both.
    centres = [lane_x(number, CENTRE) for number in range(4)]
    joints = [(centres[0] + centres[1]) / 2, (centres[2] + centres[3]) / 2]
    spans = [(lane_x(0, LEFT), lane_x(1, RIGHT)), (lane_x(2, RIGHT), lane_x(3, LEFT))]
    half = TREE_WIDTH / 2
    box(top, "TopMetal1", spans[0][0], y + TRUNK_Y - half, spans[1][1], y + TRUNK_Y + half)
    for joint, (left, right) in zip(joints, spans):
        box(top, "TopMetal1", joint - half, y + TRUNK_Y, joint + half, y + BRANCH_Y)
        box(top, "TopMetal1", left, y + BRANCH_Y - half, right, y + BRANCH_Y + half)

    # passive array edges of the lanes and the bias, left to right
    edges = [(lane_x(0, 0), lane_x(0, WIDTH)), (lane_x(1, 0), lane_x(1, WIDTH)),
             (BIAS_X + RING_INNER, BIAS_X + WIDTH - RING_INNER),
             (lane_x(2, WIDTH), lane_x(2, 0)), (lane_x(3, WIDTH), lane_x(3, 0))]
    gaps = [(edges[k][1], edges[k + 1][0]) for k in range(4)]

    # vss shield between neighbouring transmit plates, on a Metal5 bridge
    # between the arrays' vss plates of the lowest row
    low, high = y + ROW_LOW - PLATE, y + ROW_LOW + CAP + PLATE
    bias_plate = [BIAS_X + TAP_LEFT - PLATE, BIAS_X + WIDTH - TAP_LEFT + PLATE]
    for k, (left, right) in enumerate(gaps):
        middle = (left + right) / 2
        bridge = (left if k != 2 else bias_plate[1], right if k != 1 else bias_plate[0])
        box(top, "Metal5", bridge[0], low, bridge[1], high)
        box(top, "TopMetal1", middle - GAP_SHIELD / 2, low, middle + GAP_SHIELD / 2, y + TOP)
        for index in range(4):
            via_y = y + ROW_LOW + 0.9 + 2.5 * index
            box(top, "TopVia1", middle - 0.21, via_y - 0.21, middle + 0.21, via_y + 0.21)

    # tie rings joined along the bottom of the passive arrays
    rings = [(lane_x(0, RING_OUTER), lane_x(0, WIDTH - RING_OUTER)),
             (lane_x(1, RING_OUTER), lane_x(1, WIDTH - RING_OUTER)),
             (BIAS_X + RING_INNER, BIAS_X + WIDTH - RING_INNER),
             (lane_x(2, WIDTH - RING_OUTER), lane_x(2, RING_OUTER)),
             (lane_x(3, WIDTH - RING_OUTER), lane_x(3, RING_OUTER))]
    for k in range(4):
        box(top, "Metal1", rings[k][1] - 0.5, y + RING_BOTTOM, rings[k + 1][0] + 0.5,
            y + RING_BOTTOM + TIE_WIDTH)

    # transmit ground bar across every lane
    box(top, "Metal5", lane_x(0, COLUMN_REPLICA - 2), y + TX_GROUND_Y - 0.6,
        lane_x(3, COLUMN_REPLICA - 2), y + TX_GROUND_Y + 0.6)

    # vss beside every comparator's outer edge, where its node line runs, so
    # that no node faces another lane's and the outer lanes' nodes see the same
    guard = LANE_GAP / 2
    for number in range(4):
        for x in (LEFT - guard, RIGHT + guard):
            path(top, "Metal3", 1.0, [(lane_x(number, x), VSS_BUS), (lane_x(number, x), COMPARATOR[1])])

    # tail bias, vdd and vss across every lane and the bias, edge to edge so
    # that the outer lines' channel runs have the same neighbours as the inner
    ends = (lane_x(0, LEFT - guard), lane_x(3, LEFT - guard))
    run(top, TRACKS["vbias"], *ends)
    run(top, VDD_TRACK, *ends, width=2.0)
    run(top, VSS_BUS, *ends, width=1.0)

    # every port labelled in the top cell
    shared = {"vdd": ("Metal3", MIDDLE, VDD_TRACK), "vss": ("Metal3", MIDDLE, VSS_BUS)}
    for name, (metal, x, y_pin) in bias_ports.items():
        pin(top, metal, name, BIAS_X + x, y_pin)
    for name, (metal, x, y_pin) in shared.items():
        pin(top, metal, name, x, y_pin)
    metal, x, y_pin = lane_ports["tx_ground"]
    pin(top, metal, "tx_ground", lane_x(0, x), y_pin)
    for number in range(4):
        for name, (metal, x, y_pin) in lane_ports.items():
            if name not in ("vdd", "vss", "tx_ground"):
                pin(top, metal, f"{name}{number}", lane_x(number, x), y_pin)
    return top


if __name__ == "__main__":
    write(draw_receiver_core_quad(), sys.argv[1] if len(sys.argv) > 1 else "build/layout/receiver_core_quad.gds")
