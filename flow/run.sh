#!/usr/bin/env bash
# Command bench "flow": runs the stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, platform
# sky130hd) on rtl/sulpipe_digital.sv with flow/config.mk and flow/sulpipe_digital.sdc, into
# build/flow, then times the routed design one corner a session (flow/sta.tcl) and prints
# "name = number" lines:
#   setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns
#   route_drc_violations antenna_violations cells area_um2 sleep_current_ua
# Any failed step, or any figure that can't be read, ends it with a message on stderr, exit code 1
# and no figure on stdout. FLOW_CORES sets the flow's cores (default 2).
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$PWD
OUT=$ROOT/build/flow
RESULTS=$OUT/results/sky130hd/sulpipe_digital/base
LOGS=$OUT/logs/sky130hd/sulpipe_digital/base
CORES=${FLOW_CORES:-2}

fail() { echo "flow/run.sh: ERROR: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

# A fresh run: no figure may come from an earlier one.
rm -rf "$OUT"
mkdir -p "$OUT"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$OUT" ROOT="$ROOT" \
        NUM_CORES="$CORES" finish > "$OUT/flow.log" 2>&1; then
    tail -n 40 "$OUT/flow.log" >&2
    fail "the OpenROAD flow failed (log: build/flow/flow.log)"
fi
[ -f "$RESULTS/6_final.odb" ] || fail "the flow left no 6_final.odb"
echo "flow/run.sh: the flow took $(( $(date +%s) - start )) s on $CORES cores" >&2

# The detailed router's final count: the last "Number of violations" of its log.
drc=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' "$LOGS/5_2_route.log" | tail -n 1)
[[ "$drc" =~ ^[0-9]+$ ]] || fail "no violation count in the detailed router's log"

# Sign-off timing, one corner a session; typ gives the counts, antennas and the sleep current.
declare -A fig
for corner in slow fast typ; do
    log=$OUT/sta_$corner.log
    if ! SULPIPE_CORNER=$corner SULPIPE_RESULTS="$RESULTS" SULPIPE_ROOT="$ROOT" \
            openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/sta.tcl" > "$log" 2>&1; then
        tail -n 30 "$log" >&2
        fail "flow/sta.tcl failed at the $corner corner (log: build/flow/sta_$corner.log)"
    fi
    while read -r _ name _ value; do
        fig[$name]=$value
    done < <(grep '^FIGURE ' "$log")
done
fig[route_drc_violations]=$drc

names="setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns
       route_drc_violations antenna_violations cells area_um2 sleep_current_ua"
for name in $names; do
    [[ "${fig[$name]:-}" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "figure $name missing or not a number: '${fig[$name]:-}'"
done
for name in $names; do
    echo "$name = ${fig[$name]}"
done
