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
