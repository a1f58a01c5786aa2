#!/usr/bin/env python3
# =============================================================================
# plot_datasheet.py  Typical performance plots of the datasheet
# =============================================================================
"""Usage: plot_datasheet.py RUN OUT_DIR [--ground-run FOLDER] [--limits FILE]

RUN is the folder that 'signoff run signoff/channel.toml' leaves. The ground
triangle is read from FOLDER when it is given (a 'signoff sim' of ground_ramp
whose bits.dat holds v(vss_tx)), else from RUN. Every input is read before
any plot is drawn, and a missing or unreadable one stops the script (exit 2)."""

import argparse
import csv
import datetime
import io
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
TRIP_CORNERS = ["slow_hot", "slow_cold"]
TRIPS = ["trip_p_rise", "trip_p_fall", "trip_n_rise", "trip_n_fall"]
BITRATE = 1e8
GROUND_SLEW = 20
GROUND = "v(vss_tx)"
TAP_LEVELS, TAP_STEP_MA = 9, 0.3          # benches/model.py: tap curve from -1.2 mA
RANGE_LEVELS, RANGE_LOW_V, RANGE_PITCH_V = 11, -0.9, 0.15
EXTRACTED = "extracted receiver core, rest schematic"
SCHEMATIC = "schematic"


class PlotError(Exception):
    pass


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

FOLDER_PARAMETER = re.compile(r"_([a-z][a-z0-9_]*?)_([-+]?[0-9][0-9.eE+-]*)(?=_|$)")


def folder_parameters(name, corner):
    """Parameters of a run folder named CORNER_NAME_VALUE..., or None for another corner."""
    if name != corner and not name.startswith(corner + "_"):
        return None
    rest = name[len(corner):]
    pairs = FOLDER_PARAMETER.findall(rest)
    if "".join(f"_{key}_{value}" for key, value in pairs) != rest:
        return None
    try:
        return {key: float(value) for key, value in pairs}
    except ValueError:
        return None


def same_parameters(found, wanted):
    return found.keys() == wanted.keys() and all(math.isclose(found[key], wanted[key]) for key in wanted)


def run_folder(bench, corner, **wanted):
    """The one folder of bench at corner with exactly these parameters, however the numbers are written."""
    if not bench.is_dir():
        raise PlotError(f"{bench}: no such folder")
    matches = [folder for folder in sorted(bench.iterdir())
               if folder.is_dir() and (found := folder_parameters(folder.name, corner)) is not None
               and same_parameters(found, wanted)]
    settings = " ".join([corner] + [f"{key}={value:g}" for key, value in wanted.items()])
    if not matches:
        raise PlotError(f"{bench}: no run folder for {settings}")
    if len(matches) > 1:
        raise PlotError(f"{bench}: {len(matches)} run folders for {settings}")
    return matches[0]


def sample_folders(bench, corner):
    """Folders CORNER_sample_1 to CORNER_sample_N; a gap in the numbers is an error."""
    if not bench.is_dir():
        raise PlotError(f"{bench}: no such folder")
    numbered = {}
    for folder in bench.iterdir():
        found = folder_parameters(folder.name, corner) if folder.is_dir() else None
        if found is not None and found.keys() == {"sample"}:
            numbered[found["sample"]] = folder
    if not numbered:
        raise PlotError(f"{bench}: no mismatch samples at {corner}")
    count = len(numbered)
    if sorted(numbered) != [float(number) for number in range(1, count + 1)]:
        raise PlotError(f"{bench}: the samples at {corner} are not numbered 1 to {count}")
    return [numbered[float(number)] for number in range(1, count + 1)]


def netlist(folders, cell="receiver_core", extracted_label=EXTRACTED):
    """Whether the runs simulated the extracted cell (the receiver core unless
    named), from their cells.spice: extracted_label or SCHEMATIC."""
    kinds = set()
    for folder in folders:
        path = folder / "cells.spice"
        text = read_text(path)
        extracted = re.search(rf"^\*\s*{re.escape(cell)}, extracted", text, re.MULTILINE)
        kinds.add(extracted_label if extracted else SCHEMATIC)
    if len(kinds) != 1:
        raise PlotError(f"{folders[0].parent}: the runs mix the extracted and the schematic {cell}")
    return kinds.pop()


def shown(path):
    """The path as the repository names it: relative to this checkout, or from
    its build folder where the run was made in another clone."""
    resolved = pathlib.Path(path).resolve()
    try:
        return resolved.relative_to(ROOT)
    except ValueError:
        parts = resolved.parts
        if "build" in parts:
            last = len(parts) - 1 - parts[::-1].index("build")
            return pathlib.Path(*parts[last:])
        return pathlib.Path(resolved.name)


def stamp(path):
    moment = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return f"{shown(path)}, written {moment:%Y-%m-%d %H:%M} UTC"


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")


def read_columns(path, names):
    try:
        waves = measure.read_waves(path)
    except measure.MeasureError as error:
        raise PlotError(str(error))
    missing = [name for name in names if name not in waves]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    for name in names:
        if not all(math.isfinite(value) for value in waves[name]):
            raise PlotError(f"{path}: column {name} holds a value that is not finite")
    return waves


def read_keys(path, keys):
    try:
        info = measure.read_info(path)
    except measure.MeasureError as error:
        raise PlotError(str(error))
    missing = [key for key in keys if key not in info]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return info


def measured(kind, waves, info, path):
    try:
        return kind(waves, info)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}")


def read_printed(path, names):
    """Figures printed as 'name = number' in a log; a name printed twice must agree."""
    found = {}
    for number, line in enumerate(read_text(path).split("\n"), 1):
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: '{match[2]}' is not a number")
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {match[1]} is not finite")
        if match[1] in found and found[match[1]] != value:
            raise PlotError(f"{path}:{number}: {match[1]} printed again with another value")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return found


def read_limits(path):
    try:
        limits = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}")
    corners = {corner.get("name"): corner for corner in limits.get("corner", [])}
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    return corners, rows


def limit(rows, name, bound, unit, path):
    row = rows.get(name)
    if row is None or bound not in row:
        raise PlotError(f"{path}: no {bound} limit for row {name}")
    if row.get("unit") != unit:
        raise PlotError(f"{path}: row {name} is in '{row.get('unit')}', not {unit}")
    return float(row[bound])


def corner_label(corners, name, path):
    corner = corners.get(name)
    if corner is None or not {"process", "vdd", "temp"} <= corner.keys():
        raise PlotError(f"{path}: no process, vdd and temp for corner {name}")
    return f"{name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} °C)"


def corner_labels(corners, names, path):
    labels = []
    for name in names:
        corner_label(corners, name, path)
        corner = corners[name]
        labels.append(f"{name}\n{corner['process']}, {corner['vdd']:g} V\n{corner['temp']:g} °C")
    return labels


# -----------------------------------------------------------------------------
# values.csv
# -----------------------------------------------------------------------------

def read_values(path):
    rows = list(csv.reader(read_text(path).splitlines()))
    header = ["row", "where", "value", "unit"]
    if not rows or rows[0][:4] != header:
        raise PlotError(f"{path}: the header is not {','.join(header)}")
    table = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(rows[0]):
            raise PlotError(f"{path}:{number}: {len(row)} fields for {len(rows[0])} names")
        table.append({"line": number, **dict(zip(rows[0], row))})
    return table


def parse_where(text, path, number):
    """'slow_hot bitrate=1e8' or 'slow_hot, 3sigma of 30 samples' as corner, parameters, statistic."""
    head, _, statistic = text.partition(",")
    words = head.split()
    if not words:
        raise PlotError(f"{path}:{number}: no corner in '{text}'")
    parameters = {}
    for word in words[1:]:
        key, _, value = word.partition("=")
        try:
            parameters[key] = float(value)
        except ValueError:
            raise PlotError(f"{path}:{number}: unreadable condition '{word}'")
    return words[0], parameters, statistic.strip()


def value_of(row, unit, path):
    if row["unit"] != unit:
        raise PlotError(f"{path}:{row['line']}: {row['row']} is in '{row['unit']}', not {unit}")
    try:
        value = float(row["value"])
    except ValueError:
        raise PlotError(f"{path}:{row['line']}: '{row['value']}' is not a number")
    if not math.isfinite(value):
        raise PlotError(f"{path}:{row['line']}: {row['row']} is not finite")
    return value


def corner_value(table, path, name, corner, unit, **wanted):
    """The one value of row name at corner with exactly these conditions."""
    matches = []
    for row in table:
        if row["row"] != name:
            continue
        found, parameters, statistic = parse_where(row["where"], path, row["line"])
        if found == corner and not statistic and same_parameters(parameters, wanted):
            matches.append(row)
    if len(matches) != 1:
        raise PlotError(f"{path}: {len(matches)} values of {name} at {corner}, not one")
    return value_of(matches[0], unit, path)


def three_sigma_low(table, path, name, corner, unit):
    """mean - 3 sigma of a sampled row: the lower of the two values that a 3sigma row writes
    (mean - 3 sigma and mean + 3 sigma), with the number of samples it counted."""
    values, counts = [], set()
    for row in table:
        if row["row"] != name:
            continue
        found, _, statistic = parse_where(row["where"], path, row["line"])
        match = re.fullmatch(r"3sigma of (\d+) samples", statistic)
        if found == corner and match:
            values.append(value_of(row, unit, path))
            counts.add(int(match[1]))
    if len(values) != 2 or len(counts) != 1:
        raise PlotError(f"{path}: {len(values)} 3sigma values of {name} at {corner}, not two")
    return min(values), counts.pop()


# -----------------------------------------------------------------------------
# Inputs of each plot
# -----------------------------------------------------------------------------

def load_prbs(run, typical):
    folder = run_folder(run / "spec" / "prbs", "typical", bitrate=BITRATE)
    data, info_path = folder / "bits.dat", folder / "bits.info"
    waves = read_columns(data, ["time", "data_in", "data_out", "vdd_rx"])
    info = read_keys(info_path, ["bit_time", "start", "bits", "input_threshold"])
    figures, _ = measured(measure.bit_stream, waves, info, data)
    return {"waves": waves, "info": info, "figures": figures, "netlist": netlist([folder]),
            "corner": typical, "stamp": stamp(data)}


def load_delays(run, corners, limit_rows, limits_path):
    path = run / "spec" / "values.csv"
    table = read_values(path)
    folders = [run_folder(run / "spec" / "prbs", corner, bitrate=BITRATE) for corner in CORNERS]
    figures = {}
    for name in ("tpd", "pwd"):
        figures[name] = {
            "values": [corner_value(table, path, name, corner, "ns", bitrate=BITRATE) for corner in CORNERS],
            "limit": limit(limit_rows, name, "max", "ns", limits_path),
        }
    return {"figures": figures, "labels": corner_labels(corners, CORNERS, limits_path),
            "netlist": netlist(folders), "stamp": stamp(path)}


def load_powerup(run, typical):
    runs = []
    for level in (0, 1):
        folder = run_folder(run / "spec" / "powerup", "typical", data_level=level, ramp_side=1)
        data = folder / "settle.dat"
        waves = read_columns(data, ["time", "data_out", "vdd_rx"])
        info = read_keys(folder / "settle.info", ["data_level", "supply_reached", "end"])
        if info["data_level"] != level:
            raise PlotError(f"{folder / 'settle.info'}: data_level is {info['data_level']:g}, not {level}")
        runs.append({"level": level, "waves": waves, "info": info,
                     "figures": measured(measure.settle, waves, info, data), "folder": folder})
    return {"runs": runs, "netlist": netlist([entry["folder"] for entry in runs]),
            "corner": typical, "stamp": f"{stamp(runs[0]['folder'] / 'settle.dat')}, and {runs[1]['folder'].name}"}


def load_ground(run, typical):
    folder = run_folder(run / "spec" / "ground_ramp", "typical", ground_slew=GROUND_SLEW)
    data = folder / "bits.dat"
    waves = read_columns(data, ["time", "data_in", "data_out", "vdd_rx", GROUND])
    info = read_keys(folder / "bits.info", ["bit_time", "start", "bits", "input_threshold"])
    figures, _ = measured(measure.bit_stream, waves, info, data)
    return {"waves": waves, "info": info, "figures": figures, "netlist": netlist([folder]),
            "corner": typical, "stamp": stamp(data)}


def load_trips(run, limit_rows, limits_path):
    path = run / "spec" / "values.csv"
    table = read_values(path)
    bench = run / "spec" / "comparator"
    samples, lows, folders = {}, {}, []
    for corner in TRIP_CORNERS:
        corner_folders = sample_folders(bench, corner)
        folders += corner_folders
        logs = [read_printed(folder / "run.log", [name + "_mv" for name in TRIPS]) for folder in corner_folders]
        for name in TRIPS:
            samples[name, corner] = [log[name + "_mv"] for log in logs]
            lows[name, corner], count = three_sigma_low(table, path, name, corner, "mV")
            if count != len(corner_folders):
                raise PlotError(f"{path}: {name} at {corner} counts {count} samples, {bench} holds {len(corner_folders)}")
    limits = {limit(limit_rows, name, "min", "mV", limits_path) for name in TRIPS}
    if len(limits) != 1:
        raise PlotError(f"{limits_path}: the trip rows have different limits")
    counts = sorted({len(samples[TRIPS[0], corner]) for corner in TRIP_CORNERS})
    return {"samples": samples, "lows": lows, "limit": limits.pop(), "count": " and ".join(map(str, counts)),
            "netlist": netlist(folders), "stamp": f"{bench}/*/run.log and {stamp(path)}"}


def load_bias(run):
    """The tap's move against current and the comparators' added delay across
    the input common mode, as the model bench read them at each corner."""
    bench = run / "spec" / "model"
    tap_names = [f"tap_move_{level}_mv" for level in range(TAP_LEVELS)]
    range_names = [f"compare_extra_{level}_ns" for level in range(RANGE_LEVELS)]
    curves, folders = {}, []
    for corner in CORNERS:
        folder = bench / corner
        if not folder.is_dir():
            raise PlotError(f"{folder}: no such folder")
        folders.append(folder)
        log = read_printed(folder / "command.log", tap_names + range_names + ["compare_floor_v", "compare_ceiling_v"])
        floor, ceiling = log["compare_floor_v"], log["compare_ceiling_v"]
        if not RANGE_LOW_V - 1e-9 <= floor <= 0 <= ceiling <= RANGE_LOW_V + (RANGE_LEVELS - 1) * RANGE_PITCH_V + 1e-9:
            raise PlotError(f"{folder / 'command.log'}: the span {floor:g} V to {ceiling:g} V is off the levels")
        levels = [RANGE_LOW_V + level * RANGE_PITCH_V for level in range(RANGE_LEVELS)]
        inside = [(level, log[name]) for level, name in zip(levels, range_names) if floor - 1e-9 <= level <= ceiling + 1e-9]
        curves[corner] = {
            "current_ma": [(level - (TAP_LEVELS - 1) / 2) * TAP_STEP_MA for level in range(TAP_LEVELS)],
            "move_mv": [log[name] for name in tap_names],
            "common_v": [level for level, _ in inside],
            "extra_ns": [extra for _, extra in inside],
        }
    return {"curves": curves, "netlist": netlist(folders), "stamp": f"{shown(bench)}/*/command.log"}


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

WIDTH, HEIGHT, DPI = 8, 4.5, 100
COLOUR_IN, COLOUR_OUT, COLOUR_SUPPLY, COLOUR_LIMIT = "tab:blue", "tab:orange", "tab:green", "tab:red"
CORNER_COLOURS = {"slow_hot": "tab:red", "slow_cold": "tab:blue"}


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    plot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "lines.linewidth": 1.0})
    return plot


def new_figure(plot, rows, columns, title, netlist_text, stamp_text, **options):
    figure, axes = plot.subplots(rows, columns, figsize=(WIDTH, HEIGHT), **options)
    figure.suptitle(f"{title}\n{netlist_text}", fontsize=9)
    figure.text(0.005, 0.005, stamp_text, fontsize=5.5, color="grey")
    return figure, axes


def finish(figure, plot, path):
    from PIL import Image

    figure.tight_layout(rect=(0, 0.025, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plot.close(figure)

    # a palette of 64 colours keeps each plot near a third of its full-colour size
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def window(waves, start, stop, origin, scale):
    pick = [index for index, moment in enumerate(waves["time"]) if start <= moment <= stop]
    if len(pick) < 2:
        raise PlotError(f"no waveform from {start * 1e9:g} ns to {stop * 1e9:g} ns")
    return [(waves["time"][index] - origin) * scale for index in pick], pick


def draw_prbs(plot, prbs, path):
    waves, info, figures = prbs["waves"], prbs["info"], prbs["figures"]
    bit, start, count = info["bit_time"], info["start"], int(info["bits"])
    title = f"{count}-bit PRBS at {1e-6 / bit:g} Mb/s, {prbs['corner']}"
    figure, axes = new_figure(plot, 2, 1, title, prbs["netlist"], prbs["stamp"])

    zoom = (start - 20e-9, start + 180e-9)
    whole = (start - 20e-9, start + (count + 2) * bit)
    for axis, (begin, end) in zip(axes, (zoom, whole)):
        time, pick = window(waves, begin, end, start, 1e9)
        axis.plot(time, [waves["data_in"][index] for index in pick], color=COLOUR_IN, label="data_in")
        axis.plot(time, [waves["data_out"][index] for index in pick], color=COLOUR_OUT, label="data_out")
        axis.set_ylabel("voltage (V)")
        axis.set_xlim(time[0], time[-1])
        axis.set_ylim(-0.3, 4.6)
        axis.grid(alpha=0.3)
    axes[1].axvspan((zoom[0] - start) * 1e9, (zoom[1] - start) * 1e9, color="grey", alpha=0.15, label="zoom above")
    axes[1].set_xlabel("time from the first bit (ns)")
    axes[0].legend(loc="upper right", ncol=2)
    axes[1].legend(loc="upper right", ncol=3)
    axes[0].text(0.01, 0.95, f"errors {figures['errors']}, tpd {figures['tpd_ns']:.2f} ns, "
                 f"pwd {figures['pwd_ns']:.2f} ns", transform=axes[0].transAxes, va="top",
                 bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
    finish(figure, plot, path)


def draw_delays(plot, delays, path):
    title = "Propagation delay and pulse-width distortion, 127-bit PRBS at 100 Mb/s"
    figure, axes = new_figure(plot, 1, 2, title, delays["netlist"], delays["stamp"])
    labels = {"tpd": "propagation delay tpd (ns)", "pwd": "pulse-width distortion pwd (ns)"}
    for axis, name in zip(axes, ("tpd", "pwd")):
        values, bound = delays["figures"][name]["values"], delays["figures"][name]["limit"]
        positions = range(len(CORNERS))
        axis.bar(positions, values, width=0.55, color="tab:blue")
        for position, value in zip(positions, values):
            axis.text(position, value, f"{value:.2f}", ha="center", va="bottom")
        axis.axhline(bound, color=COLOUR_LIMIT, linestyle="--", label=f"limit {bound:g} ns")
        axis.set_xticks(list(positions), delays["labels"])
        axis.set_ylim(0, bound * 1.12)
        axis.set_ylabel(labels[name])
        axis.legend(loc="upper right")
        axis.grid(axis="y", alpha=0.3)
    finish(figure, plot, path)


def draw_powerup(plot, powerup, path):
    reached = powerup["runs"][0]["info"]["supply_reached"] * 1e6
    title = f"Receive supply ramped from 0 V, 2.7 V at {reached:g} µs, data_in static, {powerup['corner']}"
    figure, axes = new_figure(plot, 1, 2, title, powerup["netlist"], powerup["stamp"], sharey=True)
    for axis, entry in zip(axes, powerup["runs"]):
        waves, info = entry["waves"], entry["info"]
        time, pick = window(waves, waves["time"][0], info["end"], 0, 1e6)
        axis.plot(time, [waves["vdd_rx"][index] for index in pick], color=COLOUR_SUPPLY, linewidth=3,
                  alpha=0.5, label="vdd_rx")
        axis.plot(time, [waves["data_out"][index] for index in pick], color=COLOUR_OUT, label="data_out")
        axis.axvline(info["supply_reached"] * 1e6, color="grey", linestyle=":", label="vdd_rx at 2.7 V")
        settle = entry["figures"]["settle_us"]
        if entry["figures"]["wrong_spans"]:
            axis.axvline(info["supply_reached"] * 1e6 + settle, color="black", linestyle="-.",
                         label="last wrong output")
            axis.set_title(f"data_in at {entry['level']}: last wrong output {settle:.2f} µs after 2.7 V")
        else:
            axis.set_title(f"data_in at {entry['level']}: data_out right from 2.7 V on")
        axis.set_xlabel("time (µs)")
        axis.set_xlim(time[0], time[-1])
        axis.grid(alpha=0.3)
        axis.legend(loc="center right")
    axes[0].set_ylabel("voltage (V)")
    finish(figure, plot, path)


def draw_ground(plot, ground, path):
    waves, info, figures = ground["waves"], ground["info"], ground["figures"]
    bit, start, count = info["bit_time"], info["start"], int(info["bits"])
    time, pick = window(waves, start - 20e-9, start + (count + 2) * bit, start, 1e9)
    peak = max(abs(waves[GROUND][index]) for index in pick)
    title = (f"{count}-bit PRBS at {1e-6 / bit:g} Mb/s through a {peak:.0f} V ground triangle at "
             f"{GROUND_SLEW} V/µs, {ground['corner']}")
    figure, axes = new_figure(plot, 3, 1, title, ground["netlist"], ground["stamp"], sharex=True)
    traces = [(GROUND, "vss_tx - vss_rx (V)", "tab:purple"),
              ("data_in", "data_in - vss_tx (V)", COLOUR_IN),
              ("data_out", "data_out - vss_rx (V)", COLOUR_OUT)]
    for axis, (column, label, colour) in zip(axes, traces):
        axis.plot(time, [waves[column][index] for index in pick], color=colour)
        axis.set_ylabel(label, fontsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlim(time[0], time[-1])
    axes[-1].set_xlabel("time from the first bit (ns)")
    axes[0].text(0.01, 0.9, f"errors {figures['errors']}, tpd {figures['tpd_ns']:.2f} ns",
                 transform=axes[0].transAxes, va="top",
                 bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
    finish(figure, plot, path)


def draw_trips(plot, trips, path):
    title = (f"Comparator trip distances of {trips['count']} mismatch samples at "
             f"{' and '.join(TRIP_CORNERS)}")
    figure, axis = new_figure(plot, 1, 1, title, trips["netlist"], trips["stamp"])
    spread = 0.3
    highest = trips["limit"]
    for group, name in enumerate(TRIPS):
        for offset, corner in zip((-0.2, 0.2), TRIP_CORNERS):
            values = trips["samples"][name, corner]
            centre = group + offset
            places = [centre + spread * ((index + 0.5) / len(values) - 0.5) for index in range(len(values))]
            axis.scatter(places, values, s=9, color=CORNER_COLOURS[corner],
                         label=corner if group == 0 else None, zorder=3)
            low = trips["lows"][name, corner]
            axis.hlines(low, centre - spread / 2, centre + spread / 2, color="black", linewidth=1.5,
                        label="mean - 3σ" if group == 0 and corner == TRIP_CORNERS[0] else None, zorder=4)
            axis.text(centre, low - 2, f"{low:.1f}", ha="center", va="top", fontsize=7)
            highest = max(highest, max(values))
    axis.axhline(trips["limit"], color=COLOUR_LIMIT, linestyle="--",
                 label=f"limit on mean - 3σ, {trips['limit']:g} mV")
    axis.set_xticks(range(len(TRIPS)), [name + "_mv" for name in TRIPS])
    axis.set_ylim(0, highest * 1.1)
    axis.set_ylabel("trip distance from the reference (mV)")
    axis.grid(axis="y", alpha=0.3)
    axis.legend(loc="lower right", ncol=4)
    finish(figure, plot, path)


def draw_bias(plot, bias, path):
    figure, (tap, delay) = new_figure(plot, 1, 2, "Receive bias: the tap against its current, and the "
                                      "comparators across the input range", bias["netlist"], bias["stamp"])
    for corner in CORNERS:
        curve = bias["curves"][corner]
        tap.plot(curve["current_ma"], curve["move_mv"], marker="o", markersize=3, label=corner)
        delay.plot(curve["common_v"], curve["extra_ns"], marker="o", markersize=3, label=corner)
    tap.set_xlabel("current into the tap (mA)")
    tap.set_ylabel("tap's move from rest (mV)")
    tap.axvspan(-0.6, 0.6, color="grey", alpha=0.12, label="four lanes at 500 V/µs")
    delay.set_xlabel("replicas' common mode against the tap's rest (V)")
    delay.set_ylabel("comparator delay added (ns)")
    for axis in (tap, delay):
        axis.grid(alpha=0.3)
        axis.legend(loc="best")
    finish(figure, plot, path)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def draw_all(inputs, out):
    """Draws each plot of inputs ({file name: (draw, data)}, every input read
    already) into folder out, printing each path."""
    plot = pyplot()
    for name, (draw, data) in inputs.items():
        draw(plot, data, out / name)
        print(out / name)


def main(arguments):
    parser = argparse.ArgumentParser(prog="plot_datasheet.py")
    parser.add_argument("run", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--ground-run", type=pathlib.Path)
    parser.add_argument("--limits", type=pathlib.Path, default=ROOT / "signoff" / "channel.limits.toml")
    options = parser.parse_args(arguments)

    try:
        for folder in (options.run, options.ground_run or options.run, options.out):
            if not folder.is_dir():
                raise PlotError(f"{folder}: no such folder")
        corners, limit_rows = read_limits(options.limits)
        typical = corner_label(corners, "typical", options.limits)
        inputs = {
            "datasheet_prbs_typical.png": (draw_prbs, load_prbs(options.run, typical)),
            "datasheet_tpd_pwd.png": (draw_delays, load_delays(options.run, corners, limit_rows, options.limits)),
            "datasheet_powerup.png": (draw_powerup, load_powerup(options.run, typical)),
            "datasheet_ground_triangle.png": (draw_ground, load_ground(options.ground_run or options.run, typical)),
            "datasheet_trip_distances.png": (draw_trips, load_trips(options.run, limit_rows, options.limits)),
            "datasheet_bias.png": (draw_bias, load_bias(options.run)),
        }

        draw_all(inputs, options.out)
    except PlotError as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
