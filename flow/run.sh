#!/usr/bin/env bash
# =============================================================================
# run.sh  Stock OpenROAD flow of one logic block and its figures
# =============================================================================
set -euo pipefail

block=${1:?usage: flow/run.sh tx_refresh|rx_watchdog}
root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/$block/config.mk
work=$root/build/flow/$block
checks=$work/checks

fail() {
    echo "run.sh: $block: $1, see $2" >&2
    exit 1
}

# -----------------------------------------------------------------------------
# Tools and settings
# -----------------------------------------------------------------------------

[ -f "$config" ] || { echo "run.sh: no flow for $block" >&2; exit 1; }
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || { echo "run.sh: missing tool: $tool" >&2; exit 1; }
done

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config")
setting() {
    "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
results=$(setting RESULTS_DIR)
sdc=$(setting SDC_FILE)
[ -n "$results" ] && [ -n "$sdc" ] || { echo "run.sh: $block: the flow's settings do not read" >&2; exit 1; }

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------
# From a clean folder every time, so that no stale result is read.

rm -rf "$work"
mkdir -p "$checks"
cd "$work"
TIMEFORMAT="$block flow: %R s wall, %U s user, %S s system"
{ time "${orfs[@]}" > flow.log 2>&1; } 2> time.log || fail "the flow stopped" "$work/flow.log"
cat time.log >&2

# -----------------------------------------------------------------------------
# Timing, one corner a session
# -----------------------------------------------------------------------------

for corner in slow fast; do
    library=$(setting "${corner^^}_LIB_FILES")
    RESULTS_DIR=$results BLOCK_SDC=$sdc CORNER_LIB=$library \
        openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$checks/timing_$corner.rpt" 2>&1 \
        || fail "timing at $corner stopped" "$checks/timing_$corner.rpt"
done

# -----------------------------------------------------------------------------
# Routing checks
# -----------------------------------------------------------------------------

RESULTS_DIR=$results ROUTE_DRC_REPORT=$checks/route_drc.rpt ANTENNA_REPORT=$checks/antenna.rpt \
    openroad -no_init -threads 1 -exit "$root/flow/routing.tcl" > "$checks/routing.rpt" 2>&1 \
    || fail "the routing checks stopped" "$checks/routing.rpt"

# The kit's KLayout DRC runs its main deck and its extra (maximal) rules on one
# thread. Density is left out, because fill belongs to the chip, and antennas
# are checked by check_antennas above. The script exits 1 on violations as
# well, so only its merged report decides; without one the figures fail.
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$results/6_final.gds" --topcell="$block" --run_dir="$checks/klayout" \
    --no_density --mp=1 > "$checks/klayout.log" 2>&1 || true

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

python3 "$root/flow/flow_report.py" \
    --timing "slow=$checks/timing_slow.rpt" --timing "fast=$checks/timing_fast.rpt" \
    --routing "$checks/routing.rpt" --route-drc "$checks/route_drc.rpt" \
    --klayout "$checks/klayout/6_final_${block}_full.lyrdb"
