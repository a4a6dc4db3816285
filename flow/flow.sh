#!/usr/bin/env bash
# flow.sh [report] -- make flow: isldsm_ctrl through the kit's stock OpenROAD flow (ihp-sg13g2,
# repaired at the slow and fast corners), then its routing violations and its setup and hold slacks
# at each corner with the 5 % derate of flow/constraint.sdc, from the routed and extracted design.
# Builds in build/flow ($SIGNOFF_DIR/flow under signoff) with FLOW_THREADS (default 2) threads;
# "report" reads the last build again without running the flow.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
[ -n "${SIGNOFF_DIR:-}" ] && work=$SIGNOFF_DIR/flow
threads=${FLOW_THREADS:-2}
platform=$FLOW_HOME/platforms/ihp-sg13g2

fail() {
    echo "flow.sh: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
case ${1:-} in
    "")
        rm -rf "$work"
        mkdir -p "$work"
        make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads" \
            > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log" >&2; fail "the flow stopped, see $work/flow.log"; }
        ;;
    report) ;;
    *) fail "usage: flow/flow.sh [report]" ;;
esac

results=$work/results/ihp-sg13g2/isldsm_ctrl/base
logs=$work/logs/ihp-sg13g2/isldsm_ctrl/base
for f in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$f" ] || fail "the flow left no $f"
done

# routing: the detailed router's violations after its last pass, and nets that break the antenna rule
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(sum(int(metrics[k]) for k in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")))
PY
) || fail "no violation counts in $logs/5_2_route.json"

# one corner loaded a run, as sign-off times it
slacks() {
    local corner=$1 lib=$2
    cat > "$work/sta_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $lib
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set sta_recovery_removal_checks_enabled 1
puts "setup = [format %.4f [sta::worst_slack -max]]"
puts "hold = [format %.4f [sta::worst_slack -min]]"
TCL
    openroad -no_init -no_splash -exit -threads 1 "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1 ||
        fail "timing at the $corner corner stopped, see $work/sta_$corner.log"
    local setup hold
    setup=$(sed -n 's/^setup = \(-\?[0-9.]*\)$/\1/p' "$work/sta_$corner.log")
    hold=$(sed -n 's/^hold = \(-\?[0-9.]*\)$/\1/p' "$work/sta_$corner.log")
    # no constrained path reads as a huge slack
    [ -n "$setup" ] && [ -n "$hold" ] && awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s < 1e6 && h < 1e6) }' ||
        fail "no slack at the $corner corner, see $work/sta_$corner.log"
    echo "setup_slack_${corner}_ns = $setup"
    echo "hold_slack_${corner}_ns = $hold"
}

echo "route_violations = $violations"
slacks slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
slacks fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
echo "flow_run_s = $SECONDS"
