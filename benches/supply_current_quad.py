#!/usr/bin/env python3
# =============================================================================
# supply_current_quad.py  Current per lane of the four-lane channel
# =============================================================================
"""Run by signoff as a command bench, once a corner, with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set.

The four-lane deck runs the sequential logic event-driven, so its logic rails
hold no current of that logic. A lane's current is therefore composed of a
quarter of the four-lane deck's analog supplies (benches/supply_current_quad.sp)
and the logic rails of the one-lane deck, whose logic is kit cells at
transistor level (benches/supply_current.sp, unchanged). The one-lane deck
simulates the schematic of the one-lane receiver core, which its logic rails
do not depend on. The two decks run side by side, each in its own folder.
"""

import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from model import (ROOT, ModelError, assemble, printed, run_deck,  # noqa: E402
                   signoff_environment, spiceinit)

DECKS = {"quad": "supply_current_quad", "one_lane": "supply_current"}
FIGURES = {"quad": ["vdd_tx_ma", "vdd_rx_ma", "event_logic_ma"],
           "one_lane": ["total_ma", "vdd_tx_ma", "vdd_rx_ma"]}


def run(place, folder, header, netlist):
    work = folder / place
    work.mkdir(exist_ok=True)
    spiceinit(work)
    name = DECKS[place]
    assemble(ROOT / "benches" / f"{name}.sp", work / f"{name}.sp", header, netlist)
    return printed(run_deck(name, work)[0], FIGURES[place], name)


def main():
    try:
        folder, header, netlist, _ = signoff_environment()
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {place: pool.submit(run, place, folder, header, netlist) for place in DECKS}
            figures = {place: job.result() for place, job in jobs.items()}
        quad_folder = folder / "quad"
        bits = measure.lanes("bits", measure.read_waves(quad_folder / "bits.dat"),
                             measure.read_info(quad_folder / "bits.info"))
        composed = measure.lane_current(figures["quad"], figures["one_lane"])
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"supply_current_quad.py: {error}", file=sys.stderr)
        return 1

    results = dict(composed)
    results["quad_vdd_tx_ma"] = figures["quad"]["vdd_tx_ma"]
    results["quad_vdd_rx_ma"] = figures["quad"]["vdd_rx_ma"]
    results["quad_event_logic_ma"] = figures["quad"]["event_logic_ma"]
    results["one_lane_total_ma"] = figures["one_lane"]["total_ma"]
    results["errors"] = bits["errors"]
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
