#!/usr/bin/env bash
# Build the logic simulation images

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
build="$root/build/rtl"
mkdir -p "$build"

sources=(
  "$root/rtl/cal_logic.sv"
  "$root/rtl/cal_clock_gate.sv"
  "$root/rtl/cal_sync.sv"
  "$root/rtl/cal_reset_sync.sv"
)

# Lint the synthesisable sources
echo "linting cal_logic"
verilator --lint-only -Wall --top-module cal_logic "${sources[@]}"

# Compile the d_cosim image
echo "compiling $build/cal_logic_cosim.vvp"
iverilog -g2012 -s cal_logic_cosim -o "$build/cal_logic_cosim.vvp" \
  "$root/rtl/cal_logic_cosim.sv" "${sources[@]}"

echo "built $build/cal_logic_cosim.vvp"

# Synthesise to the kit's cells at the typical corner
cells="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell"
echo "synthesising cal_logic with yosys"
yosys -q -l "$build/cal_logic_synth.log" -c "$root/scripts/synth_logic.tcl" || {
  tail -n 20 "$build/cal_logic_synth.log"
  echo "synthesis failed"
  exit 1
}
grep -E "cells$|Chip area" "$build/cal_logic_synth.stat"

# Write the SPICE subcircuit in the kit's port order
python3 "$root/scripts/verilog_to_spice.py" "$build/cal_logic_synth.v" \
  --cells "$cells/spice/sg13g2_stdcell.spice" \
  --liberty "$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
  --out "$build/cal_logic.sp" --nets "$build/cal_logic_nets.inc"
