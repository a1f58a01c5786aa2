# =============================================================================
# comparator.py  Hysteretic comparator layout
# =============================================================================

import klayout.db as db

from drawing import Row, box, gate_pad, hline, layout, place, port, stack, strip_to, tap_ring
from drawing import tie_pad, transistor, via, vline, TRACK, device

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

