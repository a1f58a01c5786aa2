#!/usr/bin/env python3
# =============================================================================
# model.py  Channel model parameters and its delay against the transistors
# =============================================================================
"""Usage: model.py

The command of bench model. It runs in the project's root with signoff's
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set, simulates
the blocks at that corner, runs model/channel_model.sv in Icarus with the
parameters found, and prints figures as 'name = value'. Any failed run or
unreadable result exits non-zero with no figure of the model printed."""

import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError, crossings, need, read_info, read_waves  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# the model's own sources, and the RTL that it instantiates
MODEL_SOURCES = ["model/model_prbs.sv", "model/channel_model.sv",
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


def assemble(template, out, header, netlist, root=ROOT):
    """A deck of the template's title, signoff's header and netlist, and the
    template's body with its project includes expanded."""
    template = pathlib.Path(template)
    title, *body = template.read_text().split("\n")
    skipped = defined_subcircuits(netlist)
    body_path = out.with_suffix(".body")
    body_path.write_text("\n".join(body))
    try:
        lines = expand(body_path, root, skipped, {template.resolve()})
    finally:
        body_path.unlink()
    out.write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist}"'] + lines) + "\n")


def spiceinit(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(name, folder):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder, env=environment,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    stopped = [line for line in text.split("\n")
               if re.search(r"^\s*error|timestep too small|simulation\(s\) aborted|run simulation interrupted",
                            line, re.IGNORECASE)]
    if result.returncode != 0 or stopped:
        raise ModelError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(stopped[:3])}")
    return text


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


def compile_model(parameters, vdd, folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    options = [f"-Pmodel_prbs.VDD={vdd:.6g}"]
    options += [f"-Pmodel_prbs.{name}={parameters[figure]:.6g}" for name, figure in MODEL_PARAMETERS]
    (folder / "model_parameters.txt").write_text("\n".join(options) + "\n")
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", "model_prbs", "-o", str(folder / "model.vvp")]
    command += options + [str(ROOT / source) for source in MODEL_SOURCES] + [str(kit / source) for source in KIT_VERILOG]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()[-500:]}")


def run_model(folder, name, slew=0.0):
    data = folder / f"{name}.dat"
    command = ["vvp", "-n", str(folder / "model.vvp"), f"+out={data}"]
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

def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model.py: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2

    figures = {}
    try:
        spiceinit(folder)
        for name in ("model_trip", "model_path", "model_celement", "model_reference"):
            assemble(ROOT / "benches" / f"{name}.sp", folder / f"{name}.sp", header, netlist)

        # blocks
        trip_names = ["trip_p_rise_mv", "trip_p_fall_mv", "trip_n_rise_mv", "trip_n_fall_mv"]
        trips = printed(run_deck("model_trip", folder), trip_names, "model_trip")
        run_deck("model_path", folder)
        parameters = path_parameters(read_waves(folder / "path.dat"), trips)
        celement_names = ["celement_schematic_rise_ns", "celement_schematic_fall_ns", "set_delay_ns"]
        parameters.update(printed(run_deck("model_celement", folder), celement_names, "model_celement"))
        parameters.update(trips)

        # the model on the PRBS
        compile_model(parameters, vdd, folder)
        data, unknown = run_model(folder, "model_prbs")
        waves = read_waves(data)
        whole = bits_figures(waves, PRBS_BITS)
        window = bits_figures(waves, REFERENCE_BITS)
        slew = erring_slew(lambda slew: errs_at(folder, slew), unknown > 0 or whole["errors"] > 0)

        # the transistors on the first bits
        run_deck("model_reference", folder)
        reference = measure.bit_stream(read_waves(folder / "reference.dat"), read_info(folder / "reference.info"))[0]

        figures.update(parameters)
        figures.update({
            "reference_errors": reference["errors"],
            "reference_tpd_ns": reference["tpd_ns"],
            "window_tpd_ns": window["tpd_ns"],
            "tpd_error_pct": delay_error_pct(window["tpd_ns"], reference["tpd_ns"]),
            "reference_pwd_ns": reference["pwd_ns"],
            "window_pwd_ns": window["pwd_ns"],
            "errors": whole["errors"] + (1 if unknown else 0),
            "tpd_ns": whole["tpd_ns"],
            "pwd_ns": whole["pwd_ns"],
            "erring_slew_v_per_us": slew,
        })
    except (ModelError, MeasureError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
