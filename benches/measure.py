#!/usr/bin/env python3
# =============================================================================
# measure.py  Figures of the channel benches from their waveforms
# =============================================================================
"""Usage:
    measure.py bits DATA INFO          errors, tpd_ns, pwd_ns of a bit stream
    measure.py settle DATA INFO        settle_us of a power-up run
    measure.py static DATA INFO        wrong_ns, glitches and refresh_gap_ns with data_in static
    measure.py clock_stop DATA INFO    force-high timing after clock_tx stops
    measure.py kick DATA INFO          quiet line's node against its replica
    measure.py quiet DATA INFO         a static lane's nodes against their replicas, own edges left out
    measure.py lanes KIND DATA INFO    one of the kinds above on every lane of a multi-lane deck

DATA is an ngspice wrdata file written with wr_singlescale and wr_vecnames.
INFO holds one 'name value' pair a line. For lanes, each lane's columns
carry its number (data_in0, data_out0, tx_p0, node_p0 and so on) beside the
shared ones (time, vdd_rx, vdd_tx, tap), and INFO holds 'lanes N'. A missing, empty or garbled input
is an error (exit 2): no figure is printed for it.
"""

import math
import pathlib
import sys


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_info(path):
    info = {}
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    for line in lines:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}: unreadable line '{line}'")
        try:
            info[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}: '{words[1]}' is not a number")
    return info


def read_waves(path):
    """Columns of a wrdata file by vector name; the first column is time."""
    try:
        lines = [line for line in pathlib.Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: no waveform in it")
    names = lines[0].split()
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} names")
        try:
            for column, word in zip(columns, words):
                column.append(float(word))
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable value")
    waves = dict(zip(names, columns))
    time = columns[0]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return waves


def need(mapping, names, what):
    missing = [name for name in names if name not in mapping]
    if missing:
        raise MeasureError(f"{what} lacks {', '.join(missing)}")
    return [mapping[name] for name in names]


# -----------------------------------------------------------------------------
# Waveform primitives
# -----------------------------------------------------------------------------

def value_at(time, wave, at):
    """Linear interpolation; None outside the record."""
    if at < time[0] or at > time[-1]:
        return None
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return wave[low]
    share = (at - time[low]) / (time[high] - time[low])
    return wave[low] + share * (wave[high] - wave[low])


def crossings(time, wave, level, start=-math.inf):
    """[(time, +1 rising or -1 falling)] where wave crosses level after start."""
    found = []
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        before, after = wave[index - 1] - level, wave[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]), 1 if after >= 0 else -1))
    return found


# -----------------------------------------------------------------------------
# Bit stream: errors, delay and pulse-width distortion
# -----------------------------------------------------------------------------

def bit_stream(waves, info):
    """An error is a bit whose output, sampled at the bit's centre plus the mean
    delay, differs from the bit sent; a bit never sampled is an error too.
    tpd is the largest delay from data_in at its threshold to data_out at half
    of vdd_rx; pwd the largest change of delay between the two edges of a pulse."""
    time, data_in, data_out, vdd_rx = need(waves, ["time", "data_in", "data_out", "vdd_rx"], "the waveform")
    bit_time, start, count, threshold = need(info, ["bit_time", "start", "bits", "input_threshold"], "the info file")
    if bit_time <= 0 or count < 1:
        raise MeasureError("bit_time and bits must be positive")
    count = int(count)
    half_rx = vdd_rx[-1] / 2

    sent = []
    for index in range(count):
        level = value_at(time, data_in, start + (index + 0.5) * bit_time)
        if level is None:
            raise MeasureError(f"bit {index} was not sent within the record")
        sent.append(1 if level > threshold else 0)

    edges_in = crossings(time, data_in, threshold, start - bit_time / 2)
    edges_in = [edge for edge in edges_in if edge[0] < start + count * bit_time]
    edges_out = crossings(time, data_out, half_rx, start - bit_time / 2)
    if not edges_in:
        raise MeasureError("data_in has no edge in the bit stream")

    delays = []
    for moment, direction in edges_in:
        match = next((at for at, sense in edges_out if at > moment and sense == direction), None)
        delays.append((match if match is not None else time[-1]) - moment)

    mean_delay = sum(delays) / len(delays)
    errors = 0
    for index, bit in enumerate(sent):
        level = value_at(time, data_out, start + (index + 0.5) * bit_time + mean_delay)
        if level is None or (level > half_rx) != bool(bit):
            errors += 1

    pulses = [abs(later - earlier) for earlier, later in zip(delays, delays[1:])]
    figures = {
        "errors": errors,
        "tpd_ns": max(delays) * 1e9,
        "pwd_ns": max(pulses) * 1e9 if pulses else 0.0,
        "mean_delay_ns": mean_delay * 1e9,
        "edges": len(edges_in),
    }
    return figures, runs_table(edges_in, delays, start, bit_time)


def runs_table(edges_in, delays, start, bit_time):
    """Mean delay of rising and falling edges by the length of the run before them."""
    table, previous = {}, None
    for (moment, direction), delay in zip(edges_in, delays):
        run = "hold" if previous is None else str(round((moment - previous) / bit_time))
        table.setdefault((run, direction), []).append(delay)
        previous = moment
    return {(run, direction): sum(values) / len(values) for (run, direction), values in table.items()}


# -----------------------------------------------------------------------------
# Static data: power-up, ground ramp and clock stop
# -----------------------------------------------------------------------------

def wrong_spans(time, data_out, vdd_rx, expected, start, end):
    """[(from, to)] where data_out is on the wrong side of vdd_rx/2 within [start, end]."""
    spans, opened = [], None
    for moment, out, supply in zip(time, data_out, vdd_rx):
        if moment < start or moment > end:
            continue
        wrong = (out > supply / 2) != bool(expected)
        if wrong and opened is None:
            opened = moment
        elif not wrong and opened is not None:
            spans.append((opened, moment))
            opened = None
    if opened is not None:
        spans.append((opened, min(end, time[-1])))
    return spans


def settle(waves, info):
    """settle_us: the last wrong output before the end of the run, counted from
    the moment the ramped supply reaches 2.7 V; zero if it is never wrong."""
    time, data_out, vdd_rx = need(waves, ["time", "data_out", "vdd_rx"], "the waveform")
    level, reached, end = need(info, ["data_level", "supply_reached", "end"], "the info file")
    if time[-1] < end - 1e-12:
        raise MeasureError("the record ends before the judged window")
    spans = wrong_spans(time, data_out, vdd_rx, level, reached, end)
    last = spans[-1][1] if spans else reached
    return {"settle_us": (last - reached) * 1e6, "wrong_spans": len(spans)}


def static(waves, info):
    """wrong_ns and glitches: how long and how often data_out was wrong from
    'from' to 'end' while data_in held data_level. refresh_gap_ns: the longest
    time on either line between crossings of half of vdd_tx from 'line_from'
    to 'line_to', whose two ends count as crossings; refresh_edges: the
    crossings of both lines in that window."""
    names = ["time", "data_out", "vdd_rx", "tx_p", "tx_n", "vdd_tx"]
    time, data_out, vdd_rx, tx_p, tx_n, vdd_tx = need(waves, names, "the waveform")
    keys = ["data_level", "from", "end", "line_from", "line_to"]
    level, start, end, line_from, line_to = need(info, keys, "the info file")
    if time[-1] < end - 1e-12:
        raise MeasureError("the record ends before the judged window")
    if not time[0] <= line_from < line_to <= time[-1] + 1e-12:
        raise MeasureError("line_from and line_to must be in order and inside the record")
    spans = wrong_spans(time, data_out, vdd_rx, level, start, end)
    half = vdd_tx[-1] / 2
    gap, count = 0.0, 0
    for line in (tx_p, tx_n):
        edges = [at for at, _ in crossings(time, line, half, line_from) if line_from <= at <= line_to]
        bounds = [line_from] + edges + [line_to]
        gap = max([gap] + [later - earlier for earlier, later in zip(bounds, bounds[1:])])
        count += len(edges)
    return {"wrong_ns": sum(to - since for since, to in spans) * 1e9, "glitches": len(spans),
            "refresh_gap_ns": gap * 1e9, "refresh_edges": count}


def clock_stop(waves, info):
    """With data_in at 0, clock_tx stops at 'stop' and restarts at 'restart'.
    high_us: from the stop to data_out going high. drops: low spans between
    that and the restart. return_us: from the restart to data_out low again,
    which must happen before the end of the record."""
    time, data_out, vdd_rx = need(waves, ["time", "data_out", "vdd_rx"], "the waveform")
    stop, restart, end = need(info, ["stop", "restart", "end"], "the info file")
    if not stop < restart < end <= time[-1] + 1e-12:
        raise MeasureError("stop, restart and end must be in order and inside the record")
    half = vdd_rx[-1] / 2
    edges = crossings(time, data_out, half, stop)
    rise = next((at for at, sense in edges if sense > 0 and at < restart), None)
    if rise is None:
        high_us, drops = (restart - stop) * 1e6, 0
    else:
        high_us = (rise - stop) * 1e6
        drops = len(wrong_spans(time, data_out, vdd_rx, 1, rise + 1e-12, restart))
    fall = next((at for at, sense in edges if sense < 0 and at > restart), None)
    if fall is None:
        if value_at(time, data_out, restart) >= half:
            raise MeasureError("data_out never returned low after clock_tx restarted")
        fall = restart
    return_us = (fall - restart) * 1e6
    low_after = wrong_spans(time, data_out, vdd_rx, 0, fall, end)
    return {"high_us": high_us, "drops": drops, "return_us": return_us, "wrong_after_return": len(low_after)}


# -----------------------------------------------------------------------------
# Single-line edges
# -----------------------------------------------------------------------------

def kick(waves, info):
    """kick_mv: the largest |node - replica| of one line within 'window' after an
    edge of the other line alone (no edge of its own within 'guard')."""
    names = ["time", "tx_p", "tx_n", "node_p", "replica_p", "node_n", "replica_n", "vdd_tx"]
    time, tx_p, tx_n, node_p, replica_p, node_n, replica_n, vdd_tx = need(waves, names, "the waveform")
    start, window, guard = need(info, ["from", "window", "guard"], "the info file")
    half = vdd_tx[-1] / 2
    edges = {"p": [at for at, _ in crossings(time, tx_p, half, start)],
             "n": [at for at, _ in crossings(time, tx_n, half, start)]}
    quiet = {"p": (node_p, replica_p), "n": (node_n, replica_n)}
    worst, lone = 0.0, 0
    for line, other in (("p", "n"), ("n", "p")):
        node, replica = quiet[other]
        for at in edges[line]:
            if any(abs(at - own) < guard for own in edges[other]):
                continue
            lone += 1
            for moment, high, low in zip(time, node, replica):
                if at - 1e-9 <= moment <= at + window:
                    worst = max(worst, abs(high - low))
    if not lone:
        raise MeasureError("no edge of one line alone in the record")
    return {"kick_mv": worst * 1e3, "lone_edges": lone}


def quiet(waves, info):
    """quiet_kick_mv: the largest |node - replica| of either line from 'from'
    to 'end', leaving out each line's own edges from 1 ns before to 'guard'
    after each crossing of half of vdd_tx. own_edges: the edges left out."""
    names = ["time", "tx_p", "tx_n", "node_p", "replica_p", "node_n", "replica_n", "vdd_tx"]
    time, tx_p, tx_n, node_p, replica_p, node_n, replica_n, vdd_tx = need(waves, names, "the waveform")
    start, end, guard = need(info, ["from", "end", "guard"], "the info file")
    if guard < 0:
        raise MeasureError("guard must not be negative")
    if not time[0] <= start < end <= time[-1] + 1e-12:
        raise MeasureError("from and end must be in order and inside the record")
    half = vdd_tx[-1] / 2
    worst, own, judged = 0.0, 0, 0
    for line, node, replica in ((tx_p, node_p, replica_p), (tx_n, node_n, replica_n)):
        edges = [at for at, _ in crossings(time, line, half, start - guard) if at <= end]
        own += sum(1 for at in edges if at >= start)
        for moment, high, low in zip(time, node, replica):
            if start <= moment <= end and not any(at - 1e-9 <= moment <= at + guard for at in edges):
                worst = max(worst, abs(high - low))
                judged += 1
    if not judged:
        raise MeasureError("no quiet moment in the window")
    return {"quiet_kick_mv": worst * 1e3, "own_edges": own}


def lane_current(quad, one_lane, count=4):
    """per_lane_ma: a lane's share of the analog supplies of a multi-lane
    deck whose logic runs event-driven, plus the logic rails of a one-lane
    deck whose logic is kit cells (its total less its analog supplies)."""
    vdd_tx, vdd_rx = need(quad, ["vdd_tx_ma", "vdd_rx_ma"], "the four-lane deck's figures")
    total, one_tx, one_rx = need(one_lane, ["total_ma", "vdd_tx_ma", "vdd_rx_ma"], "the one-lane deck's figures")
    values = [vdd_tx, vdd_rx, total, one_tx, one_rx]
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise MeasureError("every supply current must be a positive number")
    logic = total - one_tx - one_rx
    if logic <= 0:
        raise MeasureError("the one-lane deck's total is not above its analog supplies")
    share = (vdd_tx + vdd_rx) / count
    return {"per_lane_ma": share + logic, "analog_share_ma": share, "logic_rails_ma": logic}


# -----------------------------------------------------------------------------
# Lanes
# -----------------------------------------------------------------------------

SHARED_COLUMNS = ("time", "vdd_rx", "vdd_tx", "tap")
SUMMED = ("errors", "glitches", "wrong_ns", "wrong_spans", "edges", "lone_edges", "refresh_edges", "own_edges")


def tap_move(waves, info):
    """tap_move_mv: the largest |tap - tap at 'from'| from 'from' to 'end'."""
    time, tap = need(waves, ["time", "tap"], "the waveform")
    start, end = need(info, ["from", "end"], "the info file")
    if time[-1] < end - 1e-12:
        raise MeasureError("the record ends before the judged window")
    rest = value_at(time, tap, start)
    if rest is None:
        raise MeasureError("the tap is not in the record at 'from'")
    moves = [abs(level - rest) for moment, level in zip(time, tap) if start <= moment <= end]
    return {"tap_move_mv": max(moves) * 1e3}


def lanes(kind, waves, info):
    """The kind's figures for every lane: counts summed, the rest the worst
    (largest) of the lanes, and each lane's own with a _laneN suffix."""
    if kind not in KINDS:
        raise MeasureError(f"no kind {kind}")
    count = need(info, ["lanes"], "the info file")[0]
    if count != int(count) or count < 1:
        raise MeasureError("lanes must be a whole number from 1")
    shared = {name: waves[name] for name in SHARED_COLUMNS if name in waves}
    combined, own = {}, {}
    for lane in range(int(count)):
        suffix = str(lane)
        columns = {name[:-len(suffix)]: wave for name, wave in waves.items()
                   if name.endswith(suffix) and name[:-len(suffix)] and not name[-len(suffix) - 1].isdigit()}
        if not columns:
            raise MeasureError(f"the waveform has no column of lane {lane}")
        result = KINDS[kind](dict(shared, **columns), info)
        figures = result[0] if kind == "bits" else result
        for name, value in figures.items():
            own[f"{name}_lane{lane}"] = value
            if name in SUMMED:
                combined[name] = combined.get(name, 0) + value
            else:
                combined[name] = max(combined.get(name, value), value)
    if "tap" in waves and "end" in info and "from" in info:
        combined.update(tap_move(waves, info))
    combined.update(own)
    return combined


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

KINDS = {"bits": bit_stream, "settle": settle, "static": static, "clock_stop": clock_stop, "kick": kick,
         "quiet": quiet}


def main(arguments):
    if arguments[:1] == ["lanes"] and len(arguments) == 4 and arguments[1] in KINDS:
        kind, data, info = arguments[1:]
        try:
            figures, table = lanes(kind, read_waves(data), read_info(info)), {}
        except MeasureError as error:
            print(f"measure.py: {error}", file=sys.stderr)
            return 2
    elif len(arguments) == 3 and arguments[0] in KINDS:
        kind, data, info = arguments
        try:
            result = KINDS[kind](read_waves(data), read_info(info))
        except MeasureError as error:
            print(f"measure.py: {error}", file=sys.stderr)
            return 2
        figures, table = result if kind == "bits" else (result, {})
    else:
        print(__doc__, file=sys.stderr)
        return 2
    for (run, direction), delay in sorted(table.items()):
        print(f"delay_after_run_{run}_{'rise' if direction > 0 else 'fall'}_ns = {delay * 1e9:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
