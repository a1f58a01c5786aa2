# =============================================================================
# celement.py  C-element and output buffer layout
# =============================================================================

from drawing import box, device, layout, place, poly_contact, port, rail_via, square, track
from drawing import via1, via2, wire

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

