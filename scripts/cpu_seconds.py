#!/usr/bin/env python3
# =============================================================================
# cpu_seconds.py  CPU seconds used so far by the calling ngspice
# =============================================================================
"""Print the user plus system CPU seconds of the nearest ngspice ancestor.

A deck calls it by backquotes before and after its run, because ngspice's
rusage prints its times but gives them to no vector.
"""

import os
import sys


def stat_fields(pid):
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 2:].split()


def ngspice_cpu_seconds(pid):
    while pid > 1:
        name, fields = stat_fields(pid)
        if name.startswith("ngspice"):
            ticks = int(fields[11]) + int(fields[12])
            return ticks / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise LookupError("no ngspice process among the callers")


def main():
    try:
        print(f"{ngspice_cpu_seconds(os.getppid()):.2f}")
    except (OSError, LookupError, ValueError, IndexError) as error:
        print(f"cpu_seconds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
