#!/usr/bin/env python3
# =============================================================================
# model_quad.py  Four-lane channel model against the four-lane transistors
# =============================================================================
"""Usage: model_quad.py

The command of bench model_quad. It runs in the project's root with
signoff's SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set,
takes the model's parameters at that corner from the block decks of bench
model, runs channel_model_quad in Icarus, and holds it against the four-lane
channel at transistor level. It prints figures as 'name = value'. A failed
block run or unreadable result exits non-zero with no figure printed; a
failed comparison deck leaves out only the figures that it feeds, with the
reason on stderr."""

import concurrent.futures
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError, read_info, read_waves  # noqa: E402
from model import ModelError  # noqa: E402

LANES = 4

# Parameters: the block decks of bench model (model_trip, model_path,
# model_celement, model_tap, model_range and model_powerup) run on the
# one-lane receiver core, whose lane and shared bias are the circuits that the
# four-lane core repeats four times and holds once. They simulate
# receiver_core as this bench's configuration gives it, the schematic unless
# its cell list names the drawn core. The tap's curve is read to 1.2 mA in
# both directions, twice the four lanes' current at 500 V/us; its spike is the
# one-lane core's answer, with one lane's nodes on the tap.
TRANSISTOR_DECKS = ("model_powerup", "model_quad_reference", "model_quad_held")
COMPARISON_DECKS = ("model_quad_reference", "model_quad_held")

# columns that every lane of a record shares
SHARED = ("time", "tap", "vdd_rx")


# -----------------------------------------------------------------------------
# Lanes of a four-lane record
# -----------------------------------------------------------------------------

def lane_waves(waves, lane, lanes=LANES):
    """The columns of one lane under the one-lane names (node_p2 as node_p),
    with the shared columns that the record holds."""
    if not 0 <= lane < lanes:
        raise MeasureError(f"no lane {lane} of {lanes}")
    suffix = str(lane)
    own = {name[:-len(suffix)]: wave for name, wave in waves.items()
           if name.endswith(suffix) and name[:-len(suffix)] and not name[-len(suffix) - 1].isdigit()}
    if not own:
        raise MeasureError(f"the record has no column of lane {lane}")
    shared = {name: waves[name] for name in SHARED if name in waves}
    return dict(shared, **own)


# -----------------------------------------------------------------------------
# Delay on the PRBS
# -----------------------------------------------------------------------------

def bits_comparison(transistors, transistor_info, quad_model, model_info):
    """Each lane's largest delay over the same bits, transistors and model,
    the model's error on each lane, and the largest of those errors
    (tpd_error_pct). The transistors' errors are summed over the lanes."""
    reference = measure.lanes("bits", transistors, dict(transistor_info, lanes=LANES))
    window = measure.lanes("bits", quad_model, dict(model_info, lanes=LANES))
    figures = {"reference_errors": reference["errors"],
               "reference_tpd_ns": reference["tpd_ns"],
               "window_tpd_ns": window["tpd_ns"],
               "reference_pwd_ns": reference["pwd_ns"],
               "window_pwd_ns": window["pwd_ns"]}
    worst = 0.0
    for lane in range(LANES):
        error = model.delay_error_pct(window[f"tpd_ns_lane{lane}"], reference[f"tpd_ns_lane{lane}"])
        figures[f"reference_tpd_ns_lane{lane}"] = reference[f"tpd_ns_lane{lane}"]
        figures[f"window_tpd_ns_lane{lane}"] = window[f"tpd_ns_lane{lane}"]
        figures[f"tpd_error_pct_lane{lane}"] = error
        worst = max(worst, error)
    figures["tpd_error_pct"] = worst
    return figures


# -----------------------------------------------------------------------------
# Held ground triangles
# -----------------------------------------------------------------------------

def held_quad_comparison(transistors, quad_model):
    """Bench model's held comparison on each lane, the tap shared, with each
    figure's lane as a suffix, and each kind's largest error over the lanes
    (held_error_tap_mv, held_error_nodes_mv, held_error_replicas_mv,
    held_error_compare_ns)."""
    figures, worst = {}, {}
    for lane in range(LANES):
        found = model.held_comparison(model.held_figures(lane_waves(transistors, lane)),
                                      model.held_figures(lane_waves(quad_model, lane)))
        for name, value in found.items():
            figures[f"{name}_lane{lane}"] = value
        for kind in ("tap_mv", "nodes_mv", "replicas_mv", "compare_ns"):
            worst[kind] = max(worst.get(kind, 0.0), found[f"held_error_{kind}"])
    for kind, value in worst.items():
        figures[f"held_error_{kind}"] = value
    return figures


# -----------------------------------------------------------------------------
# The quad model in Icarus
# -----------------------------------------------------------------------------

def quad_bits(waves, bits):
    """Errors, tpd_ns and pwd_ns over every lane of a model_quad_prbs.sv record."""
    info = {"bit_time": 10e-9, "start": 445e-9, "bits": bits, "input_threshold": 0.6, "lanes": LANES}
    return measure.lanes("bits", waves, info)


def errs_at(folder, slew):
    data, unknown = model.run_model(folder, "model_quad_ground", slew, top="model_quad_prbs")
    return unknown > 0 or quad_bits(read_waves(data), model.PRBS_BITS)["errors"] > 0


def run_held_model(folder):
    data = folder / "model_quad_held.dat"
    result = subprocess.run(["vvp", "-n", str(folder / "model_quad_held.vvp"), f"+out={data}"],
                            capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or "model_quad_held: done" not in result.stdout:
        raise ModelError(f"the quad model's held run failed: {result.stdout[-300:]}")
    return data


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    try:
        folder, header, netlist, vdd = model.signoff_environment()
    except ModelError as error:
        print(f"model_quad.py: {error}", file=sys.stderr)
        return 2

    figures = {}
    # As in bench model, this worker takes the parameters and runs the model,
    # and a second one runs the transistor decks that need no parameter.
    second = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    try:
        model.spiceinit(folder)
        model.assemble_decks(model.BLOCK_DECKS + TRANSISTOR_DECKS, folder, header, netlist)
        others = second.submit(model.run_decks, TRANSISTOR_DECKS, folder, COMPARISON_DECKS)

        parameters = model.block_parameters(folder, header, netlist, vdd)
        seconds, failed = others.result()
        parameters["vdd_rx_min"] = model.receive_supply_min(read_waves(folder / "powerup.dat"))

        # the quad model on the PRBS, four phases
        model.compile_model(parameters, vdd, folder, "model_quad_prbs")
        data, unknown = model.run_model(folder, "model_quad_prbs", top="model_quad_prbs")
        waves = read_waves(data)
        whole = quad_bits(waves, model.PRBS_BITS)
        slew = model.erring_slew(lambda slew: errs_at(folder, slew), unknown > 0 or whole["errors"] > 0)

        figures.update(parameters)
        figures.update({
            "errors": whole["errors"] + (1 if unknown else 0),
            "tpd_ns": whole["tpd_ns"],
            "pwd_ns": whole["pwd_ns"],
            "erring_slew_v_per_us": slew,
        })

        # the four-lane transistors on the first bits
        if "model_quad_reference" in failed:
            print(f"model_quad.py: {failed['model_quad_reference']}; the reference figures are left out",
                  file=sys.stderr)
        else:
            model_info = {"bit_time": 10e-9, "start": 445e-9, "bits": model.REFERENCE_BITS, "input_threshold": 0.6}
            figures.update(bits_comparison(read_waves(folder / "quad_reference.dat"),
                                           read_info(folder / "quad_reference.info"), waves, model_info))
            figures["reference_cpu_minutes"] = seconds["model_quad_reference"] / 60

        # held ground triangles, transistors and model
        if "model_quad_held" in failed:
            print(f"model_quad.py: {failed['model_quad_held']}; the held figures are left out", file=sys.stderr)
        else:
            model.compile_model(parameters, vdd, folder, "model_quad_held")
            figures.update(held_quad_comparison(read_waves(folder / "quad_held.dat"),
                                                read_waves(run_held_model(folder))))
            figures["held_cpu_minutes"] = seconds["model_quad_held"] / 60
        figures["cpu_minutes"] = model.children_seconds() / 60
    except (ModelError, MeasureError, OSError) as error:
        print(f"model_quad.py: {error}", file=sys.stderr)
        return 1
    finally:
        second.shutdown(wait=True, cancel_futures=True)

    model.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
