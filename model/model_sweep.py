#!/usr/bin/env python3
"""Dewbeam model sweeps"""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lna_fit  # noqa: E402
import model_bench  # noqa: E402
from lna_fit import FitError  # noqa: E402
from model_bench import BenchError  # noqa: E402

COMPRESSION_DBM = np.arange(-40.0, 6.5, 1.0)
COMPRESSION_SETTLE = 40e-9
COMPRESSION_SPAN = 10e-9
IIP3_DBM = np.arange(-50.0, -9.0, 5.0)
BAND = (12e9, 14e9)


def corner_folders(out, wanted):
    found = sorted(path.parent for path in (out / "spec" / "model").glob("*/dewbeam_lna_params.sp"))
    if wanted:
        missing = [name for name in wanted if name not in {path.name for path in found}]
        if missing:
            raise BenchError(f"no parameter file of {', '.join(missing)} under {out}")
        found = [path for path in found if path.name in wanted]
    if not found:
        raise BenchError(f"no parameter file under {out / 'spec' / 'model'}; run the model bench first")
    return found


def transistor_compression(out, corner):
    """Input powers and output powers of the compression bench's run at one corner."""
    path = out / "spec" / "compression" / corner / "compression.json"
    try:
        record = json.loads(path.read_text())
        levels, outputs = np.array(record["input_dbm"], float), np.array(record["output_dbm"], float)
        point = float(record["p1db_in_dbm"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no compression record of {corner} in {path}: {error}") from None
    if len(levels) < 2 or len(levels) != len(outputs) or not np.all(np.isfinite(outputs)):
        raise BenchError(f"{path}: the powers do not pair up")
    return levels, outputs, point


def vdd_of(card):
    for line in (card.parent / "header.spice").read_text().splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise BenchError(f"no vdd in {card.parent / 'header.spice'}")


def gain_sweep(work, osdi, card, vdd, source):
    """Model S-parameters over 0.1 to 40 GHz against the transistors' of the same run."""
    (frequency, s11, s21, _, s22), _ = model_bench.model_s_parameters(work, osdi, card, vdd, "gain")
    transistor_frequency, (t11, t21, _, t22) = lna_fit.read_columns(source / "transistor_s.txt", 4, True)
    if len(transistor_frequency) != len(frequency) or np.max(np.abs(transistor_frequency - frequency)) > 1:
        raise BenchError("the model and transistor S-parameters are on different grids")
    model_db, transistor_db = 20 * np.log10(np.abs(s21)), 20 * np.log10(np.abs(t21))
    rows = ["frequency_ghz,model_s21_db,transistor_s21_db,model_s11_db,transistor_s11_db,model_s22_db,transistor_s22_db"]
    for k in range(len(frequency)):
        rows.append(",".join(f"{value:.4f}" for value in (
            frequency[k] / 1e9, model_db[k], transistor_db[k], 20 * np.log10(abs(s11[k])),
            20 * np.log10(abs(t11[k])), 20 * np.log10(abs(s22[k])), 20 * np.log10(abs(t22[k])))))
    (work / "gain.csv").write_text("\n".join(rows) + "\n")
    band = (frequency >= BAND[0] - 1e6) & (frequency <= BAND[1] + 1e6)
    return {
        "s21_13g_db": lna_fit.s21_db_at(frequency, s21, 13e9),
        "s21_band_min_db": float(model_db[band].min()),
        "s11_band_max_db": float(20 * np.log10(np.abs(s11[band])).max()),
        "s21_band_error_db": float(np.max(np.abs(model_db[band] - transistor_db[band]))),
        "s21_error_db": float(np.max(np.abs(model_db - transistor_db))),
        "s21_error_at_ghz": float(frequency[np.argmax(np.abs(model_db - transistor_db))] / 1e9),
        "s21_peak_db": float(model_db.max()),
        "s21_peak_ghz": float(frequency[np.argmax(model_db)] / 1e9),
    }


def compression_sweep(work, osdi, card, vdd):
    """Output at 13 GHz against the available input power of one tone."""
    rows, outputs = ["input_dbm,output_dbm,gain_db"], []
    for power in COMPRESSION_DBM:
        grid, output, _ = model_bench.model_tones(work, osdi, card, vdd, (13e9,), power, f"tone_{power:+.0f}",
                                                  COMPRESSION_SETTLE, COMPRESSION_SPAN)
        (amplitude,) = lna_fit.tone_amplitudes(grid, output, (13e9,))
        outputs.append(lna_fit.amplitude_dbm(amplitude))
        rows.append(f"{power:.1f},{outputs[-1]:.4f},{outputs[-1] - power:.4f}")
    (work / "compression.csv").write_text("\n".join(rows) + "\n")
    outputs = np.array(outputs)
    gain = outputs - COMPRESSION_DBM
    point = lna_fit.compression_point(COMPRESSION_DBM, outputs)
    return {"gain_low_db": float(gain[0]), "gain_max_db": float(gain.max()), "gain_least_db": float(gain.min()),
            "gain_least_dbm": float(COMPRESSION_DBM[np.argmin(gain)]),
            "gain_top_db": float(gain[-1]), "p1db_in_dbm": None if point is None else point[0],
            "p1db_out_dbm": None if point is None else point[1], "output_dbm": outputs}


def iip3_sweep(work, osdi, card, vdd):
    """IIP3 of each product against the available power of each tone."""
    rows, results = ["tone_dbm,iip3_lower_dbm,iip3_upper_dbm,fundamental_dbm"], []
    for power in IIP3_DBM:
        grid, output, _ = model_bench.model_tones(work, osdi, card, vdd, (model_bench.TONE_LOW, model_bench.TONE_HIGH),
                                                  power, f"two_tone_{power:+.0f}")
        _, each, fundamental = lna_fit.iip3_dbm(grid, output, model_bench.TONE_LOW, model_bench.TONE_HIGH, power)
        rows.append(f"{power:.1f},{each[0]:.3f},{each[1]:.3f},{fundamental:.3f}")
        results.append((power, *each))
    (work / "iip3.csv").write_text("\n".join(rows) + "\n")
    return results


def p1db_text(compression):
    """The model's input P1dB for a table."""
    return "not reached" if compression["p1db_in_dbm"] is None else f"{compression['p1db_in_dbm']:.2f}"


def main():
    parser = argparse.ArgumentParser(description="Model sweeps from the parameter files of a model bench run")
    parser.add_argument("out", type=Path, help="the --out folder of signoff sim ... model")
    parser.add_argument("--corner", action="append", default=[], help="only this corner (repeatable)")
    parser.add_argument("--transistors", type=Path, help="the --out folder of the compression bench's run")
    args = parser.parse_args()

    started = time.process_time()
    folders = corner_folders(args.out.resolve(), args.corner)
    sweep = args.out.resolve() / "sweep"
    sweep.mkdir(parents=True, exist_ok=True)
    osdi = model_bench.compile_model(sweep)
    summary = {}
    for folder in folders:
        corner = folder.name
        work = sweep / corner
        work.mkdir(exist_ok=True)
        card = folder / "dewbeam_lna_params.sp"
        vdd = vdd_of(card)
        print(f"== {corner}: gain over 0.1 to 40 GHz")
        gain = gain_sweep(work, osdi, card, vdd, folder)
        print(f"   S21 {gain['s21_13g_db']:.3f} dB at 13 GHz, least {gain['s21_band_min_db']:.3f} dB over 12 to 14 GHz, "
              f"largest S11 {gain['s11_band_max_db']:.2f} dB, peak {gain['s21_peak_db']:.2f} dB at {gain['s21_peak_ghz']:.1f} GHz")
        print(f"   model less transistors: at most {gain['s21_band_error_db']:.3f} dB over the band, "
              f"{gain['s21_error_db']:.3f} dB over 0.1 to 40 GHz (at {gain['s21_error_at_ghz']:.1f} GHz)")
        print(f"== {corner}: compression at 13 GHz, {COMPRESSION_DBM[0]:.0f} to {COMPRESSION_DBM[-1]:.0f} dBm")
        compression = compression_sweep(work, osdi, card, vdd)
        if compression["p1db_in_dbm"] is None:
            print(f"   gain never fell 1 dB up to {COMPRESSION_DBM[-1]:.0f} dBm: least {compression['gain_least_db']:.2f} dB "
                  f"at {compression['gain_least_dbm']:.0f} dBm, {compression['gain_top_db']:.2f} dB at the top")
        else:
            print(f"   input P1dB {compression['p1db_in_dbm']:.2f} dBm, output P1dB {compression['p1db_out_dbm']:.2f} dBm, "
                  f"gain {compression['gain_low_db']:.2f} dB at {COMPRESSION_DBM[0]:.0f} dBm, largest {compression['gain_max_db']:.2f} dB")
        print(f"== {corner}: IIP3 against tone power, {IIP3_DBM[0]:.0f} to {IIP3_DBM[-1]:.0f} dBm")
        iip3 = iip3_sweep(work, osdi, card, vdd)
        for power, lower, upper in iip3:
            print(f"   {power:6.1f} dBm tones: IIP3 {lower:7.2f} dBm lower, {upper:7.2f} dBm upper")
        if args.transistors:
            levels, outputs, point = transistor_compression(args.transistors.resolve(), corner)
            model_gain = np.interp(levels, COMPRESSION_DBM, compression["output_dbm"]) - levels
            compression["transistors"] = [(level, out - level, model) for level, out, model
                                          in zip(levels, outputs, model_gain)]
            compression["transistor_p1db_in_dbm"] = point
            for level, transistor_gain, model in compression["transistors"]:
                print(f"   {level:6.1f} dBm: gain {transistor_gain:.3f} dB on transistors, {model:.3f} dB on the model")
        summary[corner] = (gain, compression, iip3)

    lines = ["# Model sweeps", "",
             "Written by model/model_sweep.py (make model-sweep) from the model's parameter files under "
             f"{args.out}, one model bench run at each corner; figures of the Verilog-A model, except the "
             "transistor S21 that the band error is taken against (the RF path with the drawn core, extracted).", "",
             "| Corner | S21 at 13 GHz (dB) | Least S21, 12 to 14 GHz (dB) | Model less transistors, band (dB) | "
             "Input P1dB (dBm) | Least gain, -40 to 6 dBm (dB) | IIP3 at -40 dBm tones (dBm) |",
             "|---|---|---|---|---|---|---|"]
    for corner, (gain, compression, iip3) in summary.items():
        at_40 = [min(lower, upper) for power, lower, upper in iip3 if power == -40.0]
        lines.append(f"| {corner} | {gain['s21_13g_db']:.2f} | {gain['s21_band_min_db']:.2f} | "
                     f"{gain['s21_band_error_db']:.3f} | {p1db_text(compression)} | {compression['gain_least_db']:.2f} | {at_40[0]:.2f} |")
    if args.transistors:
        levels = [level for level, _, _ in next(iter(summary.values()))[1]["transistors"]]
        lines += ["", "Gain at 13 GHz against the available input power, on transistors (the compression bench, "
                  f"benches/compression.toml, run into {args.transistors}) and on the model, in dB.", "",
                  "| Corner | Input P1dB, transistors (dBm) | Input P1dB, model (dBm) | "
                  + " | ".join(f"{level:g} dBm" for level in levels) + " |",
                  "|---|---|---|" + "---|" * len(levels)]
        for corner, (_, compression, _) in summary.items():
            cells = [f"{transistor:.2f} / {model:.2f}" for _, transistor, model in compression["transistors"]]
            lines.append(f"| {corner} | {compression['transistor_p1db_in_dbm']:.2f} | {p1db_text(compression)} | " + " | ".join(cells) + " |")
    (args.out / "model_sweep.md").write_text("\n".join(lines) + "\n")
    print(f"table in {args.out / 'model_sweep.md'}, curves in {sweep}/CORNER/*.csv; "
          f"{model_bench.child_seconds():.1f} CPU seconds in simulations, {time.process_time():.1f} in Python")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, OSError) as problem:
        print(f"model sweep failed: {problem}", file=sys.stderr)
        sys.exit(1)
