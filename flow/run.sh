#!/bin/bash
# pll_ctrl through the stock OpenROAD flow on sky130hd, then its routing and timing figures
set -euo pipefail

root=$(pwd)
work=$root/build/flow
platform=sky130hd
results=$work/results/$platform/pll_ctrl/base
reports=$work/reports/$platform/pll_ctrl/base
logs=$work/logs/$platform/pll_ctrl/base

rm -rf "$work"
mkdir -p "$work"

# flow, two threads
export TMPDIR=/tmp
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "flow failed" >&2
  exit 1
fi

# Reads one number, or stops the run
figure() {
  local name=$1 value=$2
  if ! [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]]; then
    echo "unreadable $name: '$value'" >&2
    exit 1
  fi
  echo "$value"
}

# Routing and antenna violations
route_log=$logs/5_2_route.log
[ -f "$route_log" ] || { echo "missing $route_log" >&2; exit 1; }
drc=$(figure route_drc_violations \
  "$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -1)")
antenna=$(figure antenna_violations \
  "$(sed -n 's/.*ANT-0002\].*Found \([0-9]*\) net violations.*/\1/p' "$route_log" | tail -1)")
echo "route_drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "route_violations = $((drc + antenna))"

# Timing, one corner at a time
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A corner_liberty=(
  [slow]=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
  [fast]=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
)
for corner in slow fast; do
  log=$work/timing_$corner.log
  if ! TIMING_LIBERTY=${corner_liberty[$corner]} TIMING_ODB=$results/6_final.odb \
      TIMING_SPEF=$results/6_final.spef TIMING_SDC=$root/flow/pll_ctrl.sdc \
      openroad -exit -no_init -no_splash -threads 1 "$root/flow/timing.tcl" > "$log" 2>&1; then
    tail -20 "$log"
    echo "timing failed at $corner" >&2
    exit 1
  fi
  setup=$(figure "setup at $corner" "$(sed -n 's/^setup_slack_ns = //p' "$log")")
  hold=$(figure "hold at $corner" "$(sed -n 's/^hold_slack_ns = //p' "$log")")
  echo "setup_${corner}_ns = $setup"
  echo "hold_${corner}_ns = $hold"
  slack=$(awk -v s="$setup" -v h="$hold" 'BEGIN { print (s < h ? s : h) }')
  echo "slack_${corner}_ns = $slack"
done

# Logic cells and their area, without fill, tap and antenna cells
usage=$logs/6_report.log
[ -f "$usage" ] || { echo "missing $usage" >&2; exit 1; }
cells=$(awk '/Cell type report/ { found = 1; next }
  found && /^ *Total/ { print count, area; exit }
  found && !/Fill cell|Tap cell|Antenna cell/ && NF >= 3 { count += $(NF - 1); area += $NF }' "$usage")
count=$(figure cell_count "${cells% *}")
area=$(figure cell_area "${cells#* }")
echo "cell_count = $count"
echo "cell_area_um2 = $area"

die=$(python3 -c "import json, sys; print(json.load(open(sys.argv[1]))['finish__design__die__area'])" \
  "$logs/6_report.json") || { echo "missing die area" >&2; exit 1; }
die=$(figure die_area "$die")
echo "die_area_um2 = $die"

# The flow's power estimate at the slow corner, with its default switching activity
report=$reports/6_finish.rpt
[ -f "$report" ] || { echo "missing $report" >&2; exit 1; }
watts=$(awk '/finish report_power/ { section = 1 } section && /^Corner: slow/ { found = 1 }
  found && /^Total/ { print $5; exit }' "$report")
watts=$(figure logic_power "$watts")
milliwatts=$(awk -v w="$watts" 'BEGIN { printf "%.3f", w * 1000 }')
echo "logic_power_mw = $milliwatts"
