"""Datasheet curves."""

import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}


class CurveError(Exception):
    pass


def read_wrdata(path, count):
    """Read an ngspice wrdata file of count vectors on one scale."""
    if not os.path.isfile(path):
        raise CurveError(f"no such file: {path}")
    scale = []
    vectors = [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise CurveError(f"{path}:{number}: {len(fields)} columns, expected {2 * count}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise CurveError(f"{path}:{number}: not a number")
            if not all(math.isfinite(value) for value in values):
                raise CurveError(f"{path}:{number}: not a finite number")
            if any(values[2 * index] != values[0] for index in range(count)):
                raise CurveError(f"{path}:{number}: vectors on different scales")
            scale.append(values[0])
            for index in range(count):
                vectors[index].append(values[2 * index + 1])
    if len(scale) < 2:
        raise CurveError(f"{path}: fewer than two points")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise CurveError(f"{path}: scale not rising")
    return scale, vectors


def corner_folder(folder, corner):
    """The one run folder of a corner, named as the corner or with the run's parameters after it."""
    if not os.path.isdir(folder):
        raise CurveError(f"no such folder: {folder}")
    names = [name for name in os.listdir(folder) if name == corner or name.startswith(corner + "_")]
    if len(names) != 1:
        raise CurveError(f"{folder}: {len(names)} run folders of {corner}, expected one")
    return os.path.join(folder, names[0])


def first_crossing(times, values, level, after):
    """Time at which values first rise through level after a given time, interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise CurveError(f"no rise through {level} after {after}")


def in_window(scale, values, low, high):
    pairs = [(x, y) for x, y in zip(scale, values) if low <= x <= high]
    if len(pairs) < 2:
        raise CurveError(f"fewer than two points from {low} to {high}")
    return [x for x, _ in pairs], [y for _, y in pairs]


# Plot S21, S11 and noise figure at the four corners
def plot_rf(folder, out):
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4))
    for corner in CORNERS:
        print(f"reading rf curves at {corner}")
        run = corner_folder(folder, corner)
        frequency, (s21, s11, _, _) = read_wrdata(os.path.join(run, "rf_sparameters.dat"), 4)
        noise_frequency, (nf,) = read_wrdata(os.path.join(run, "rf_noise.dat"), 1)
        if noise_frequency[0] > 10.05e9 or noise_frequency[-1] < 15.95e9:
            raise CurveError(f"{corner}: noise run does not span 10 to 16 GHz")
        colour = COLOURS[corner]
        x, y = in_window(frequency, s21, 10e9, 16e9)
        axes[0].plot([f / 1e9 for f in x], y, color=colour, label=corner)
        x, y = in_window(frequency, s11, 10e9, 16e9)
        axes[1].plot([f / 1e9 for f in x], y, color=colour, label=corner)
        axes[2].plot([f / 1e9 for f in noise_frequency], nf, color=colour, label=corner)
    limits = [("S21 (dB)", 12, "at least"), ("S11 (dB)", -7, "at most"), ("noise figure (dB)", 4.0, "at most")]
    for axis, (label, limit, _) in zip(axes, limits):
        axis.axvspan(12, 14, color="0.92")
        axis.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"wrote {out}")


# Plot the calibration trace and a wake-up at one corner
def plot_system(folder, corner, out_calibration, out_wake):
    print(f"reading system trace at {corner}")
    run = corner_folder(folder, corner)
    time, (ic_pair, code, done, enable) = read_wrdata(os.path.join(run, "system_trace.dat"), 4)
    t_done = first_crossing(time, done, 0.5, 0.0)
    t_start = max(0.0, first_crossing(time, enable, 0.5, 0.0) - 100e-9)

    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    x, y = in_window(time, code, t_start, t_done + 100e-9)
    axes[0].plot([t * 1e6 for t in x], y, color="black")
    axes[0].set_ylabel("code")
    x, y = in_window(time, ic_pair, t_start, t_done + 100e-9)
    axes[1].plot([t * 1e6 for t in x], [i * 1e3 for i in y], color="tab:blue")
    axes[1].axhline(5.0, color="0.5", linestyle="--", linewidth=0.8)
    axes[1].set_ylabel("pair current (mA)")
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.axvline(t_done * 1e6, color="tab:red", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out_calibration, dpi=90)
    plt.close(figure)
    print(f"wrote {out_calibration}")

    # Take the first wake-up after calibration
    t_wake = first_crossing(time, enable, 0.5, t_done + 200e-9)
    x, y = in_window(time, ic_pair, t_wake - 20e-9, t_wake + 150e-9)
    figure, axis = plt.subplots(figsize=(7, 3))
    axis.plot([(t - t_wake) * 1e9 for t in x], [i * 1e3 for i in y], color="tab:blue")
    axis.axvline(100, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time after en rises (ns)")
    axis.set_ylabel("pair current (mA)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out_wake, dpi=90)
    plt.close(figure)
    print(f"wrote {out_wake}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the datasheet curves from run folders")
    parser.add_argument("--rf", required=True, help="rf bench folder with one subfolder a corner")
    parser.add_argument("--system", required=True, help="system bench folder with one subfolder a corner")
    parser.add_argument("--corner", default="tt", help="corner of the system traces")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        plot_rf(args.rf, os.path.join(args.out, "rf_curves.png"))
        plot_system(args.system, args.corner, os.path.join(args.out, "calibration_trace.png"),
                    os.path.join(args.out, "wake_current.png"))
    except CurveError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
