#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh   sequencer through the stock flow, timed per corner
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"
for tool in make openroad yosys python3; do
    command -v "$tool" > /dev/null || { echo "run_flow.sh: $tool not found" >&2; exit 1; }
done

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work=$(realpath -m "$SIGNOFF_DIR/flow")
else
    work=$root/build/flow
fi
threads=2
platform=ihp-sg13g2
results=$work/results/$platform/sequencer/base
reports=$work/reports/$platform/sequencer/base
logs=$work/logs/$platform/sequencer/base

# Every run starts from an empty work folder, because the flow's make rules
# do not see changes to config.mk or the SDC.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# ============================================================================
# Synthesis to detailed route
# ============================================================================

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=$threads route > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "run_flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ============================================================================
# Parasitics and timing
# ============================================================================

export ROUTED_ODB=$results/5_route.odb
export ROUTED_SPEF=$results/5_route.spef
export RCX_RULES=$FLOW_HOME/platforms/$platform/rcx_patterns.rules
export TIMING_SDC=$root/flow/constraint.sdc

openroad -exit -no_init -threads $threads flow/extract.tcl > "$work/extract.log" 2>&1 \
    || { tail -20 "$work/extract.log" >&2; echo "run_flow.sh: extraction failed" >&2; exit 1; }
test -s "$ROUTED_SPEF" || { echo "run_flow.sh: no $ROUTED_SPEF" >&2; exit 1; }

# The Liberty files of each corner, as config.mk gives them to the flow
declare -A libraries
for corner in slow fast; do
    name=${corner^^}_LIB_FILES
    libraries[$corner]=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        "print-$name" | sed -n "s/^$name: //p")
    test -s "${libraries[$corner]}" || { echo "run_flow.sh: config.mk gives no $name" >&2; exit 1; }
done

# One corner per session, so that no latency mixes the two
for corner in slow fast; do
    TIMING_CORNER=$corner TIMING_LIBERTY=${libraries[$corner]} \
    TIMING_REPORT=$work/timing_$corner.rpt \
        openroad -exit -no_init -threads $threads flow/timing.tcl > "$work/timing_$corner.log" 2>&1 \
        || { tail -20 "$work/timing_$corner.log" >&2
             echo "run_flow.sh: timing at $corner failed" >&2; exit 1; }
    if grep -q "^\[ERROR\|^Error" "$work/timing_$corner.log"; then
        grep "^\[ERROR\|^Error" "$work/timing_$corner.log" >&2
        exit 1
    fi
done

# ============================================================================
# Figures
# ============================================================================

python3 -m birch.flow_report --slow "$work/timing_slow.rpt" --fast "$work/timing_fast.rpt" \
    --drc "$reports/5_route_drc.rpt" --metrics "$logs/5_2_route.json"

echo "run_flow.sh: $(( $(date +%s) - start )) s in $work" >&2
