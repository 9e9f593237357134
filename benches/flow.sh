#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
design=$root/flow/chop_clock
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

for tool in make openroad yosys klayout sta python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# stock flow, two threads, every output under $SIGNOFF_DIR
work=$out/orfs
flow_make() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}
flow_variable() {
    local value
    value=$(flow_make -s "print-$1" | sed -n "s/^$1: //p")
    [ -n "$value" ] || { echo "the flow has no $1" >&2; exit 1; }
    echo "$value"
}

rm -rf "$work"
start=$(date +%s)
flow_make finish > "$out/flow.log" 2>&1 || { tail -n 40 "$out/flow.log" >&2; exit 1; }
echo "flow wall time: $(( $(date +%s) - start )) s"

results=$(flow_variable RESULTS_DIR)
reports=$(flow_variable REPORTS_DIR)
logs=$(flow_variable LOG_DIR)
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# routed parasitics and timing, one corner at a time, with the flow's own libraries
for corner in slow fast; do
    case $corner in
        slow) rc=max; lib=$(flow_variable SLOW_LIB_FILES) ;;
        fast) rc=min; lib=$(flow_variable FAST_LIB_FILES) ;;
    esac
    FLOW_ODB=$results/6_final.odb FLOW_RC_RULES=$rules.$rc.calibre FLOW_SPEF=$out/$corner.spef \
        openroad -no_init -threads 2 -exit "$design/extract.tcl" > "$out/extract_$corner.log" 2>&1 \
        || { tail -n 20 "$out/extract_$corner.log" >&2; exit 1; }
    FLOW_LIB=$lib FLOW_NETLIST=$results/6_final.v FLOW_SDC=$design/chop_clock.sdc FLOW_SPEF=$out/$corner.spef \
        sta -no_init -exit "$design/timing.tcl" > "$out/timing_$corner.log" 2>&1 \
        || { tail -n 20 "$out/timing_$corner.log" >&2; exit 1; }
    grep "^worst " "$out/timing_$corner.log" | sed "s/^/$corner: /"
done

python3 "$root/benches/flow_figures.py" --drc "$reports/5_route_drc.rpt" --antenna "$reports/drt_antennas.log" \
    --route-log "$logs/5_2_route.log" "$out/timing_slow.log" "$out/timing_fast.log"
