#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh  sequencer through ORFS, with its routed figures
# ------------------------------------------------------------------
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh OUT" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/config.mk
mkdir -p "$1"
out=$(cd "$1" && pwd)
work=$out/orfs
log=$out/flow.log

# ---------------------------------------------------------------- tools
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || { echo "run.sh: $tool is not on the PATH" >&2; exit 1; }
done
for name in FLOW_HOME PDK_ROOT; do
    test -n "${!name:-}" || { echo "run.sh: $name is not set" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "run.sh: no Makefile in $FLOW_HOME" >&2; exit 1; }

# A make above this script must not lend the flow its flags or job slots.
flow_make() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 "$@"
}

flow_var() {
    local value
    value=$(flow_make -s --no-print-directory "print-$1" | sed -n "s|^$1: ||p")
    test -n "$value" || { echo "run.sh: the flow gives no $1" >&2; exit 1; }
    echo "$value"
}

# ---------------------------------------------------------------- flow
rm -rf "$work" "$log"
for step in synth floorplan place cts route finish drc; do
    if ! flow_make "$step" >> "$log" 2>&1; then
        tail -n 30 "$log" >&2
        echo "run.sh: make $step failed, see $log" >&2
        exit 1
    fi
done

results=$(flow_var RESULTS_DIR)
reports=$(flow_var REPORTS_DIR)
logs=$(flow_var LOG_DIR)

# ---------------------------------------------------------------- corners
# Each corner is timed in a session of its own, so that no latency of the
# other corner's library reaches it.
corners=()
for corner in slow fast; do
    upper=$(echo "$corner" | tr a-z A-Z)
    report=$out/timing_$corner.rpt
    library=$(flow_var "${upper}_LIB_FILES")
    if ! SEQ_LIB=$library \
         SEQ_ODB=$results/6_final.odb \
         SEQ_SPEF=$results/6_final.spef \
         SEQ_SDC=$root/flow/seq.sdc \
         openroad -exit -no_init -no_splash -threads 1 "$root/flow/corner.tcl" \
             > "$report" 2>&1; then
        tail -n 30 "$report" >&2
        echo "run.sh: timing at $corner failed, see $report" >&2
        exit 1
    fi
    corners+=(--corner "$corner=$report")
done

# ---------------------------------------------------------------- figures
python3 "$root/flow/flow_figures.py" \
    --route "$logs/5_2_route.json" \
    --klayout "$reports/6_drc_count.rpt" \
    "${corners[@]}"
