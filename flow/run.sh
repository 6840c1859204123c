#!/bin/sh
# servo_ctrl flow bench

set -eu
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/servo_ctrl/base
logs=$work/logs/ihp-sg13g2/servo_ctrl/base
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Stop with the reason
fail() {
  echo "flow: $1" >&2
  exit 1
}

# Clear an earlier run
rm -rf "$work/objects" "$work/logs" "$work/reports" "$work/results" "$work/flow.log"

# Run the stock flow
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    "$stage" >>"$work/flow.log" 2>&1 || { tail -n 20 "$work/flow.log"; fail "$stage failed, see $work/flow.log"; }
done
test -f "$results/6_final.odb" && test -f "$results/6_final.spef" || fail "no routed result"

# Time the routed layout, one corner a session
cat >"$work/slack.tcl" <<'TCL'
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
puts "worst setup [format %.3f [worst_slack -max]]"
puts "worst hold [format %.3f [worst_slack -min]]"
TCL
slack_min=
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS_DIR=$results CORNER_LIB=$lib SDC_FILE=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$work/slack.tcl" >"$work/slack_$corner.log" 2>&1 ||
    fail "timing at $corner failed, see $work/slack_$corner.log"
  for check in setup hold; do
    slack=$(awk -v check="$check" '$1 == "worst" && $2 == check { print $3 }' "$work/slack_$corner.log")
    echo "$slack" | grep -Eq '^-?[0-9]+\.[0-9]{3}$' || fail "no $check slack at $corner"
    awk -v slack="$slack" 'BEGIN { exit !(slack > -1000 && slack < 1000) }' || fail "$check at $corner is unconstrained"
    echo "timing: $corner $check slack $slack ns"
    slack_min=$(awk -v a="$slack" -v b="${slack_min:-$slack}" 'BEGIN { printf "%.3f", (a < b ? a : b) }')
  done
done

# Count the flow's violations
count() {
  jq -e ".\"$2\" | numbers" "$logs/$1" || fail "no $2 in $1"
}
drc=$(count 5_2_route.json detailedroute__route__drc_errors)
antenna=$(count 5_2_route.json detailedroute__antenna__violating__nets)
slew=$(count 6_report.json finish__timing__drv__max_slew)
cap=$(count 6_report.json finish__timing__drv__max_cap)
fanout=$(count 6_report.json finish__timing__drv__max_fanout)
setup=$(count 6_report.json finish__timing__drv__setup_violation_count)
hold=$(count 6_report.json finish__timing__drv__hold_violation_count)
echo "violations: routing drc $drc, antenna $antenna, max slew $slew, max capacitance $cap, max fanout $fanout, setup $setup, hold $hold"

echo "slack_min_ns = $slack_min"
echo "violations = $((drc + antenna + slew + cap + fanout + setup + hold))"
