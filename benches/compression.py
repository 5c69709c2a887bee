#!/usr/bin/env python3
"""Dewbeam compression bench"""

import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import lna_fit  # noqa: E402
import model_bench  # noqa: E402
import spice_batch  # noqa: E402
from lna_fit import FitError  # noqa: E402

# One 13 GHz tone a run, each level on the same calibrated bias
# 40 ns settles the bias shift that the drive causes (the gain over 40 to 45 ns and 45 to 50 ns
# differed by 6e-6 dB at -10 dBm, tt), and 1 ps steps left it within 0.002 dB of 1 ps steps
# with reltol 1e-6.
INPUT_DBM = [-40.0, -25.0, -20.0, -17.0, -14.0, -11.0, -8.0]
FREQUENCY = 13e9
STEP = 1e-12
SETTLE = 40e-9
SPAN = 10e-9


def tone_ports(input_dbm):
    """A tone of the given available power into rfin through 50 ohm, and a 50 ohm load."""
    amplitude = lna_fit.source_amplitude(input_dbm)
    return (f"vtone source 0 dc 0 sin(0 {amplitude:.6e} {FREQUENCY:.6e} 0 0 0)\n"
            f"rsource source rfin 50\nrload rfout 0 50")


def output_dbm(time_points, output):
    """Power into the 50 ohm load at the tone's frequency over the last span."""
    grid = SETTLE + np.arange(int(round(SPAN / STEP))) * STEP
    (amplitude,) = lna_fit.tone_amplitudes(grid, lna_fit.resample(time_points, output, grid), (FREQUENCY,))
    return lna_fit.amplitude_dbm(amplitude)


def main():
    folder = Path(spice_batch.environment("SIGNOFF_DIR"))
    header = spice_batch.environment("SIGNOFF_HEADER")
    netlist = spice_batch.environment("SIGNOFF_NETLIST")
    corner = spice_batch.environment("SIGNOFF_CORNER")

    # find the calibrated bias
    print(f"compression bench at {corner}: calibration search")
    search, _ = model_bench.run_search(folder, header, netlist)
    path, _ = model_bench.rf_path((ROOT / "cells" / "dewbeam.sp").read_text())
    op, _ = model_bench.run_rf_path(folder, header, netlist, path, search)
    print(f"  code {search['search_code']:.0f}, pair current {1e3 * op['rf_ic']:.4f} mA, "
          f"S21 at 13 GHz {op['s21_db']:.3f} dB")

    # drive the RF path with one tone at each level
    outputs = []
    for level in INPUT_DBM:
        name = f"tone_{level:+.0f}"
        control = f"tran {STEP:g} {SETTLE + SPAN:g} {SETTLE - 10 * STEP:g} {STEP:g}\nwrdata {name}.txt v(rfout)"
        deck = model_bench.rf_path_deck(header, netlist, path, control, f"{op['dac_current']:.9e}", tone_ports(level))
        spice_batch.run(folder, name, deck)
        time_points, (output,) = lna_fit.read_columns(folder / f"{name}.txt", 1)
        outputs.append(output_dbm(time_points, output))
        print(f"  {level:6.1f} dBm in: {outputs[-1]:7.3f} dBm out, gain {outputs[-1] - level:.3f} dB")

    # report
    point = lna_fit.compression_point(INPUT_DBM, outputs)
    if point is None:
        raise FitError(f"the gain fell less than 1 dB up to {INPUT_DBM[-1]:g} dBm")
    (folder / "compression.json").write_text(json.dumps({
        "corner": corner, "s21_db": op["s21_db"], "input_dbm": INPUT_DBM, "output_dbm": outputs,
        "p1db_in_dbm": point[0], "p1db_out_dbm": point[1]}, indent=1) + "\n")
    print(f"CPU seconds: {spice_batch.child_seconds():.1f} in simulations, {time.process_time():.1f} in Python")
    print(f"gain_small_db = {outputs[0] - INPUT_DBM[0]:.4f}")
    print(f"p1db_in_dbm = {point[0]:.3f}")
    print(f"p1db_out_dbm = {point[1]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice_batch.BatchError, FitError, OSError) as problem:
        print(f"compression bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
