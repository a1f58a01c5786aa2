#!/usr/bin/env python3
# =============================================================================
# model.py  Channel model parameters and the model against the transistors
# =============================================================================
"""Usage: model.py

The command of bench model. It runs in the project's root with signoff's
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set, simulates
the blocks at that corner, runs model/channel_model.sv in Icarus with the
parameters found, and at the typical corner also on its own defaults, and
prints figures as 'name = value'. A failed block run
or unreadable result exits non-zero with no figure printed. A failed run of
one of the two comparison decks (the reference PRBS and the held triangles)
leaves out only the figures that it feeds, with the reason on stderr, so that
their rows read as not measured."""

import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError, crossings, need, read_info, read_waves, value_at  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# the model's own sources, and the RTL that it instantiates
MODEL_SOURCES = ["model/channel_model.sv", "model/channel_model_quad.sv",
                 "logic/tx_control.sv", "logic/tx_refresh.sv", "logic/rx_watchdog.sv"]
KIT_VERILOG = ["ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
               "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]

PRBS_BITS = 127
REFERENCE_BITS = 40
SLEW_START = 20.0          # V/us
SLEW_CEILING = 20480.0
SLEW_RESOLUTION = 0.02     # of the slew

# Searches after a data edge of the path deck stay within this window, well
# short of the next edge 40 ns later, and wide enough for a block ten times
# slower than designed.
WINDOW = 25e-9


class ModelError(Exception):
    pass


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def defined_subcircuits(netlist):
    names = set()
    for line in pathlib.Path(netlist).read_text().split("\n"):
        match = SUBCKT.match(line)
        if match:
            names.add(match.group(1).lower())
    return names


def expand(path, root, skipped, seen):
    """The lines of a project file with its project includes expanded once
    each, less every subcircuit that the signoff netlist already defines."""
    lines, dropping = [], False
    for line in path.read_text().split("\n"):
        line = line.replace("$ROOT", str(root)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in skipped:
            dropping = True
        if dropping:
            if ENDS.match(line):
                dropping = False
            continue
        match = INCLUDE.match(line)
        if match:
            target = pathlib.Path(match.group(1))
            target = (target if target.is_absolute() else path.parent / target).resolve()
            if root in target.parents:
                if target not in seen:
                    seen.add(target)
                    lines.extend(expand(target, root, skipped, seen))
                continue
            if target not in seen:
                seen.add(target)
                lines.append(f'.include "{target}"')
            continue
        lines.append(line)
    return lines


def assemble(template, out, header, netlist, root=ROOT, parameters=None):
    """A deck of the template's title, signoff's header and netlist, the
    given parameters, and the template's body with its project includes
    expanded."""
    template = pathlib.Path(template)
    title, *body = template.read_text().split("\n")
    skipped = defined_subcircuits(netlist)
    body_path = out.with_suffix(".body")
    body_path.write_text("\n".join(body))
    try:
        lines = expand(body_path, root, skipped, {template.resolve()})
    finally:
        body_path.unlink()
    settings = [f".param {name} = {value:.6g}" for name, value in (parameters or {}).items()]
    out.write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist}"'] + settings + lines) + "\n")


def spiceinit(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(name, folder):
    """Run one deck and return its log's text and the run's CPU seconds."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    process = subprocess.Popen(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder, env=environment,
                               stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace") if log.exists() else ""
    stopped = [line for line in text.split("\n")
               if re.search(r"^\s*error|timestep too small|simulation\(s\) aborted|run simulation interrupted",
                            line, re.IGNORECASE)]
    if process.returncode != 0 or stopped:
        raise ModelError(f"{name}: ngspice failed ({process.returncode}): {'; '.join(stopped[:3])}")
    return text, usage.ru_utime + usage.ru_stime


def run_decks(names, folder, optional=()):
    """Run decks one after another. Returns the CPU seconds of each deck that
    finished, and the error of each optional deck that failed; a failed deck
    that is not optional raises."""
    seconds, failed = {}, {}
    for name in names:
        try:
            seconds[name] = run_deck(name, folder)[1]
        except ModelError as error:
            if name not in optional:
                raise
            failed[name] = str(error)
    return seconds, failed


def children_seconds():
    """CPU time of every finished child process so far, user and system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def printed(text, names, what):
    values = {}
    for line in text.split("\n"):
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{what} printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


# -----------------------------------------------------------------------------
# Parameters from the block waveforms
# -----------------------------------------------------------------------------

def first_crossing(time, wave, level, direction, start, within):
    for moment, sense in crossings(time, wave, level, start):
        if moment > start + within:
            break
        if sense == direction:
            return moment
    raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.4g} "
                       f"within {within * 1e9:.3g} ns after {start * 1e9:.6g} ns")


def ten_ninety(time, wave, low, high, direction, start):
    swing = high - low
    first = first_crossing(time, wave, low + (0.1 if direction > 0 else 0.9) * swing, direction, start, WINDOW)
    last = first_crossing(time, wave, low + (0.9 if direction > 0 else 0.1) * swing, direction, first, WINDOW)
    return last - first


def pulse_shape(time, wave, sign, start):
    """Peak of a node pulse of the given sign after start, and its decay time
    constant: the time from the peak to the peak over e."""
    window = [index for index, moment in enumerate(time) if start <= moment <= start + WINDOW]
    if not window:
        raise MeasureError(f"no record after {start * 1e9:.6g} ns")
    top = max(window, key=lambda index: sign * wave[index])
    peak = sign * wave[top]
    if peak <= 0:
        raise MeasureError(f"no {'positive' if sign > 0 else 'negative'} pulse after {start * 1e9:.6g} ns")
    settle = first_crossing(time, [sign * value for value in wave], peak / math.e, -1, time[top], WINDOW)
    return peak, settle - time[top]


def ramp_peak(swing, tau, ramp):
    """Peak of a first-order node, per unit of divider, under a linear plate
    ramp of the given swing and length."""
    return swing * tau / ramp * (1 - math.exp(-ramp / tau))


def trip_time(trip, pulse_scale, tau, ramp):
    """Time from the start of the plate ramp until the model's node, whose
    ramp drive is pulse_scale (DIVIDER times swing), reaches trip."""
    share = trip * ramp / (pulse_scale * tau)
    if share >= 1 - math.exp(-ramp / tau):
        raise MeasureError(f"the model's node pulse never reaches {trip * 1e3:.4g} mV")
    return -tau * math.log(1 - share)


def path_parameters(waves, trips):
    """Model parameters from isolated data edges: the last rise and the last
    fall of data_in. trips holds the four trip distances in mV."""
    names = ["time", "data_in", "tx_p", "tx_n", "node_p", "node_n", "compare_pb", "compare_n", "data_out", "vdd_rx"]
    time, data_in, tx_p, tx_n, node_p, node_n, compare_pb, compare_n, data_out, vdd_rx = need(waves, names, "the path record")
    vdd = vdd_rx[-1]
    half_rx = vdd / 2

    edges = crossings(time, data_in, 0.6)
    rises = [moment for moment, sense in edges if sense > 0]
    falls = [moment for moment, sense in edges if sense < 0]
    if len(rises) < 2 or len(falls) < 2:
        raise MeasureError("data_in has fewer than two rises and two falls")
    rise, fall = rises[-1], falls[-1]
    if fall < rise:
        raise MeasureError("the last fall of data_in comes before its last rise")

    # transmit path
    swing_p, swing_n = max(tx_p) - min(tx_p), max(tx_n) - min(tx_n)
    low_p, low_n = min(tx_p), min(tx_n)
    tx_rise = [first_crossing(time, tx_p, low_p + swing_p / 2, 1, rise, WINDOW) - rise,
               first_crossing(time, tx_n, low_n + swing_n / 2, 1, fall, WINDOW) - fall]
    tx_fall = [first_crossing(time, tx_p, low_p + swing_p / 2, -1, fall, WINDOW) - fall,
               first_crossing(time, tx_n, low_n + swing_n / 2, -1, rise, WINDOW) - rise]
    edge = [ten_ninety(time, tx_p, low_p, low_p + swing_p, 1, rise),
            ten_ninety(time, tx_p, low_p, low_p + swing_p, -1, fall),
            ten_ninety(time, tx_n, low_n, low_n + swing_n, 1, fall),
            ten_ninety(time, tx_n, low_n, low_n + swing_n, -1, rise)]
    tx_delay_rise, tx_delay_fall = sum(tx_rise) / 2, sum(tx_fall) / 2
    tx_edge = sum(edge) / len(edge)
    ramp = tx_edge / 0.8

    # node pulses: up on p and down on n at a rise, the reverse at a fall
    shapes = [pulse_shape(time, node_p, 1, rise), pulse_shape(time, node_n, -1, rise),
              pulse_shape(time, node_p, -1, fall), pulse_shape(time, node_n, 1, fall)]
    tau = sum(shape[1] for shape in shapes) / len(shapes)
    peak = sum(shape[0] for shape in shapes) / len(shapes)
    divider = peak / ramp_peak(vdd, tau, ramp)
    trip_rise = (trips["trip_p_rise_mv"] + trips["trip_n_rise_mv"]) / 2e3
    trip_fall = (trips["trip_p_fall_mv"] + trips["trip_n_fall_mv"]) / 2e3

    # comparators, from the node reaching its trip point to the output at half supply
    # compare_pb is comparator p's complement, compare_n comparator n's true output
    p_up = first_crossing(time, node_p, trips["trip_p_rise_mv"] * 1e-3, 1, rise, WINDOW)
    p_out_rise = first_crossing(time, compare_pb, half_rx, -1, p_up, WINDOW)
    n_down = first_crossing(time, node_n, -trips["trip_n_fall_mv"] * 1e-3, -1, rise, WINDOW)
    n_out_fall = first_crossing(time, compare_n, half_rx, -1, n_down, WINDOW)
    p_down = first_crossing(time, node_p, -trips["trip_p_fall_mv"] * 1e-3, -1, fall, WINDOW)
    p_out_fall = first_crossing(time, compare_pb, half_rx, 1, p_down, WINDOW)
    n_up = first_crossing(time, node_n, trips["trip_n_rise_mv"] * 1e-3, 1, fall, WINDOW)
    n_out_rise = first_crossing(time, compare_n, half_rx, 1, n_up, WINDOW)

    # The model's node is a linear ramp into R and C, so it reaches the trip
    # point at another moment than the transistors' node. Each comparator delay
    # is counted from the model's own moment, so that the model repeats these
    # isolated edges.
    def reached(data_edge, line_delay, trip):
        return data_edge + line_delay - ramp / 2 + trip_time(trip, vdd * divider, tau, ramp)

    compare_rise = [p_out_rise - reached(rise, tx_delay_rise, trip_rise),
                    n_out_rise - reached(fall, tx_delay_rise, trip_rise)]
    compare_fall = [p_out_fall - reached(fall, tx_delay_fall, trip_fall),
                    n_out_fall - reached(rise, tx_delay_fall, trip_fall)]

    # C-element and buffer, from the later comparator
    out_rise = first_crossing(time, data_out, half_rx, 1, rise, WINDOW)
    out_fall = first_crossing(time, data_out, half_rx, -1, fall, WINDOW)

    return {
        "tx_delay_rise_ns": tx_delay_rise * 1e9,
        "tx_delay_fall_ns": tx_delay_fall * 1e9,
        "tx_edge_ns": tx_edge * 1e9,
        "divider": divider,
        "tau_ns": tau * 1e9,
        "node_pulse_mv": peak * 1e3,
        "trip_rise_mv": trip_rise * 1e3,
        "trip_fall_mv": trip_fall * 1e3,
        "compare_rise_ns": sum(compare_rise) / 2 * 1e9,
        "compare_fall_ns": sum(compare_fall) / 2 * 1e9,
        "celement_rise_ns": (out_rise - max(p_out_rise, n_out_fall)) * 1e9,
        "celement_fall_ns": (out_fall - max(p_out_fall, n_out_rise)) * 1e9,
        "path_delay_rise_ns": (out_rise - rise) * 1e9,
        "path_delay_fall_ns": (out_fall - fall) * 1e9,
    }


# -----------------------------------------------------------------------------
# Tap, input range and receive supply from their block waveforms
# -----------------------------------------------------------------------------

# model_tap.sp: nine current levels from TAP_FIRST, each read over the last
# TAP_READ of its TAP_HOLD, a 0.3 mA step up and down, and NODE_CURRENT into
# node p from NODE_START
TAP_FIRST = 300e-9
TAP_HOLD = 90e-9
TAP_READ = 20e-9
TAP_LEVELS = 9
TAP_CURRENT_STEP = 0.3e-3
TAP_STEP_UP = 1200e-9
TAP_STEP_DOWN = 1300e-9
TAP_STEP = 0.3e-3
TAP_SPIKE_WINDOW = 20e-9
NODE_START = 1400e-9
NODE_CURRENT = 20e-6
NODE_END = 1500e-9
GROUND_END = 1600e-9
GROUND_SLEW = 100e6

# model_range.sp: eleven common-mode levels, offsets RANGE_LOW + k RANGE_PITCH
# from the tap's rest, each RANGE_PERIOD long from RANGE_FIRST, with pulses
# RANGE_RISE and RANGE_FALL into it
RANGE_FIRST = 300e-9
RANGE_PERIOD = 100e-9
RANGE_LOW = -0.9
RANGE_PITCH = 0.15
RANGE_LEVELS = 11
RANGE_REST_LEVEL = 6
RANGE_RISE = 30e-9
RANGE_FALL = 65e-9
RANGE_WINDOW = 33e-9

# model_powerup.sp: data_out is read POWERUP_SAMPLE after each plate edge and
# is right within POWERUP_MARGIN of vdd_rx from its rail
POWERUP_SAMPLE = 18e-9
POWERUP_MARGIN = 0.1


def window_mean(time, wave, start, end):
    values = [value for moment, value in zip(time, wave) if start <= moment <= end]
    if not values:
        raise MeasureError(f"no record from {start * 1e9:.6g} ns to {end * 1e9:.6g} ns")
    return sum(values) / len(values)


def tap_parameters(waves):
    """The tap's rest as a share of vdd, its static move at each current level
    against the level of no current, its peak answer to a current step and the
    time to it, and the node resistor."""
    time, tap, node_p, replica_p, vdd = need(waves, ["time", "tap", "node_p", "replica_p", "vdd"], "the tap record")
    reads = []
    for level in range(TAP_LEVELS):
        end = TAP_FIRST + (level + 1) * TAP_HOLD - 1e-9
        reads.append(window_mean(time, tap, end - TAP_READ, end))
    middle = TAP_LEVELS // 2
    rest = reads[middle]
    moves = [value - rest for value in reads]
    if any(later <= earlier for earlier, later in zip(moves, moves[1:])):
        raise MeasureError("the tap does not rise with the current into it")

    figures = {"tap_rest_v": rest, "tap_share": rest / window_mean(time, vdd, TAP_FIRST, TAP_FIRST + TAP_HOLD * TAP_LEVELS)}
    for level, move in enumerate(moves):
        figures[f"tap_move_{level}_mv"] = move * 1e3

    # the first answer to a step, above the level that the step settles at
    spikes = []
    for start, sign in ((TAP_STEP_UP, 1), (TAP_STEP_DOWN, -1)):
        settled = window_mean(time, tap, start + TAP_STEP_DOWN - TAP_STEP_UP - TAP_READ, start + TAP_STEP_DOWN - TAP_STEP_UP - 1e-9)
        window = [index for index, moment in enumerate(time) if start <= moment <= start + TAP_SPIKE_WINDOW]
        if not window:
            raise MeasureError(f"no record after the step at {start * 1e9:.6g} ns")
        top = max(window, key=lambda index: sign * (tap[index] - settled))
        peak = sign * (tap[top] - settled)
        if peak <= 0:
            raise MeasureError(f"the tap does not answer the step at {start * 1e9:.6g} ns in its own sense")
        spikes.append((peak / TAP_STEP, time[top] - start))
    figures["tap_spike_ohm"] = sum(spike[0] for spike in spikes) / 2
    figures["tap_spike_ns"] = sum(spike[1] for spike in spikes) / 2 * 1e9

    drop = (window_mean(time, node_p, NODE_END - TAP_READ, NODE_END)
            - window_mean(time, tap, NODE_END - TAP_READ, NODE_END))
    if drop <= 0:
        raise MeasureError("node p does not rise above the tap with current into it")
    figures["line_r_kohm"] = drop / NODE_CURRENT * 1e-3

    # replica p's steady shift from the tap under the ground ramp, R C_s times the slew
    shift = [replica - centre for replica, centre in zip(replica_p, tap)]
    held = window_mean(time, shift, GROUND_END - TAP_READ, GROUND_END - 1e-9) - window_mean(time, shift, NODE_END - TAP_READ, NODE_END - 1e-9)
    if held <= 0:
        raise MeasureError("replica p does not rise from the tap on a rising ground")
    figures["ground_shift_ns"] = held / GROUND_SLEW * 1e9
    return figures


def range_parameters(waves, trips, pulse_scale, tau, ramp):
    """Each comparator's delay at each common-mode level, counted from the
    moment at which the model's node pulse passes its trip distance, and the
    added delay against the level at the tap's rest. A level counts as
    deciding when every one of its four edges is decided within
    RANGE_WINDOW; the span of deciding levels around the rest is the range.
    An edge whose output already sits where the pulse would send it (a
    comparator left there by a level below its range) shows nothing, so it
    is left out rather than counted as undecided."""
    names = ["time", "replica_p", "replica_n", "compare_pb", "compare_n", "vdd"]
    time, replica_p, replica_n, compare_pb, compare_n, vdd = need(waves, names, "the range record")
    half = vdd[-1] / 2

    # edge, output, its sense there, trip distance that the model's node passes
    passes = {
        "p_rise": (RANGE_RISE, compare_pb, -1, trips["trip_p_rise_mv"]),
        "n_fall": (RANGE_RISE, compare_n, -1, trips["trip_n_fall_mv"]),
        "p_fall": (RANGE_FALL, compare_pb, 1, trips["trip_p_fall_mv"]),
        "n_rise": (RANGE_FALL, compare_n, 1, trips["trip_n_rise_mv"]),
    }
    levels = []
    for level in range(RANGE_LEVELS):
        start = RANGE_FIRST + level * RANGE_PERIOD
        delays = {}
        for name, (offset, wave, sense, trip) in passes.items():
            before = value_at(time, wave, start + offset)
            if before is None:
                raise MeasureError(f"the range record ends before level {level}")
            if (before > half) == (sense > 0):
                continue
            reached = start + offset + trip_time(trip * 1e-3, pulse_scale, tau, ramp)
            try:
                delays[name] = first_crossing(time, wave, half, sense, start + offset, RANGE_WINDOW) - reached
            except MeasureError:
                delays[name] = None
        levels.append(delays)

    rest = levels[RANGE_REST_LEVEL]
    if not rest or any(delay is None for delay in rest.values()):
        raise MeasureError("the comparators do not decide at the tap's rest level")
    reference = sum(rest.values()) / len(rest)

    deciding = [all(delay is not None for delay in delays.values()) for delays in levels]
    floor = ceiling = RANGE_REST_LEVEL
    while floor > 0 and deciding[floor - 1]:
        floor -= 1
    while ceiling < RANGE_LEVELS - 1 and deciding[ceiling + 1]:
        ceiling += 1

    figures = {"compare_floor_v": RANGE_LOW + floor * RANGE_PITCH,
               "compare_ceiling_v": RANGE_LOW + ceiling * RANGE_PITCH}
    for level, delays in enumerate(levels):
        kept = levels[min(max(level, floor), ceiling)]
        figures[f"compare_extra_{level}_ns"] = (sum(kept.values()) / len(kept) - reference) * 1e9
        figures[f"compare_undecided_{level}"] = sum(1 for delay in delays.values() if delay is None)

    # each level's replicas must sit their offset from the rest level's
    def replica_level(wave, level):
        start = RANGE_FIRST + level * RANGE_PERIOD + RANGE_RISE
        return window_mean(time, wave, start - 10e-9, start)

    for wave in (replica_p, replica_n):
        rest_level = replica_level(wave, RANGE_REST_LEVEL)
        for level in range(RANGE_LEVELS):
            expected = (level - RANGE_REST_LEVEL) * RANGE_PITCH
            found = replica_level(wave, level) - rest_level
            if abs(found - expected) > 0.02:
                raise MeasureError(f"a replica sits {found:.4g} V from the rest level at level {level}, not {expected:.4g} V")
    return figures


def receive_supply_min(waves):
    """The receive supply at the first high read of data_out after its last
    wrong read. data_out is read POWERUP_SAMPLE after each plate edge and is
    right within POWERUP_MARGIN of vdd_rx from the rail that the edge sets."""
    time, data_in, data_out, vdd_rx = need(waves, ["time", "data_in", "data_out", "vdd_rx"], "the power-up record")
    edges = crossings(time, data_in, max(data_in) / 2)
    reads = []
    for moment, sense in edges:
        at = moment + POWERUP_SAMPLE
        if at > time[-1]:
            break
        index = min(range(len(time)), key=lambda position: abs(time[position] - at))
        supply = vdd_rx[index]
        target = supply if sense > 0 else 0.0
        reads.append((supply, abs(data_out[index] - target) <= POWERUP_MARGIN * supply, sense))
    if len(reads) < 2:
        raise MeasureError("the power-up record has fewer than two plate edges")
    wrong = [index for index, (supply, right, sense) in enumerate(reads) if not right]
    if not wrong:
        raise MeasureError("data_out is right from the first read, so the ramp shows no threshold")
    # a low read proves nothing at a supply too low to drive data_out high
    highs = [supply for supply, right, sense in reads[wrong[-1] + 1:] if sense > 0]
    if not highs:
        raise MeasureError("data_out is never right high after its last wrong read")
    return highs[0]


# -----------------------------------------------------------------------------
# Held ground triangles, transistors and model alike
# -----------------------------------------------------------------------------

# each triangle's name, start and half length, as in model_held.sp and
# model_held.sv; its figures are read over HELD_READ before each slope ends
HELD_START = 445e-9 + 120e-9
HELD_HALF = 400e-9
HELD_TRIANGLES = [("slow", HELD_START), ("fast", HELD_START + 2 * HELD_HALF + 200e-9)]
HELD_READ = 20e-9
HELD_GUARD = 2e-9
HELD_WINDOW = 35e-9


def held_figures(waves, triangles=HELD_TRIANGLES, half=HELD_HALF):
    """For each triangle: the tap's move and the nodes' and replicas' common
    mode at the end of each slope, each node pair and replica pair averaged,
    and the largest delay from a data_in edge to either comparator output at
    half supply over the edges of the triangle. An edge that a comparator
    does not follow within HELD_WINDOW counts as undecided, with the window
    as its delay."""
    names = ["time", "data_in", "tap", "node_p", "node_n", "replica_p", "replica_n", "compare_pb", "compare_n", "vdd_rx"]
    time, data_in, tap, node_p, node_n, replica_p, replica_n, compare_pb, compare_n, vdd_rx = need(waves, names, "the held record")
    nodes = [(p + n) / 2 for p, n in zip(node_p, node_n)]
    replicas = [(p + n) / 2 for p, n in zip(replica_p, replica_n)]
    half_rx = vdd_rx[-1] / 2
    edges = crossings(time, data_in, 0.6)

    figures = {}
    for name, start in triangles:
        rest = window_mean(time, tap, start - HELD_READ - HELD_GUARD, start - HELD_GUARD)
        for slope, end in (("rise", start + half), ("fall", start + 2 * half)):
            figures[f"{name}_tap_{slope}_mv"] = (window_mean(time, tap, end - HELD_READ - HELD_GUARD, end - HELD_GUARD) - rest) * 1e3
            figures[f"{name}_nodes_{slope}_v"] = window_mean(time, nodes, end - HELD_READ - HELD_GUARD, end - HELD_GUARD)
            figures[f"{name}_replicas_{slope}_v"] = window_mean(time, replicas, end - HELD_READ - HELD_GUARD, end - HELD_GUARD)

        within = [(moment, sense) for moment, sense in edges if start - HELD_GUARD <= moment < start + 2 * half]
        if len(within) < 2:
            raise MeasureError(f"fewer than two data edges during the {name} triangle")
        worst, undecided = 0.0, 0
        for moment, sense in within:
            # both outputs fall on a rising data edge: p's complement and n's true output
            for wave in (compare_pb, compare_n):
                try:
                    delay = first_crossing(time, wave, half_rx, -sense, moment, HELD_WINDOW) - moment
                except MeasureError:
                    delay, undecided = HELD_WINDOW, undecided + 1
                worst = max(worst, delay)
        figures[f"{name}_compare_ns"] = worst * 1e9
        figures[f"{name}_undecided"] = undecided
    return figures


def held_comparison(transistors, model):
    """Each held figure of both, and the model's error: the largest over both
    slopes and both triangles of each kind, as a magnitude."""
    figures = {}
    worst = {"tap_mv": 0.0, "nodes_mv": 0.0, "replicas_mv": 0.0, "compare_ns": 0.0}
    for name, value in transistors.items():
        if name not in model:
            raise MeasureError(f"the model's held record gives no {name}")
        figures[f"held_{name}"] = value
        figures[f"held_model_{name}"] = model[name]
        if name.endswith("_undecided"):
            continue
        error = model[name] - value
        if name.endswith("_v"):
            name, error = name[:-2] + "_mv", error * 1e3
        kind = next(kind for kind in worst if f"_{kind.split('_')[0]}_" in f"_{name}")
        worst[kind] = max(worst[kind], abs(error))
        figures[f"held_error_{name}"] = error
    for kind, value in worst.items():
        figures[f"held_error_{kind}"] = value
    return figures


def delay_error_pct(model, reference):
    if reference <= 0:
        raise MeasureError("the reference delay is not positive")
    return abs(model - reference) / reference * 100


# -----------------------------------------------------------------------------
# The model in Icarus
# -----------------------------------------------------------------------------

# model parameter, bench figure that gives it
MODEL_PARAMETERS = [
    ("TX_DELAY_RISE_NS", "tx_delay_rise_ns"), ("TX_DELAY_FALL_NS", "tx_delay_fall_ns"),
    ("TX_EDGE_NS", "tx_edge_ns"), ("DIVIDER", "divider"), ("TAU_NS", "tau_ns"),
    ("TRIP_RISE_MV", "trip_rise_mv"), ("TRIP_FALL_MV", "trip_fall_mv"),
    ("COMPARE_RISE_NS", "compare_rise_ns"), ("COMPARE_FALL_NS", "compare_fall_ns"),
    ("CELEMENT_RISE_NS", "celement_rise_ns"), ("CELEMENT_FALL_NS", "celement_fall_ns"),
    ("SET_DELAY_NS", "set_delay_ns"),
]

# the common-mode part: ground divider, resistor, tap curve, input range, receive supply
BIAS_PARAMETERS = [
    ("GROUND_DIVIDER", "ground_divider"), ("LINE_R_KOHM", "line_r_kohm"),
    ("TAP_SHARE", "tap_share"), ("TAP_SPIKE_OHM", "tap_spike_ohm"), ("TAP_SPIKE_NS", "tap_spike_ns"),
    ("COMPARE_FLOOR_V", "compare_floor_v"), ("COMPARE_CEILING_V", "compare_ceiling_v"),
    ("VDD_RX_MIN", "vdd_rx_min"),
]
BIAS_PARAMETERS += [(f"TAP_MOVE_{level}_MV", f"tap_move_{level}_mv") for level in range(TAP_LEVELS)]
BIAS_PARAMETERS += [(f"COMPARE_EXTRA_{level}_NS", f"compare_extra_{level}_ns") for level in range(RANGE_LEVELS)]


def compile_model(parameters, vdd, folder, top, program=None):
    """Compiles testbench top with the corner's parameters, which a module of
    defparams sets on its channel instance, into folder/program.vvp (program
    defaults to top). Without parameters the channel keeps its own defaults."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    program = program or top
    corner = folder / f"{program}_corner.sv"
    if parameters is None:
        lines = ["// generated by benches/model.py: no parameter set, the channel's own defaults", "module corner;"]
    else:
        lines = ["// generated by benches/model.py: this corner's channel parameters", "module corner;"]
        lines += [f"    defparam {top}.channel.{name} = {parameters[figure]:.6g};"
                  for name, figure in MODEL_PARAMETERS + BIAS_PARAMETERS]
    corner.write_text("\n".join(lines + ["endmodule"]) + "\n")
    command = ["iverilog", "-g2012", "-Wno-timescale", "-I", str(ROOT / "model"), "-s", top, "-s", "corner",
               "-o", str(folder / f"{program}.vvp"),
               f"-P{top}.VDD={vdd:.6g}"]
    command += [str(ROOT / "model" / f"{top}.sv"), str(corner)]
    command += [str(ROOT / source) for source in MODEL_SOURCES] + [str(kit / source) for source in KIT_VERILOG]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()[-500:]}")


def run_held_model(folder):
    data = folder / "model_held.dat"
    result = subprocess.run(["vvp", "-n", str(folder / "model_held.vvp"), f"+out={data}"],
                            capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or "model_held: done" not in result.stdout:
        raise ModelError(f"the model's held run failed: {result.stdout[-300:]}")
    return data


def run_model(folder, name, slew=0.0, top="model_prbs", program=None):
    data = folder / f"{name}.dat"
    command = ["vvp", "-n", str(folder / f"{program or top}.vvp"), f"+out={data}"]
    if slew > 0:
        command.append(f"+ground_slew={slew:.6g}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    unknown = printed(result.stdout, ["unknown_samples"], f"the model run {name}")["unknown_samples"]
    if result.returncode != 0:
        raise ModelError(f"the model run {name} failed: {result.stdout[-300:]}")
    return data, int(unknown)


def bits_figures(waves, bits):
    """errors, tpd_ns and pwd_ns of the first bits of a model_prbs.sv record,
    whose PRBS starts at 445 ns."""
    info = {"bit_time": 10e-9, "start": 445e-9, "bits": bits, "input_threshold": 0.6}
    return measure.bit_stream(waves, info)[0]


# The corner whose parameters channel_model.sv holds as its defaults, on which
# the model as shipped, with no parameter set, is held to the transistors.
DEFAULTS_CORNER = "typical"


def defaults_figures(waves, unknown, reference_tpd_ns):
    """The model on its own defaults: bits that it receives wrong or unknown
    and its largest delay over the 127-bit PRBS of a model_prbs.sv record,
    and that delay's error against the transistors' largest delay."""
    whole = bits_figures(waves, PRBS_BITS)
    return {
        "defaults_errors": whole["errors"] + (1 if unknown else 0),
        "defaults_tpd_ns": whole["tpd_ns"],
        "defaults_tpd_error_pct": delay_error_pct(whole["tpd_ns"], reference_tpd_ns),
    }


def errs_at(folder, slew):
    """Whether the model's PRBS errs during a ground triangle of 400 ns halves
    (model_prbs.sv) at this slew."""
    data, unknown = run_model(folder, "model_ground", slew)
    return unknown > 0 or bits_figures(read_waves(data), PRBS_BITS)["errors"] > 0


def erring_slew(errs, errs_without):
    """The least ground slew, in V/us, at which errs(slew) holds: 0 where the
    model errs with no triangle, else doubling from SLEW_START, then halving
    the interval."""
    if errs_without:
        return 0.0
    good, bad = 0.0, SLEW_START
    while not errs(bad):
        good, bad = bad, bad * 2
        if bad > SLEW_CEILING:
            raise ModelError(f"the model did not err up to {SLEW_CEILING:g} V/us")
    while bad - good > SLEW_RESOLUTION * bad:
        middle = (good + bad) / 2
        if errs(middle):
            bad = middle
        else:
            good = middle
    return bad


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

# decks that set the parameters, run in this order; model_range is written
# once the tap and path runs have given its node pulse
BLOCK_DECKS = ("model_trip", "model_path", "model_celement", "model_tap")


def signoff_environment():
    """The run folder, signoff's header and netlist, and the corner's vdd."""
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise ModelError(f"signoff's environment is incomplete ({error})")
    return folder, header, netlist, vdd


def assemble_decks(names, folder, header, netlist):
    for name in names:
        assemble(ROOT / "benches" / f"{name}.sp", folder / f"{name}.sp", header, netlist)


def block_parameters(folder, header, netlist, vdd):
    """Every model parameter but vdd_rx_min, from the block decks of
    BLOCK_DECKS, already assembled in folder, and model_range, run one after
    another in this thread."""
    trip_names = ["trip_p_rise_mv", "trip_p_fall_mv", "trip_n_rise_mv", "trip_n_fall_mv"]
    trips = printed(run_deck("model_trip", folder)[0], trip_names, "model_trip")
    run_deck("model_path", folder)
    parameters = path_parameters(read_waves(folder / "path.dat"), trips)
    celement_names = ["celement_schematic_rise_ns", "celement_schematic_fall_ns", "set_delay_ns"]
    parameters.update(printed(run_deck("model_celement", folder)[0], celement_names, "model_celement"))
    parameters.update(trips)

    # tap and input range
    run_deck("model_tap", folder)
    parameters.update(tap_parameters(read_waves(folder / "tap.dat")))
    parameters["ground_divider"] = parameters["ground_shift_ns"] / parameters["tau_ns"]
    ramp = parameters["tx_edge_ns"] / 0.8 * 1e-9
    pulse_scale, tau = parameters["divider"] * vdd, parameters["tau_ns"] * 1e-9
    assemble(ROOT / "benches" / "model_range.sp", folder / "model_range.sp", header, netlist,
             parameters={"tap_rest": parameters["tap_rest_v"], "pulse_scale": pulse_scale, "tau": tau, "ramp": ramp})
    run_deck("model_range", folder)
    parameters.update(range_parameters(read_waves(folder / "range.dat"), trips, pulse_scale, tau, ramp))
    return parameters


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# the transistor decks that need no parameter; a failed comparison deck
# leaves out only the figures that it feeds
TRANSISTOR_DECKS = ("model_powerup", "model_reference", "model_held")
COMPARISON_DECKS = ("model_reference", "model_held")


def main():
    try:
        folder, header, netlist, vdd = signoff_environment()
    except ModelError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 2

    figures = {}
    # Two workers: this one runs the block decks that set the parameters and
    # then the model; the other runs the three transistor decks that need no
    # parameter (power-up, the reference PRBS and the held triangles), so a
    # corner takes about half its time on one thread.
    second = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    try:
        spiceinit(folder)
        assemble_decks(BLOCK_DECKS + TRANSISTOR_DECKS, folder, header, netlist)
        others = second.submit(run_decks, TRANSISTOR_DECKS, folder, COMPARISON_DECKS)

        # blocks, then the receive supply
        parameters = block_parameters(folder, header, netlist, vdd)
        seconds, failed = others.result()
        parameters["vdd_rx_min"] = receive_supply_min(read_waves(folder / "powerup.dat"))

        # the model on the PRBS
        compile_model(parameters, vdd, folder, "model_prbs")
        data, unknown = run_model(folder, "model_prbs")
        waves = read_waves(data)
        whole = bits_figures(waves, PRBS_BITS)
        window = bits_figures(waves, REFERENCE_BITS)
        slew = erring_slew(lambda slew: errs_at(folder, slew), unknown > 0 or whole["errors"] > 0)

        figures.update(parameters)
        figures.update({
            "window_tpd_ns": window["tpd_ns"],
            "window_pwd_ns": window["pwd_ns"],
            "errors": whole["errors"] + (1 if unknown else 0),
            "tpd_ns": whole["tpd_ns"],
            "pwd_ns": whole["pwd_ns"],
            "erring_slew_v_per_us": slew,
        })

        # the transistors on the first bits
        if "model_reference" in failed:
            print(f"model.py: {failed['model_reference']}; the reference figures are left out", file=sys.stderr)
        else:
            reference = measure.bit_stream(read_waves(folder / "reference.dat"), read_info(folder / "reference.info"))[0]
            figures.update({
                "reference_errors": reference["errors"],
                "reference_tpd_ns": reference["tpd_ns"],
                "tpd_error_pct": delay_error_pct(window["tpd_ns"], reference["tpd_ns"]),
                "reference_pwd_ns": reference["pwd_ns"],
            })

            # the model as shipped, on its own defaults, at the corner that they hold
            if os.environ.get("SIGNOFF_CORNER") == DEFAULTS_CORNER:
                compile_model(None, vdd, folder, "model_prbs", program="model_defaults")
                data, unknown = run_model(folder, "model_defaults", program="model_defaults")
                figures.update(defaults_figures(read_waves(data), unknown, reference["tpd_ns"]))

        # held ground triangles, transistors and model
        if "model_held" in failed:
            print(f"model.py: {failed['model_held']}; the held figures are left out", file=sys.stderr)
        else:
            compile_model(parameters, vdd, folder, "model_held")
            figures.update(held_comparison(held_figures(read_waves(folder / "held.dat")),
                                           held_figures(read_waves(run_held_model(folder)))))
            figures["held_cpu_minutes"] = seconds["model_held"] / 60
        figures["cpu_minutes"] = children_seconds() / 60
    except (ModelError, MeasureError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    finally:
        second.shutdown(wait=True, cancel_futures=True)

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
