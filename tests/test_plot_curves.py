"""Datasheet curve script."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import plot_curves  # noqa: E402


def write_wrdata(path, scale, *vectors):
    with open(path, "w") as handle:
        for index, x in enumerate(scale):
            handle.write(" ".join(f"{x:.10e} {vector[index]:.10e}" for vector in vectors) + "\n")


def test_reads_two_vectors(tmp_path):
    print("reading a known two-vector file")
    path = tmp_path / "known.dat"
    write_wrdata(path, [1.0, 2.0, 3.0], [10.0, 20.0, 30.0], [-1.0, -2.0, -4.0])
    scale, (first, second) = plot_curves.read_wrdata(str(path), 2)
    assert scale == [1.0, 2.0, 3.0]
    assert first == [10.0, 20.0, 30.0]
    assert second == [-1.0, -2.0, -4.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(plot_curves.CurveError, match="no such file"):
        plot_curves.read_wrdata(str(tmp_path / "absent.dat"), 1)


@pytest.mark.parametrize("text, count, message", [
    ("1 2\n2 x\n", 1, "not a number"),
    ("1 2\n2 3 4\n", 1, "columns"),
    ("1 2 1 3\n2 3 3 4\n", 2, "different scales"),
    ("1 2\n", 1, "fewer than two"),
    ("2 2\n1 3\n", 1, "not rising"),
    ("1 2\n2 nan\n", 1, "finite"),
])
def test_garbled_file_fails(tmp_path, text, count, message):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(plot_curves.CurveError, match=message):
        plot_curves.read_wrdata(str(path), count)


def test_crossing_interpolates_rise_only():
    print("finding a rising edge after a fall")
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [1.0, 0.0, 0.0, 0.0, 1.0, 1.0]
    # the fall at 1 is no rise, the rise from 3 to 4 crosses 0.25 a quarter of the way
    assert plot_curves.first_crossing(times, values, 0.25, 0.0) == pytest.approx(3.25)
    assert plot_curves.first_crossing(times, values, 0.75, 0.0) == pytest.approx(3.75)


def test_crossing_missing_fails():
    with pytest.raises(plot_curves.CurveError, match="no rise"):
        plot_curves.first_crossing([0.0, 1.0, 2.0], [1.0, 0.5, 0.0], 0.5, 0.0)


def make_runs(root):
    frequency = [0.1e9 * step for step in range(1, 401)]
    noise_frequency = [10e9 + 0.1e9 * step for step in range(61)]
    for corner in plot_curves.CORNERS:
        folder = root / "rf" / corner
        folder.mkdir(parents=True)
        write_wrdata(folder / "rf_sparameters.dat", frequency, [15.0] * 400, [-12.0] * 400,
                     [-10.0] * 400, [1.1] * 400)
        write_wrdata(folder / "rf_noise.dat", noise_frequency, [2.0] * 61)
    time = [1e-9 * step for step in range(3000)]
    done = [1.0 if t > 1.6e-6 else 0.0 for t in time]
    enable = [0.0 if t < 0.5e-6 or 2.0e-6 < t < 2.3e-6 else 1.0 for t in time]
    code = [256.0 if t < 1.6e-6 else 254.0 for t in time]
    current = [5e-3] * 3000
    folder = root / "system" / "tt"
    folder.mkdir(parents=True)
    write_wrdata(folder / "system_trace.dat", time, current, code, done, enable)


def test_plots_from_runs(tmp_path):
    print("plotting synthetic runs")
    make_runs(tmp_path)
    out = tmp_path / "doc"
    out.mkdir()
    status = plot_curves.main(["--rf", str(tmp_path / "rf"), "--system", str(tmp_path / "system"),
                               "--out", str(out)])
    assert status == 0
    for name in ["rf_curves.png", "calibration_trace.png", "wake_current.png"]:
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_narrow_noise_run_fails(tmp_path):
    make_runs(tmp_path)
    write_wrdata(tmp_path / "rf" / "ss_hot" / "rf_noise.dat", [12e9, 13e9, 14e9], [2.0, 2.1, 2.2])
    status = plot_curves.main(["--rf", str(tmp_path / "rf"), "--system", str(tmp_path / "system"),
                               "--out", str(tmp_path)])
    assert status == 1


def test_missing_corner_fails(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "rf" / "ff_cold" / "rf_sparameters.dat").unlink()
    status = plot_curves.main(["--rf", str(tmp_path / "rf"), "--system", str(tmp_path / "system"),
                               "--out", str(tmp_path)])
    assert status == 1


def test_corner_folder_with_parameters(tmp_path):
    (tmp_path / "tt_noise_from_10G").mkdir()
    (tmp_path / "ss_hot").mkdir()
    assert plot_curves.corner_folder(str(tmp_path), "tt").endswith("tt_noise_from_10G")
    assert plot_curves.corner_folder(str(tmp_path), "ss_hot").endswith("ss_hot")


def test_two_corner_folders_fail(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt_noise_from_10G").mkdir()
    with pytest.raises(plot_curves.CurveError, match="2 run folders"):
        plot_curves.corner_folder(str(tmp_path), "tt")
