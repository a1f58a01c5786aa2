#!/usr/bin/env python3
# =============================================================================
# datasheet_tables.py  Datasheet tables from one sign-off run
# =============================================================================
"""Usage: datasheet_tables.py RUN OUT.rst --label TEXT [--noise-run FOLDER] [--config FILE]

RUN is a folder with the spec/ subfolder that 'signoff run' or 'signoff sim'
leaves, and TEXT names it in the tables' sentences. FOLDER is a 'signoff sim'
of comparator_noise. Every input is read before OUT is written, and a missing
or unreadable one stops the script (exit 2)."""

import argparse
import datetime
import itertools
import math
import os
import pathlib
import re
import sys
import tempfile
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import plot_datasheet as plots  # noqa: E402
from model import BIAS_PARAMETERS, MODEL_PARAMETERS  # noqa: E402

MODEL_FIGURES = ["node_pulse_mv", "path_delay_rise_ns", "path_delay_fall_ns", "reference_tpd_ns",
                 "window_tpd_ns", "tpd_error_pct", "tpd_ns", "pwd_ns", "erring_slew_v_per_us",
                 "held_error_tap_mv", "held_error_nodes_mv", "held_error_replicas_mv", "held_error_compare_ns"]
# the bias parameters that are single values; the tap curve and the delay
# table across the input range are plotted, not tabled
BIAS_SHOWN = [(name, figure) for name, figure in BIAS_PARAMETERS
              if not name.startswith(("TAP_MOVE_", "COMPARE_EXTRA_"))]
MODEL_OWN = {"tpd_ns", "pwd_ns", "errors", "erring_slew_v_per_us"}
NOISE_FIGURES = ["input_noise_uv", "gain_db", "load_noise_pct", "pair_noise_pct", "line_resistor_noise_pct"]
FIXED_SOURCES = {"logic_bench": "Icarus", "logic_reset": "Icarus",
                 "flow_tx": "OpenROAD flow", "flow_rx": "OpenROAD flow"}
TYPICAL = "typical"
TRIP = re.compile(r"trip\w*_mv")
NOT_MEASURED = "not measured"


class TableError(Exception):
    pass


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def read_toml(path):
    try:
        return tomllib.loads(plots.read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")


def read_config(path):
    """Corner names and [[spec]] rows, included files first, stretch rows last."""
    documents = []

    def load(file, chain):
        if file in chain:
            raise TableError(f"{file}: included from itself")
        document = read_toml(file)
        included = document.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load((ROOT / name).resolve(), chain + [file])
        documents.append((file, document))

    load(pathlib.Path(path).resolve(), [])
    corners, rows, names = [], [], set()
    for file, document in documents:
        for corner in document.get("corner", []):
            if not isinstance(corner.get("name"), str):
                raise TableError(f"{file}: a [[corner]] has no name")
            corners.append(corner["name"])
        for row in document.get("spec", []):
            if not isinstance(row.get("name"), str) or not re.fullmatch(r"\w+\.\w+", str(row.get("figure"))):
                raise TableError(f"{file}: a [[spec]] row lacks a name or a figure BENCH.NAME")
            if row["name"] in names:
                raise TableError(f"{file}: row {row['name']} is written twice")
            if "min" not in row and "max" not in row:
                raise TableError(f"{file}: row {row['name']} has no limit")
            names.add(row["name"])
            rows.append(row)
    if TYPICAL not in corners:
        raise TableError(f"{path}: no corner named {TYPICAL}")
    return corners, [row for row in rows if not row.get("stretch")] + [row for row in rows if row.get("stretch")]


# -----------------------------------------------------------------------------
# Row values
# -----------------------------------------------------------------------------

def worst(row):
    """min against a lower limit, max against an upper one: how signoff picks the value it judges."""
    if "min" in row and "max" in row:
        raise TableError(f"row {row['name']} has both limits, so no single worst value")
    return min if "min" in row else max


def row_points(table, path, row, corners):
    """{(corner, conditions): value} of one row, with the statistic of a sampled row applied."""
    groups = {}
    for entry in table:
        if entry["row"] != row["name"]:
            continue
        corner, parameters, statistic = plots.parse_where(entry["where"], path, entry["line"])
        if corner not in corners:
            raise TableError(f"{path}:{entry['line']}: corner {corner} is in no [[corner]]")
        value = plots.value_of(entry, row.get("unit", ""), path)
        key = (corner, tuple(sorted(parameters.items())))
        groups.setdefault(key, []).append((value, statistic, entry["line"]))

    points = {}
    for key, found in groups.items():
        lines = ", ".join(str(line) for _, _, line in found)
        statistics = {statistic for _, statistic, _ in found}
        if row.get("samples"):
            if row.get("statistic") != "3sigma":
                raise TableError(f"{path}: row {row['name']} has statistic '{row.get('statistic')}', "
                                 f"and only 3sigma is read")
            counts = {match[1] for statistic in statistics
                      if (match := re.fullmatch(r"3sigma of (\d+) samples", statistic))}
            if len(found) != 2 or len(counts) != 1 or len(statistics) != 1:
                raise TableError(f"{path}:{lines}: {row['name']} at {key[0]} is not one pair of 3sigma values")
            points[key] = worst(row)([value for value, _, _ in found])
        else:
            if len(found) != 1 or statistics != {""}:
                raise TableError(f"{path}:{lines}: {len(found)} values of {row['name']} at {key[0]}, not one")
            points[key] = found[0][0]
    return points


def known_rows(table, path, rows):
    names = {row["name"] for row in rows}
    for entry in table:
        if entry["row"] not in names:
            raise TableError(f"{path}:{entry['line']}: row {entry['row']} is in no [[spec]] of the configuration")


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def netlist_word(folders):
    try:
        return "extracted" if plots.netlist(folders) == plots.EXTRACTED else "schematic"
    except plots.PlotError as error:
        raise TableError(str(error))


def row_folders(run, row, points):
    bench = run / "spec" / row["figure"].split(".")[0]
    folders = []
    try:
        for corner, parameters in points:
            if row.get("samples"):
                folders += plots.sample_folders(bench, corner)
            else:
                folders.append(plots.run_folder(bench, corner, **dict(parameters)))
    except plots.PlotError as error:
        raise TableError(str(error))
    return folders


def row_source(run, row, points):
    bench, figure = row["figure"].split(".")
    if bench in FIXED_SOURCES:
        return FIXED_SOURCES[bench]
    if bench == "model" and figure in MODEL_OWN:
        return "model"
    if not points:
        return "n/a"
    word = netlist_word(row_folders(run, row, points))
    return f"model against {word}" if bench == "model" else word


# -----------------------------------------------------------------------------
# Numbers and words
# -----------------------------------------------------------------------------

def significant(value, digits=3):
    if value == 0:
        return "0"
    exponent = math.floor(math.log10(abs(value)))
    decimals = digits - 1 - exponent
    rounded = round(value, decimals)

    # rounding can carry into the next decade (9.996 to 10.0)
    if rounded != 0 and math.floor(math.log10(abs(rounded))) > exponent:
        decimals -= 1
        rounded = round(value, decimals)
    return f"{rounded:.{max(decimals, 0)}f}"


def number(value, figure, unit=None):
    """3 significant figures, trip distances to 0.1 mV, counts as integers."""
    if TRIP.fullmatch(figure):
        return f"{value:.1f}"
    if unit == "" and value == int(value):
        return str(int(value))
    return significant(value)


def setting(value):
    if isinstance(value, float) and value == int(value) and abs(value) < 1e5:
        value = int(value)
    return re.sub(r"e\+?(-?)0*(\d)", r"e\1\2", f"{value:g}") if isinstance(value, (int, float)) else str(value)


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def micro(text):
    """us as µs, in a unit or after a number."""
    return re.sub(r"(?:(?<=^)|(?<=/)|(?<=\d ))us\b", "µs", text)


def escape(text):
    text = re.sub(r"([*`|\\])", r"\\\1", text)
    text = re.sub(r"_(?=\W|$)", r"\\_", text)

    # a cell of punctuation alone (%) would read as a section underline
    return "\\" + text if re.fullmatch(r"[^\w\s]+", text) else text


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"≥ {setting(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {setting(row['max'])}")
    return " and ".join(parts) + (f" {micro(unit)}" if unit else "")


def conditions_text(row, corners, missing):
    parts = []
    for key, value in row.get("at", {}).items():
        values = value if isinstance(value, list) else [value]
        parts.append(f"{key} {words([setting(one) for one in values])}")
    if row.get("samples"):
        parts.append(f"{row['samples']} mismatch samples, mean less 3σ")
    if "corners" in row and len(row["corners"]) < len(corners):
        parts.append(f"{words(row['corners'])} only")
    if missing:
        parts.append(f"not measured at {words(missing)}")
    return ", ".join(parts)


def varying(points, row):
    """Condition names whose value differs between the points, in the order of the row's at."""
    found = {name for _, parameters in points for name, _ in parameters}
    names = [name for name in row.get("at", {}) if name in found]
    names += sorted(found - set(names))
    return [name for name in names if len({dict(other).get(name) for _, other in points}) > 1]


def place(key, names, with_corner=True):
    corner, parameters = key
    parts = [corner] if with_corner else []
    parts += [f"{name} {setting(dict(parameters)[name])}" for name in names if name in dict(parameters)]
    return ", ".join(parts)


def extreme(points, pick, names, row, figure, with_corner=True):
    """'5.70 (slow_cold)': the least or greatest value and where, the first of equal ones."""
    best = pick(points.values())
    keys = [key for key, value in points.items() if value == best]
    where = place(keys[0], names, with_corner)
    if len(keys) == len(points) == 2:
        where = "both runs" if names else "both corners"
    elif len(keys) == len(points) > 2:
        where = f"all {len(points)} runs" if names else f"all {len(points)} corners"
    elif len(keys) > 1:
        where += f", and {len(keys) - 1} more"
    return f"{number(best, figure, row.get('unit', ''))} ({where})"


# -----------------------------------------------------------------------------
# Electrical characteristics
# -----------------------------------------------------------------------------

def ordered(points, corners):
    return dict(sorted(points.items(), key=lambda item: (corners.index(item[0][0]), item[0][1])))


def electrical_line(run, row, points, corners):
    figure = row["figure"].split(".")[1]
    unit = row.get("unit", "")
    row_corners = row.get("corners", corners)
    names = varying(points, row)

    # every corner and condition that the row runs at
    settings = []
    for key, value in row.get("at", {}).items():
        values = value if isinstance(value, list) else [value]
        if not all(isinstance(one, (int, float)) for one in values):
            raise TableError(f"row {row['name']}: at {key} is not a number, and values.csv conditions are")
        settings.append([(key, one) for one in values])
    expected = {(corner, tuple(sorted((key, float(value)) for key, value in combination)))
                for corner in row_corners for combination in itertools.product(*settings)}
    ran = {(corner, parameters) for corner, parameters in points}
    missing = [corner for corner in corners if any(key[0] == corner and key not in ran for key in expected)]

    if points:
        low = extreme(points, min, names, row, figure)
        high = extreme(points, max, names, row, figure)
    else:
        low = high = NOT_MEASURED
        missing = []
    at_typical = {key: value for key, value in points.items() if key[0] == TYPICAL}
    if len(at_typical) > 1:
        typical = extreme(at_typical, worst(row), varying(at_typical, row), row, figure, with_corner=False)
    elif at_typical:
        typical = number(next(iter(at_typical.values())), figure, unit)
    elif TYPICAL in row_corners:
        typical = NOT_MEASURED
    else:
        typical = "n/a"

    about = row.get("about", row["name"]) + (" (stretch)" if row.get("stretch") else "")
    return [micro(about), conditions_text(row, corners, missing), low, typical, high, limit_text(row), micro(unit),
            row_source(run, row, points)]


def electrical_table(run, rows, corners):
    path = run / "spec" / "values.csv"
    try:
        table = plots.read_values(path)
        known_rows(table, path, rows)
        lines, points_of = [], {}
        for row in rows:
            points = ordered(row_points(table, path, row, corners), corners)
            points_of[row["name"]] = points
            lines.append(electrical_line(run, row, points, corners))
    except plots.PlotError as error:
        raise TableError(str(error))
    return lines, points_of


# -----------------------------------------------------------------------------
# Model parameters and comparator noise
# -----------------------------------------------------------------------------

def read_printed(path, names):
    try:
        return plots.read_printed(path, names)
    except plots.PlotError as error:
        raise TableError(str(error))


def corner_logs(bench, corners, log, names, expected=()):
    """Figures printed in each corner's log; None for a corner that was not run."""
    found, folders = {}, []
    for corner in corners:
        folder = bench / corner
        if folder.is_dir():
            found[corner] = read_printed(folder / log, names)
            folders.append(folder)
        elif corner in expected:
            raise TableError(f"{folder}: no such folder, though the run holds values of the model at {corner}")
        else:
            found[corner] = None
    return found, folders


def model_table(run, rows, points_of, corners):
    figures = [figure for _, figure in MODEL_PARAMETERS + BIAS_SHOWN] + MODEL_FIGURES
    expected = {corner for row in rows if row["figure"].startswith("model.")
                for corner, _ in points_of[row["name"]]}
    logs, folders = corner_logs(run / "spec" / "model", corners, "command.log", figures, expected)
    names = [name for name, _ in MODEL_PARAMETERS + BIAS_SHOWN] + MODEL_FIGURES
    lines = [[f"``{name}``"] + [number(logs[corner][figure], figure) if logs[corner] else NOT_MEASURED
                                for corner in corners]
             for name, figure in zip(names, figures)]
    return lines, netlist_word(folders) if folders else None


def noise_table(noise_run, points_of, rows, corners):
    if noise_run is None:
        logs, folders = {corner: None for corner in corners}, []
    else:
        bench = noise_run / "spec" / "comparator_noise"
        if not bench.is_dir():
            raise TableError(f"{bench}: no such folder")
        logs, folders = corner_logs(bench, corners, "run.log", NOISE_FIGURES)
        if not folders:
            raise TableError(f"{bench}: no run at any corner")
    lines = [[f"``{figure}``"] + [number(logs[corner][figure], figure) if logs[corner] else NOT_MEASURED
                                  for corner in corners]
             for figure in NOISE_FIGURES]

    # least trip distance at each corner over that corner's noise
    trips = [row for row in rows if TRIP.fullmatch(row["figure"].split(".")[1]) and row.get("unit") == "mV"]
    ratios = []
    for corner in corners:
        distances = [value for row in trips for (place_corner, _), value in points_of[row["name"]].items()
                     if place_corner == corner]
        if distances and logs[corner]:
            ratios.append(significant(min(distances) * 1e3 / logs[corner]["input_noise_uv"]))
        elif not distances and not any(corner in row.get("corners", corners) for row in trips):
            ratios.append("n/a")
        else:
            ratios.append(NOT_MEASURED)
    if trips:
        lines.append(["least trip distance less 3σ over the input noise (σ)"] + ratios)
    return lines, netlist_word(folders) if folders else None, folders


def stamp(path):
    moment = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return f"{moment:%Y-%m-%d %H:%M} UTC"


# -----------------------------------------------------------------------------
# reStructuredText
# -----------------------------------------------------------------------------

def list_table(title, header, lines, widths):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        for index, cell in enumerate(line):
            marker = "*" if index == 0 else " "
            cell = cell if cell.startswith("``") else escape(cell)
            text.append(f"   {marker} - {cell}".rstrip())
    return text + [""]


def paragraph(text, width=79, escaped=True):
    out, line = [], ""
    for word in (escape(text) if escaped else text).split():
        if line and len(line) + 1 + len(word) > width:
            out.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return out + [line, ""]


NETLISTS = {"extracted": "Magic's extraction of the drawn receiver core with the rest as schematic",
            "schematic": "the schematic"}


def document(label, electrical, model, noise, corners, noise_run):
    model_lines, model_netlist = model
    noise_lines, noise_netlist, noise_folders = noise
    comment = (f"Generated by scripts/datasheet_tables.py from {label}. Do not edit by hand. "
               f"Run make datasheet-tables with RUN and RUN_LABEL instead.")
    text = [".."] + ["   " + line if line else "" for line in paragraph(comment, 76, escaped=False)]

    # electrical characteristics
    text += [".. electrical-start", "", ".. _electrical-characteristics:", ""]
    text += paragraph(f"The electrical characteristics below are the values that signoff wrote for {label}, "
                      f"over every corner and condition that each row ran at, and the Source column gives the "
                      f"netlist that the row's runs simulated, as their cells.spice shows it.")
    header = ["Parameter", "Conditions", "Min", "Typical", "Max", "Limit", "Unit", "Source"]
    text += list_table("Electrical characteristics", header, electrical, [30, 18, 14, 10, 14, 8, 5, 9])
    text += [".. electrical-end", ""]

    # model parameters
    text += [".. model-start", "", ".. _channel-model-parameters:", ""]
    if model_netlist:
        sentence = (f"The channel model's parameters (model/channel_model.sv) and the model bench's other "
                    f"figures below were printed by benches/model.py at each corner of {label}, from block "
                    f"runs on {NETLISTS[model_netlist]}.")
    else:
        sentence = (f"The channel model's parameters (model/channel_model.sv) below are printed by "
                    f"benches/model.py at each corner, and {label} did not run that bench.")
    text += paragraph(sentence)
    text += list_table("Channel model parameters", ["Parameter"] + corners, model_lines,
                       [30] + [12] * len(corners))
    text += [".. model-end", ""]

    # comparator noise
    text += [".. noise-start", "", ".. _comparator-input-noise:", ""]
    if noise_netlist:
        source = (f"a signoff sim of the comparator_noise bench on {NETLISTS[noise_netlist]} ({noise_run}, "
                  f"written {stamp(noise_folders[0] / 'run.log')})")
    else:
        source = "the comparator_noise bench, which was not run for these tables"
    text += paragraph(f"The comparator's input noise below is an estimate from .noise in {source}, because "
                      f"ngspice has no periodic noise analysis and its devices are silent in transient, so "
                      f"the preamp's output noise from 1 kHz to 10 GHz is referred to its input through its "
                      f"gain at 1 MHz.")
    text += list_table("Comparator input noise", ["Figure"] + corners, noise_lines, [30] + [12] * len(corners))
    if noise_lines[-1][0].startswith("least trip"):
        text += paragraph(f"The last line divides the least trip distance less 3σ of {label} at each corner "
                          f"by the input noise there.")
    text += [".. noise-end"]
    return "\n".join(text) + "\n"


def write_whole(path, text):
    """Write through a temporary file, so that a stopped run leaves no partial table."""
    folder = path.parent
    if not folder.is_dir():
        raise TableError(f"{folder}: no such folder")
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except OSError as error:
        pathlib.Path(temporary).unlink(missing_ok=True)
        raise TableError(f"cannot write {path}: {error.strerror}")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="datasheet_tables.py")
    parser.add_argument("run", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--label", required=True)
    parser.add_argument("--noise-run", type=pathlib.Path)
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / "signoff" / "channel.toml")
    options = parser.parse_args(arguments)

    try:
        if not options.label.strip():
            raise TableError("the label is empty, so the tables would name no run")
        if not (options.run / "spec").is_dir():
            raise TableError(f"{options.run / 'spec'}: no such folder")
        if options.noise_run is not None and not options.noise_run.is_dir():
            raise TableError(f"{options.noise_run}: no such folder")
        corners, rows = read_config(options.config)
        electrical, points_of = electrical_table(options.run, rows, corners)
        model = model_table(options.run, rows, points_of, corners)
        noise = noise_table(options.noise_run, points_of, rows, corners)
        text = document(options.label.strip(), electrical, model, noise, corners, options.noise_run)
        write_whole(options.out, text)
    except (TableError, plots.PlotError) as error:
        print(f"datasheet_tables.py: {error}", file=sys.stderr)
        return 2
    print(options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
