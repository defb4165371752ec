#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/sar_ctrl/base
logs=$work/logs/sky130hd/sar_ctrl/base
reports=$work/reports/sky130hd/sar_ctrl/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW
if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/orfs/config.mk" WORK_HOME="$work" NUM_CORES=4 \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed, see build/flow/flow.log"
fi

for file in 6_final.odb 6_final.gds 6_final.spef; do
  [[ -s $results/$file ]] || fail "the flow wrote no $file"
done

export ROUTED_ODB=$results/6_final.odb
export ROUTED_SPEF=$results/6_final.spef
export SAR_CTRL_SDC_FILE=$root/flow/orfs/constraint.sdc

# ROUTED TIMING
declare -A liberty=(
  [slow]=sky130_fd_sc_hd__ss_n40C_1v60.lib
  [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib
)
declare -A worst electrical
for corner in slow fast; do
  log=$work/timing_$corner.log
  CORNER_LIBERTY=$library/${liberty[$corner]} CHECK_SETUP_REPORT=$work/check_setup_$corner.rpt \
    ANNOTATION_REPORT=$work/annotation_$corner.rpt \
    openroad -no_init -exit "$root/flow/orfs/corner_timing.tcl" > "$log" 2>&1 \
    || { tail -n 20 "$log" >&2; fail "timing at the $corner corner failed, see $log"; }

  number='-?[0-9]+([.][0-9]+)?'
  grep -Eq "^group_slack clk setup setup $number " "$log" || fail "no setup slack of clk in $log"
  grep -Eq "^group_slack clk hold hold $number " "$log" || fail "no hold slack of clk in $log"
  awk -v corner="$corner" '/^group_slack / {
    printf "%s corner, %s %s (%s): %s ns at %s\n", corner, $2, $3, $4, $5, $6
  }' "$log"
  worst[$corner]=$(awk -v pattern="^$number\$" '
    /^group_slack / {
      if ($5 !~ pattern) { bad = 1; exit }
      if (!seen || $5 + 0 < least) least = $5 + 0
      seen = 1
    }
    END { if (bad || !seen) exit 1; printf "%.4f\n", least }
  ' "$log") || fail "unreadable slack in $log"

  awk -v corner="$corner" '/^input_window / {
    printf "%s corner, %s %s at the CLK pin: %s ns\n", corner, $2, $3, $4
  }' "$log"
  [[ $(grep -c '^input_window ' "$log") == 4 ]] || fail "no input window of en and rst_n in $log"

  electrical[$corner]=$(sed -n 's/^electrical_violations \([0-9][0-9]*\)$/\1/p' "$log")
  [[ ${electrical[$corner]} =~ ^[0-9]+$ ]] || fail "no electrical rule count in $log"
done

# ROUTING AND ANTENNA RULES
routed=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ $routed =~ ^[0-9]+$ ]] || fail "no final violation count in $logs/5_2_route.log"
[[ -f $reports/5_route_drc.rpt ]] || fail "the router wrote no DRC report"
listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
if (( listed > routed )); then
  routed=$listed
fi

antenna_log=$work/antenna.log
openroad -no_init -exit "$root/flow/orfs/antenna_check.tcl" > "$antenna_log" 2>&1 \
  || { tail -n 20 "$antenna_log" >&2; fail "check_antennas failed, see $antenna_log"; }
antenna=$(sed -n 's/^antenna_violations \([0-9][0-9]*\)$/\1/p' "$antenna_log")
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna count in $antenna_log"

echo "routing violations (detailed router, final): $routed"
echo "antenna violations (check_antennas, nets): $antenna"
echo "electrical rule violations (slew, capacitance): ${electrical[slow]} slow, ${electrical[fast]} fast"

# FIGURES
echo "slack_slow_ns = ${worst[slow]}"
echo "slack_fast_ns = ${worst[fast]}"
echo "violations = $(( routed + antenna + electrical[slow] + electrical[fast] ))"
