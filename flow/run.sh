#!/usr/bin/env bash
# =============================================================================
# run.sh                   alrix_ctrl through the stock ORFS flow
# =============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# bash counts the CPU of every finished child, make's and openroad's own
# children included
cpu() {
    local file
    file=$(mktemp)
    times > "$file"
    awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/)
         printf "bench CPU: %.1f s in the flow and its timing\n", 60 * (user[1] + kernel[1]) + user[2] + kernel[2] }' "$file"
    rm -f "$file"
}
trap cpu EXIT

# Synthesis to the routed, extracted design
rm -rf "$work"
mkdir -p "$work/timing"
make -C "$work" -f "$flow_home/Makefile" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$flow_home" WORK_HOME="$work" NUM_CORES=1 \
    "$work/logs/ihp-sg13g2/alrix_ctrl/base/6_report.log" > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log"; exit 1; }

# Timing, one corner a session, and power at typical
for corner in slow fast typ; do
    (cd "$work/timing" && ALRIX_CORNER=$corner ALRIX_RESULTS="$work/results/ihp-sg13g2/alrix_ctrl/base" \
        ALRIX_SDC="$root/flow/constraint.sdc" PLATFORM_DIR="$flow_home/platforms/ihp-sg13g2" \
        openroad -exit -no_init -no_splash -threads 1 "$root/flow/timing.tcl" > "$corner.rpt" 2>&1) \
        || { tail -20 "$work/timing/$corner.rpt"; exit 1; }
done

python3 -m alrix.flow "$work"
