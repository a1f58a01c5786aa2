#!/usr/bin/env python3
# =============================================================================
# plot_quad.py  Four-lane plots of the datasheet
# =============================================================================
"""Usage: plot_quad.py RUN OUT_DIR [--config FILE] [--limits FILE]

RUN is the folder that 'signoff run signoff/quad.toml' leaves. Two plots are
drawn: the four lanes through the held 500 V/us triangle at typical with the
shared tap at every corner (datasheet_quad_held.png), and each lane's
propagation delay on the PRBS and through the held triangle at every corner
(datasheet_quad_delays.png). Every input is read before any plot is drawn,
and a missing or unreadable one stops the script (exit 2)."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plot_datasheet as sheet  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402

LANES = 4
BITRATE = 1e8
HELD_SLEW = 500
# benches/held_ramp_quad.sp: the triangle starts 100 ns after the first PRBS
# bit and runs 400 ns each way.
RAMP_DELAY, RAMP_HALF = 100e-9, 400e-9
EXTRACTED = "extracted four-lane receiver core, rest schematic"


def netlist(folders):
    """Whether the runs simulated the extracted four-lane core, from their cells.spice."""
    return sheet.netlist(folders, "receiver_core_quad", EXTRACTED)


def lane_figures(folder, name):
    """name_lane0 to name_lane3 from the run's post.log, each printed once."""
    path = folder / "post.log"
    names = [f"{name}_lane{lane}" for lane in range(LANES)]
    found = sheet.read_printed(path, names)
    missing = [key for key in names if key not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return [found[key] for key in names]


def load_held(run, typical):
    bench = run / "spec" / "held_ramp_quad"
    folders = {corner: sheet.run_folder(bench, corner, ground_slew=HELD_SLEW) for corner in sheet.CORNERS}
    columns = ["time", "vdd_rx", "tap"] + [f"data_{side}{lane}" for lane in range(LANES) for side in ("in", "out")]
    waves = {corner: sheet.read_columns(folder / "bits.dat", columns) for corner, folder in folders.items()}
    info = sheet.read_keys(folders["typical"] / "bits.info", ["bit_time", "start", "bits"])
    data = folders["typical"] / "bits.dat"
    return {"waves": waves, "info": info, "corner": typical, "netlist": netlist(list(folders.values())),
            "stamp": sheet.stamp(data)}


def load_delays(run, corners, rows, config, limits):
    prbs = {corner: sheet.run_folder(run / "spec" / "prbs_quad", corner, bitrate=BITRATE) for corner in sheet.CORNERS}
    held = {corner: sheet.run_folder(run / "spec" / "held_ramp_quad", corner, ground_slew=HELD_SLEW)
            for corner in sheet.CORNERS}
    return {"prbs": {corner: lane_figures(folder, "tpd_ns") for corner, folder in prbs.items()},
            "held": {corner: lane_figures(folder, "tpd_ns") for corner, folder in held.items()},
            "limit": sheet.limit(rows, "tpd_quad", "max", "ns", config),
            "labels": sheet.corner_labels(corners, sheet.CORNERS, limits),
            "netlist": netlist(list(prbs.values()) + list(held.values())),
            "stamp": sheet.stamp(run / "spec" / "values.csv")}


def draw_held(plot, held, path):
    info, start = held["info"], held["info"]["start"]
    ramp_start = start + RAMP_DELAY
    title = f"Four lanes through a ground triangle held 400 ns each way at {HELD_SLEW} V/µs"
    figure, axes = sheet.new_figure(plot, 2, 1, title, held["netlist"], held["stamp"], sharex=True)
    end = start + (info["bits"] + 2) * info["bit_time"]

    waves = held["waves"]["typical"]
    time, pick = sheet.window(waves, start - 20e-9, end, ramp_start, 1e9)
    for lane in range(LANES):
        offset = 4.5 * (LANES - 1 - lane)
        axes[0].plot(time, [waves[f"data_in{lane}"][index] + offset for index in pick],
                     color=sheet.COLOUR_IN, label="data_in" if lane == 0 else None)
        axes[0].plot(time, [waves[f"data_out{lane}"][index] + offset for index in pick],
                     color=sheet.COLOUR_OUT, label="data_out" if lane == 0 else None)
        axes[0].text(time[0], offset + 3.7, f"lane {lane}", fontsize=7)
    axes[0].set_ylabel("each lane at typical (V, 4.5 V apart)")
    axes[0].set_yticks([])
    axes[0].legend(loc="upper right", ncol=2)

    for corner in sheet.CORNERS:
        waves = held["waves"][corner]
        time, pick = sheet.window(waves, start - 20e-9, end, ramp_start, 1e9)
        rest = sheet.window(waves, start - 20e-9, ramp_start, ramp_start, 1e9)[1]
        base = waves["tap"][rest[-1]]
        axes[1].plot(time, [(waves["tap"][index] - base) * 1e3 for index in pick], label=corner)
    axes[1].set_ylabel("tap's move from the ramp start (mV)")
    axes[1].set_xlabel("time from the start of the ground triangle (ns)")
    axes[1].legend(loc="lower right", ncol=4)
    for axis in axes:
        axis.axvspan(0, 2 * RAMP_HALF * 1e9, color="grey", alpha=0.12)
        axis.grid(alpha=0.3)
    top = axes[1].get_ylim()[1]
    axes[1].text(RAMP_HALF * 1e9 / 2, top, "ground rising", ha="center", va="top", fontsize=7)
    axes[1].text(RAMP_HALF * 1e9 * 1.5, top, "ground falling", ha="center", va="top", fontsize=7)
    sheet.finish(figure, plot, path)


def draw_delays(plot, delays, path):
    title = "Propagation delay of each lane, 127-bit PRBS at 100 Mb/s on four phases"
    figure, axes = sheet.new_figure(plot, 1, 2, title, delays["netlist"], delays["stamp"], sharey=True)
    width = 0.18
    bound = delays["limit"]
    for axis, key, name in zip(axes, ("prbs", "held"), ("PRBS alone", f"through the held {HELD_SLEW} V/µs triangle")):
        for lane in range(LANES):
            positions = [index + (lane - 1.5) * width for index in range(len(sheet.CORNERS))]
            axis.bar(positions, [delays[key][corner][lane] for corner in sheet.CORNERS], width=width,
                     label=f"lane {lane}")
        axis.axhline(bound, color=sheet.COLOUR_LIMIT, linestyle="--", label=f"limit {bound:g} ns")
        axis.set_xticks(list(range(len(sheet.CORNERS))), delays["labels"])
        axis.set_ylim(0, bound * 1.12)
        axis.set_title(name)
        axis.grid(axis="y", alpha=0.3)
    axes[0].set_ylabel("propagation delay tpd (ns)")
    axes[1].legend(loc="upper right", ncol=5, fontsize=6)
    sheet.finish(figure, plot, path)


def main(arguments):
    parser = argparse.ArgumentParser(prog="plot_quad.py")
    parser.add_argument("run", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / "signoff" / "quad.toml")
    parser.add_argument("--limits", type=pathlib.Path, default=ROOT / "signoff" / "quad.limits.toml")
    options = parser.parse_args(arguments)

    try:
        for folder in (options.run, options.out):
            if not folder.is_dir():
                raise PlotError(f"{folder}: no such folder")
        corners, _ = sheet.read_limits(options.limits)
        _, rows = sheet.read_limits(options.config)
        typical = sheet.corner_label(corners, "typical", options.limits)
        inputs = {
            "datasheet_quad_held.png": (draw_held, load_held(options.run, typical)),
            "datasheet_quad_delays.png": (draw_delays, load_delays(options.run, corners, rows, options.config, options.limits)),
        }
        sheet.draw_all(inputs, options.out)
    except PlotError as error:
        print(f"plot_quad.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
