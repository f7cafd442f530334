#!/usr/bin/env bash
# bafsc_cal place and route

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$run/results/ihp-sg13g2/bafsc_cal/base
reports=$run/reports/ihp-sg13g2/bafsc_cal/base

# Keep abc's temporary paths short and its terminal known, or it can hang
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# Keep the settings that KLayout and Qt write out of the user's home
export HOME=$run/home

fail() {
  echo "Error: $*"
  exit 1
}

# Start from an empty run folder
rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects" "$run/home"
mkdir -p "$run/home"
cd "$run"

# Run the stock flow from synthesis to the final report
echo "flow: synthesis to routing and extraction (log in $run/flow.log)"
TIMEFORMAT='%R %U %S'
{ time make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
    NUM_CORES=2 finish > "$run/flow.log" 2>&1; } 2> "$run/flow.time" \
  || fail "the flow stopped, see $run/flow.log"
for file in 6_final.odb 6_final.spef; do
  [[ -s $results/$file ]] || fail "the flow left no $file"
done

# Time each corner on its own
: > "$run/figures.txt"
for corner in slow fast; do
  echo "sta: $corner corner (log in $run/sta_$corner.log)"
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  REPORT_CORNER=$corner REPORT_LIB=$liberty REPORT_SDC=$root/flow/constraint.sdc \
    RESULTS_DIR=$results REPORTS_DIR=$reports \
    openroad -no_init -no_splash -exit "$root/flow/report_corner.tcl" > "$run/sta_$corner.log" 2>&1 \
    || fail "timing at the $corner corner stopped, see $run/sta_$corner.log"
  grep -E '^[a-z0-9_]+ = ' "$run/sta_$corner.log" >> "$run/figures.txt" || true
done
read -r wall user system < "$run/flow.time"
awk -v user="$user" -v kernel="$system" 'BEGIN { print "cpu_s = " user + kernel }' >> "$run/figures.txt"
echo "wall_s = $wall" >> "$run/figures.txt"

# Check every figure and take the worse corner and the total count
# A slack of 1e30 means that no path was timed.
awk -F' = ' '
  { value[$1] = $2; print }
  END {
    split("setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns " \
          "drc_violations antenna_violations unrouted_nets cpu_s", names, " ")
    for (i in names) {
      name = names[i]
      if (!(name in value) || value[name] !~ /^-?[0-9.]+$/ || value[name] + 0 > 1e6) {
        print "Error: figure " name " is missing or unreadable"
        exit 1
      }
    }
    setup = value["setup_slack_slow_ns"] < value["setup_slack_fast_ns"] ? value["setup_slack_slow_ns"] : value["setup_slack_fast_ns"]
    hold = value["hold_slack_slow_ns"] < value["hold_slack_fast_ns"] ? value["hold_slack_slow_ns"] : value["hold_slack_fast_ns"]
    print "setup_slack_ns = " setup
    print "hold_slack_ns = " hold
    print "violations = " value["drc_violations"] + value["antenna_violations"] + value["unrouted_nets"]
  }' "$run/figures.txt"
