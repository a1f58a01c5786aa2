#!/usr/bin/env python3
# =============================================================================
# test_cpu_seconds.py  Known-answer test of cpu_seconds.py
# =============================================================================

import os
import subprocess
import sys
import tempfile

HELPER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cpu_seconds.py")

# a process named ngspice burns about 0.5 s, then asks the helper
BURN = f"""
import os, subprocess, sys
start = os.times()
while os.times().user - start.user < 0.5:
    pass
reading = subprocess.run([sys.executable, {HELPER!r}], capture_output=True, text=True, check=True)
now = os.times()
print(reading.stdout.strip(), now.user + now.system)
"""


def main():
    failures = 0
    with tempfile.TemporaryDirectory() as folder:
        fake = os.path.join(folder, "ngspice")
        os.symlink(sys.executable, fake)
        result = subprocess.run([fake, "-c", BURN], capture_output=True, text=True)
    try:
        reading, truth = (float(value) for value in result.stdout.split())
    except ValueError:
        print(f"no reading from the helper: {result.stdout!r} {result.stderr!r}")
        reading, truth = -1.0, 0.0
    if truth < 0.4 or abs(reading - truth) > 0.05:
        print(f"helper read {reading} s where the process used {truth} s")
        failures += 1

    # without an ngspice among the callers the helper must fail
    alone = subprocess.run([sys.executable, HELPER], capture_output=True, text=True)
    if alone.returncode == 0:
        print(f"helper answered {alone.stdout.strip()!r} with no ngspice caller")
        failures += 1

    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
