#!/usr/bin/env bash
# Calibration logic bench

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
build="$root/build/rtl"
cells="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
log="$build/cal_logic_tb.log"
mkdir -p "$build"

# Compile the bench with the kit's clock-gate model
echo "compiling cal_logic_tb"
iverilog -g2012 -o "$build/cal_logic_tb.vvp" \
  "$root/tests/logic/cal_logic_tb.sv" \
  "$root/rtl/cal_logic.sv" \
  "$root/rtl/cal_clock_gate.sv" \
  "$root/rtl/cal_sync.sv" \
  "$root/rtl/cal_reset_sync.sv" \
  -l "$cells/sg13g2_stdcell.v" \
  -l "$cells/sg13g2_udp.v" \
  2> "$build/cal_logic_tb.compile.log" || {
    cat "$build/cal_logic_tb.compile.log"
    echo "compilation failed"
    exit 1
  }

# Hide the kit model's timing-path notices, show anything else
ignored=$(grep -c "sorry: ifnone with an edge-sensitive path" "$build/cal_logic_tb.compile.log" || true)
grep -v "sorry: ifnone with an edge-sensitive path" "$build/cal_logic_tb.compile.log" || true
echo "ignored $ignored specify-path notices from the kit cell model"

# Run the bench
echo "running cal_logic_tb"
status=0
vvp -n "$build/cal_logic_tb.vvp" | tee "$log" || status=$?
if [ "$status" -ne 0 ]; then
  echo "vvp exited with status $status"
  exit 1
fi

# Insist on the three figure lines
for figure in failures checks reset_unknowns; do
  if ! grep -Eq "^$figure = [0-9]+$" "$log"; then
    echo "figure line '$figure = N' missing"
    exit 1
  fi
done
echo "figures read from $log"
