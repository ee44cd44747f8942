#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : trim register through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

export RIECOMP_ROOT=$root
results=$work/results/sky130hd/riecomp_trim/base
reports=$work/reports/sky130hd/riecomp_trim/base
logs=$work/logs/sky130hd/riecomp_trim/base
mkdir -p "$work"

# flow, KLayout DRC of the final GDS
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
"${flow[@]}" clean_all > "$work/clean.log" 2>&1
if ! "${flow[@]}" > "$work/flow.log" 2>&1; then
    echo "run.sh: the flow failed; see $work/flow.log" >&2
    exit 1
fi
if ! "${flow[@]}" drc > "$work/drc.log" 2>&1; then
    echo "run.sh: KLayout DRC failed; see $work/drc.log" >&2
    exit 1
fi

# slack at each corner, antennas, violations
slow_lib=$("${flow[@]}" -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
fast_lib=$("${flow[@]}" -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
cd "$work"
if ! RESULTS="$results" REPORTS="$reports" LOGS="$logs" SLOW_LIB="$slow_lib" FAST_LIB="$fast_lib" \
     openroad -exit -no_init "$root/flow/slack.tcl" > "$work/slack.log" 2>&1; then
    echo "run.sh: the timing session failed; see $work/slack.log" >&2
    exit 1
fi
grep -E '^[a-z_]+ = ' "$work/slack.log"
