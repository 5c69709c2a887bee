#!/usr/bin/env bash
# Calibration logic through the stock flow

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="${SIGNOFF_DIR:-$root/build/flow/run}/orfs"
config="$root/flow/config.mk"
final="$work/final"

# Start from an empty work folder, since benches share no results
rm -rf "$work"
mkdir -p "$work" "$final"
cd "$work"

orfs() {
  make -f "$flow_home/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=1 "$@"
}

# Run the flow to the finished design
echo "running the flow in $work"
if ! orfs finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "the flow failed, see $work/flow.log"
  exit 1
fi
echo "flow finished"

results="$work/results/ihp-sg13g2/cal_logic/base"
for file in 6_final.odb 6_final.spef; do
  if [ ! -s "$results/$file" ]; then
    echo "missing $results/$file"
    exit 1
  fi
done

# Time the routed design at each corner in its own session
for corner in slow fast; do
  variable="$(echo "$corner" | tr a-z A-Z)_LIB_FILES"
  liberty="$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")"
  if [ -z "$liberty" ] || [ ! -f "$liberty" ]; then
    echo "no Liberty file for the $corner corner"
    exit 1
  fi
  echo "timing the $corner corner"
  FLOW_LIBERTY="$liberty" FLOW_RESULTS="$results" FLOW_SDC="$root/flow/constraint.sdc" FLOW_CORNER="$corner" \
    openroad -no_splash -threads 1 -exit "$root/flow/corner_timing.tcl" > "$final/timing_$corner.rpt" 2>&1 || {
      tail -n 20 "$final/timing_$corner.rpt"
      echo "timing failed at the $corner corner"
      exit 1
    }
done

# Check antennas and count cells on the routed design
echo "checking the routed layout"
FLOW_RESULTS="$results" openroad -no_splash -threads 1 -exit "$root/flow/layout_checks.tcl" \
  > "$final/layout.rpt" 2>&1 || {
    tail -n 20 "$final/layout.rpt"
    echo "layout checks failed"
    exit 1
  }

# Print the figures
python3 "$root/flow/read_reports.py" "$work"

# Report the CPU time of the shell (first line) and of every program it ran (second line)
echo "CPU time, user and system:"
times
