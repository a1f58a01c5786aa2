# =============================================================================
# shared_bias.py  Divider, tap buffer, tap capacitor and tail bias
# =============================================================================

from drawing import box, device, down, layout, path, place, run, tie_strip, via
from lane import BUS_Y, CENTRE, CHANNEL, COMPARATOR, PLATE, PORT_Y, RING_BOTTOM
from lane import RING_INNER, RING_TOP, ROW_LOW, TAP_LEFT, TIE_WIDTH, TRACKS, VDD_TRACK, VSS_BUS
from lane import WIDTH
from tap_buffer import cap_over, draw_tap_buffer

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------

# The bias sits between a lane's two lines, in the bay that the lane's tie
# ring leaves for it, and its tap buffer between the comparators' channel and
# the passive array. Its coordinates are the lane's. It lands on the lane's
# ring and tap bus, which the four-lane core draws for it where no lane is.

# centre resistors, drawn across
ROW_XRB      = 9.5
ROW_XRD2     = 12.0
ROW_XRD1     = 14.5

# XMB in its own bay below the centre resistors
TIE_ROW      = 7.8
XMB_X        = CENTRE - 2.91
XMB_Y        = 4.2
XMB_TIES     = (CENTRE - 4.5, CENTRE + 4.0)

# tap buffer
LOWER_GAP    = 3.0             # channel to the tap buffer
UPPER_GAP    = 5.5             # tap buffer to the passive array, three jog levels
BUFFER_SHIFT = 0.0             # tap buffer off the centre line
VSS_DROP     = 26.9            # buffer's vss down to the lane's bus, beside the comparator
TAP_X        = CENTRE + 12.0   # tap from the passive array's bus down to the buffer


# -----------------------------------------------------------------------------
# Centre of the passive array
# -----------------------------------------------------------------------------

def draw_ties(cell):
    tie_strip(cell, RING_INNER + TIE_WIDTH, TIE_ROW, WIDTH - RING_INNER - TIE_WIDTH, TIE_ROW + TIE_WIDTH)
    for x in XMB_TIES:
        tie_strip(cell, x, RING_BOTTOM + TIE_WIDTH, x + TIE_WIDTH, TIE_ROW)


def across(cell, length, centre_x, bottom):
    """One 1 um rhigh laid along x about centre_x, returning the x of its two contact heads."""
    resistor = device("rhigh", w="1u", l="%gu" % length, b="0")
    place(cell, resistor, centre_x + length / 2, bottom, rotation=1)
    return centre_x - length / 2 - 0.28, centre_x + length / 2 + 0.28


def draw_centre():
    cell = layout.create_cell("bias_passives")

    # tap capacitor, top plate to the bus, bottom plate to the ring
    place(cell, device("cmim", w="36.5u", l="36.5u"), TAP_LEFT, ROW_LOW)
    box(cell, "TopMetal1", CENTRE - 1, BUS_Y, CENTRE + 1, ROW_LOW + 0.5)
    via(cell, CENTRE, BUS_Y, "Metal2", "TopMetal1", 2, 2)
    for x in (CENTRE - 10, CENTRE + 10):
        box(cell, "Metal5", x - 0.5, RING_TOP, x + 0.5, ROW_LOW - PLATE + 0.3)
        via(cell, x, RING_TOP + TIE_WIDTH / 2, "Metal1", "Metal5", 2, 2)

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
    tap_x = TAP_X
    via(cell, tap_x, BUS_Y, "Metal2", "Metal4", 2, 2)
    path(cell, "Metal4", 0.8, [(tap_x, BUS_Y), (tap_x, PORT_Y)])
    via(cell, tap_x, PORT_Y, "Metal3", "Metal4", 2, 2)
    box(cell, "Metal3", tap_x - 0.75, 0, tap_x + 0.75, 1.5)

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
    draw_ties(cell)
    return cell, {"ref": ref_x, "tap": tap_x, "vbias": CENTRE, "vdd": vdd_x, "vss": vss_x}


# -----------------------------------------------------------------------------
# Shared bias cell
# -----------------------------------------------------------------------------

def draw_shared_bias():
    """The shared bias in a lane's coordinates. Returns the cell, the height of
    the passive array's bottom edge, and the place of the tap's port."""
    cell = layout.create_cell("shared_bias")
    centre, ports = draw_centre()
    buffer, lines, buffer_top, buffer_width = draw_tap_buffer()

    # placement, the tap buffer between the channel and the passive array
    buffer_x = round(CENTRE - buffer_width / 2 + BUFFER_SHIFT, 2)
    buffer_y = COMPARATOR[1] + CHANNEL + LOWER_GAP
    passives_y = buffer_y + buffer_top + UPPER_GAP
    place(cell, centre, 0, passives_y)
    place(cell, buffer, buffer_x, buffer_y)
    line = {net: buffer_x + x for net, x in lines.x.items()}

    # XCR over the buffer's PMOS side, drawn in the buffer's frame
    reference = layout.create_cell("reference_cap")
    cap_y = buffer_top - 0.6 - 18.0
    cap_over(reference, lines, 18.0, 32.6, cap_y, "ref", cap_y - 2.1, "vss", cap_y - 3.3)
    path(reference, "Metal3", 0.3, [(lines.x["ref"], cap_y - 2.1), (lines.x["ref"], buffer_top)])
    place(cell, reference, buffer_x, buffer_y)

    # passive array down to the buffer, lowest jogs first where they pass another drop
    pin_y = passives_y + 0.75
    jogs = [("vss", 0, 1.0), ("vdd", 0, 1.0), ("ref", 1, 0.6), ("tap", 1, 1.0), ("vbias", 2, 0.6)]
    buffer_edge = buffer_y + buffer_top + 1.0
    for net, level, width in jogs:
        y = buffer_edge + 1.0 + 1.3 * level
        path(cell, "Metal3", lines.width[net], [(line[net], buffer_edge), (line[net], y)])
        path(cell, "Metal4", width, [(ports[net], pin_y), (ports[net], y), (line[net], y)])
        cuts = 2 if lines.width[net] > 0.5 else 1
        via(cell, ports[net], pin_y, "Metal3", "Metal4", 2, 2)
        via(cell, line[net], y, "Metal3", "Metal4", cuts, cuts)

    # tail bias, tap and vdd down to the channel
    buffer_bottom = buffer_y - 1.0
    down(cell, line["vbias"], buffer_bottom, TRACKS["vbias"])
    down(cell, line["tap"], buffer_bottom, TRACKS["tap"], width=0.8)
    run(cell, TRACKS["tap"], line["tap"] - 1.0, line["tap"] + 1.0)
    down(cell, line["vdd"], buffer_bottom, VDD_TRACK, width=0.8)

    # vss over to the lane's bus beside the comparator
    vss_jog = buffer_bottom - 1.2
    path(cell, "Metal3", 0.8, [(line["vss"], buffer_bottom), (line["vss"], vss_jog), (VSS_DROP, vss_jog)])
    down(cell, VSS_DROP, vss_jog, VSS_BUS, width=2.0)
    return cell, passives_y, {"tap": ("Metal3", line["tap"], TRACKS["tap"])}
