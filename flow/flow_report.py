#!/usr/bin/env python3
# =============================================================================
# flow_report.py  Slacks and violations of a routed logic block
# =============================================================================
"""Read the reports that flow/run.sh writes and print the block's figures.

Every figure is printed only when every report is complete and parses, so a
missing, short or garbled report prints nothing and exits 1.
"""

import argparse
import math
import sys
import xml.etree.ElementTree as ElementTree


class ReportError(Exception):
    pass


# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

def read_timing(text):
    """Worst slack in ns of each (max or min, check) pair from timing.tcl."""
    worst = {}
    listed = {"unannotated_driver": [], "constraint_problem": []}
    counts = {}
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "timing_check":
            if len(words) != 5 or words[1] not in ("max", "min"):
                raise ReportError(f"line {number}: not a timing check: {line!r}")
            slack = number_of(words[3], number)
            key = (words[1], words[2])
            worst[key] = min(worst.get(key, math.inf), slack)
        elif words[0] in listed:
            listed[words[0]].append(" ".join(words[1:]))
        elif words[0] in ("unannotated_drivers", "timing_problems"):
            if len(words) != 2 or not words[1].isdigit():
                raise ReportError(f"line {number}: not a count: {line!r}")
            counts[words[0]] = int(words[1])
        elif words[0] == "timing_checks_done":
            done = True
    if not done:
        raise ReportError("the timing report ends before its last check")
    for item, count in (("unannotated_driver", "unannotated_drivers"),
                        ("constraint_problem", "timing_problems")):
        if counts.get(count) != len(listed[item]):
            raise ReportError(f"the timing report's {count} is missing or does not match its list")
    if listed["unannotated_driver"]:
        raise ReportError("nets without parasitics: " + " ".join(listed["unannotated_driver"]))
    if listed["constraint_problem"]:
        raise ReportError("constraint problems: " + "; ".join(listed["constraint_problem"]))
    for min_max in ("max", "min"):
        if not any(key[0] == min_max for key in worst):
            raise ReportError(f"the timing report holds no {min_max} check")
    return worst


def fold(worst, min_max):
    """Worst slack over every check of one kind (setup side or hold side)."""
    return min(slack for key, slack in worst.items() if key[0] == min_max)


def number_of(word, line_number):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"line {line_number}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"line {line_number}: {word!r} is not finite")
    return value


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def read_routing(text):
    """Antenna and unrouted net counts from routing.tcl."""
    counts = {}
    done = drc_checked = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] in ("antenna_nets", "unrouted_nets"):
            if len(words) != 2 or not words[1].isdigit():
                raise ReportError(f"line {number}: not a count: {line!r}")
            counts[words[0]] = int(words[1])
        elif words[0] == "route_drc_report":
            drc_checked = True
        elif words[0] == "routing_checks_done":
            done = True
    if not (done and drc_checked) or len(counts) != 2:
        raise ReportError("the routing report is incomplete")
    return counts


def count_route_drc(text):
    """Violations in the router's DRC report (empty when clean)."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise ReportError(f"line {number}: not part of a DRC violation: {line!r}")
    return count


def count_klayout_drc(text):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the KLayout report does not parse: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("the KLayout report has no list of items")
    count = 0
    for item in items.findall("item"):
        if item.find("category") is None:
            raise ReportError("a KLayout item has no rule")
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit():
            raise ReportError(f"a KLayout item's multiplicity is {multiplicity!r}")
        count += int(multiplicity)
    return count


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(timing_texts, routing_text, route_drc_text, klayout_text):
    """(name, value) pairs: slacks of each corner, then the violations.

    The setup slack is the worst of every max check (setup, recovery, output
    setup and the max_delay bounds) and the hold slack the worst of every min
    check (hold, removal, output hold), as OpenSTA's worst slack counts them.
    Each check type is printed on its own line as well.
    """
    lines = []
    for corner, text in timing_texts:
        worst = read_timing(text)
        lines.append((f"setup_slack_{corner}_ns", fold(worst, "max")))
        lines.append((f"hold_slack_{corner}_ns", fold(worst, "min")))
        for (min_max, role), slack in sorted(worst.items()):
            lines.append((f"slack_{corner}_{role}_ns", slack))
    counts = read_routing(routing_text)
    parts = [("route_drc", count_route_drc(route_drc_text)),
             ("antenna", counts["antenna_nets"]),
             ("unrouted", counts["unrouted_nets"]),
             ("klayout_drc", count_klayout_drc(klayout_text))]
    lines += parts
    lines.append(("violations", sum(value for _, value in parts)))
    return lines


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--timing", action="append", required=True, metavar="CORNER=REPORT")
    parser.add_argument("--routing", required=True)
    parser.add_argument("--route-drc", required=True)
    parser.add_argument("--klayout", required=True)
    arguments = parser.parse_args(argv)
    try:
        timing_texts = []
        for pair in arguments.timing:
            corner, _, path = pair.partition("=")
            if not corner or not path:
                raise ReportError(f"--timing {pair!r} is not CORNER=REPORT")
            timing_texts.append((corner, read(path)))
        lines = figures(timing_texts, read(arguments.routing),
                        read(arguments.route_drc), read(arguments.klayout))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
