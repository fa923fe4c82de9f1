#!/usr/bin/env bash
# Calibration logic through the stock flow

set -euo pipefail

fail() {
    echo "flow: FAILED: $*" >&2
    exit 1
}

root=$(pwd)
[ -f "$root/flow/config.mk" ] || fail "run from the project root (flow/config.mk not found)"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

work=$root/build/flow
design=sky130hd/nephold_cal/base
results=$work/results/$design
logs=$work/logs/$design
reports=$work/reports/$design

export TMPDIR=/tmp
export OMP_NUM_THREADS=1

flow_make() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" "$@"
}

# Start from a clean folder
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# Run the flow stage by stage
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! flow_make "$stage" >>"$work/make.log" 2>&1; then
        tail -n 30 "$work/make.log" >&2
        fail "stage $stage, see build/flow/make.log"
    fi
done
echo "flow: done in $(( $(date +%s) - start )) s"

# Check the results
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.odb" \
    "$logs/5_2_route.log"; do
    [ -s "$file" ] || fail "missing or empty ${file#"$root"/}"
done
[ -e "$reports/5_route_drc.rpt" ] || fail "missing ${reports#"$root"/}/5_route_drc.rpt"

# Count routing violations
log_count=$( (grep -E 'Number of violations = [0-9]+' "$logs/5_2_route.log" || true) | tail -n 1 \
    | sed -E 's/.*Number of violations = ([0-9]+).*/\1/')
[ -n "$log_count" ] || fail "no violation count in 5_2_route.log"
report_count=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[ "$log_count" -eq "$report_count" ] \
    || fail "the route log counts $log_count violations and 5_route_drc.rpt lists $report_count"
echo "flow: detailed route left $log_count violations"

# Time each corner on its own
cat >"$work/sta.tcl" <<'TCL'
read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design nephold_cal
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Require parasitics on every connected driver
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  if { [[get_pins $name] net] ne "NULL" } {
    error "no parasitics on the net of $name"
  }
}

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
foreach {name kind} {corner_setup max corner_hold min} {
  set slack [worst_slack -$kind]
  if { abs($slack) > 1e6 } {
    error "no constrained $kind path"
  }
  puts "$name = [format %.4f $slack]"
}
TCL

setup=""
hold=""
for corner in slow fast; do
    echo "flow: timing at the $corner corner"

    # Take the corner's Liberty from the flow's own setting
    key=${corner^^}_LIB_FILES
    lib=$( (flow_make -s "print-$key" 2>/dev/null || true) | sed -n "s/^$key: //p")
    [ -n "$lib" ] && [ -f "$lib" ] || fail "no Liberty file for the $corner corner in flow/config.mk"

    log=$work/sta_$corner.log
    FLOW_LIB=$lib FLOW_RESULTS=$results FLOW_SDC=$root/flow/nephold_cal.sdc \
        sta -no_init -no_splash -exit "$work/sta.tcl" >"$log" 2>&1 \
        || fail "sta at the $corner corner, see ${log#"$root"/}"
    if grep -E '^(Error|Warning)' "$log" >&2; then
        fail "sta at the $corner corner reported the lines above"
    fi

    corner_setup=$(sed -nE 's/^corner_setup = (-?[0-9.]+)$/\1/p' "$log")
    corner_hold=$(sed -nE 's/^corner_hold = (-?[0-9.]+)$/\1/p' "$log")
    [ -n "$corner_setup" ] && [ -n "$corner_hold" ] \
        || fail "no slack parsed at the $corner corner, see ${log#"$root"/}"
    echo "flow: $corner setup slack $corner_setup ns, hold slack $corner_hold ns"

    setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b) ? a : b }')
    hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b) ? a : b }')
done

echo "route_violations = $log_count"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
