# =============================================================================
# tap_buffer.py  Class-AB tap buffer layout with its Miller capacitors
# =============================================================================

from drawing import Row, box, device, gate_pad, hline, layout, path, place, snap, strip_to
from drawing import tap_ring, via, vline, TRACK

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

