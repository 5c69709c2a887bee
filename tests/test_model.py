"""Amplifier model tests"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import lna_fit  # noqa: E402
import model_bench  # noqa: E402
from lna_fit import FitError  # noqa: E402

# Model values of the typical corner, rounded
VALUES = {
    "cin": 2.004e-12, "rcin": 0.055, "rchoke": 2454.0, "cchoke": 8.7e-15, "lb": 1.4e-9, "rlb": 11.435,
    "rbus_b": 0.5, "rbus_e": 0.2, "le": 92e-12, "rle": 0.7515, "lc": 0.75e-9, "rlc": 6.126, "rp": 151.3,
    "cp": 0.2e-15, "cout": 300.5e-15, "rcout": 0.055, "rout": 1483.0, "crout": 0.45e-15, "ccore": 8.005e-12,
    "rccore": 0.055, "rfeed": 54.9, "ic0": 4.995e-3, "gm": 0.1808, "re": 3.58,
    "rb": 10.7, "cpi": 89e-15, "gpi": 1.7e-4, "cmu": 8.9e-15, "cmid": 24.7e-15, "cpi2": 41e-15, "gm2": 0.0823,
    "rb2": 294.0, "cmu2": 19.3e-15, "cc": 28.7e-15, "cb": 31.6e-15, "ce": 40.3e-15, "cbe": 18.2e-15,
    "cce": 4.6e-15}


# Cubic and junction fits

def test_cubic_fit_recovers_known_coefficients():
    print("cubic fit of 1 + 2u - 3u^2 + 40u^3 about 0.5")
    x = np.linspace(0.4, 0.6, 81)
    u = x - 0.5
    y = 1 + 2 * u - 3 * u ** 2 + 40 * u ** 3
    c0, c1, c2, c3 = lna_fit.cubic_fit(x, y, 0.5, 0.05)
    assert c0 == pytest.approx(1, abs=1e-9)
    assert c1 == pytest.approx(2, rel=1e-6)
    assert c2 == pytest.approx(-3, rel=1e-6)
    assert c3 == pytest.approx(40, rel=1e-6)


def test_cubic_fit_needs_points_in_its_window():
    print("cubic fit with two points in the window")
    x = np.array([0.0, 0.01, 1.0, 2.0, 3.0, 4.0, 5.0])
    with pytest.raises(FitError):
        lna_fit.cubic_fit(x, x ** 3, 0.0, 0.02)


def test_cubic_fit_refuses_nan():
    print("cubic fit with a nan in the curve")
    x = np.linspace(-1, 1, 21)
    y = x ** 3
    y[4] = np.nan
    with pytest.raises(FitError):
        lna_fit.cubic_fit(x, y, 0.0, 1.0)


def junction_curve(slope=0.0275, saturation=1e-16, resistance=3.5, low=1e-3, high=12e-3):
    current = np.linspace(low, high, 400)
    return slope * np.log(current / saturation) + resistance * current, current


def test_series_resistance_fit_recovers_the_junction():
    print("junction fit of 27.5 mV slope behind 3.5 ohm")
    voltage, current = junction_curve()
    slope, offset, resistance = lna_fit.series_resistance_fit(voltage, current)
    assert slope == pytest.approx(0.0275, rel=1e-9)
    assert resistance == pytest.approx(3.5, rel=1e-9)
    assert offset == pytest.approx(-0.0275 * math.log(1e-16), rel=1e-9)


def test_pair_coefficients_of_an_exponential():
    print("transconductance series of an exponential behind a series resistance")
    voltage, current = junction_curve()
    pair = lna_fit.pair_coefficients(voltage, current, 5e-3)
    slope = 0.0275
    assert pair["re"] == pytest.approx(3.5, rel=1e-6)
    assert pair["ic0"] == pytest.approx(5e-3, rel=1e-4)
    assert pair["gm"] == pytest.approx(5e-3 / slope, rel=1e-3)
    assert pair["a2"] == pytest.approx(5e-3 / (2 * slope ** 2), rel=1e-2)
    assert pair["a3"] == pytest.approx(5e-3 / (6 * slope ** 3), rel=3e-2)


def test_pair_coefficients_see_a_doubled_current():
    print("a pair at twice the current has twice gm, a2 and a3")
    voltage, current = junction_curve(saturation=2e-16, high=24e-3)
    pair = lna_fit.pair_coefficients(voltage, current, 10e-3)
    assert pair["gm"] == pytest.approx(10e-3 / 0.0275, rel=1e-3)
    assert pair["a3"] == pytest.approx(10e-3 / (6 * 0.0275 ** 3), rel=3e-2)


def test_junction_fit_refuses_negative_current():
    print("junction fit of a curve with a negative current")
    voltage, current = junction_curve()
    current[10] = -1e-6
    with pytest.raises(FitError):
        lna_fit.series_resistance_fit(voltage, current)


# S21

def test_s21_from_known_complex_values():
    print("S21 of 10, 10j and their interpolation")
    frequency, (s21,) = lna_fit.read_columns(CASES / "model_s21_wrdata.txt", 1, complex_values=True)
    assert lna_fit.s21_db_at(frequency, s21, 12.5e9) == pytest.approx(20.0, abs=1e-9)
    assert lna_fit.s21_db_at(frequency, s21, 13.5e9) == pytest.approx(20.0, abs=1e-9)
    # halfway, 5 + 5j and not a magnitude of 10
    assert lna_fit.s21_db_at(frequency, s21, 13e9) == pytest.approx(20 * math.log10(math.sqrt(50)), abs=1e-9)


def test_s21_outside_the_grid_fails():
    print("S21 asked at 14 GHz of a grid that ends at 13.5 GHz")
    frequency, (s21,) = lna_fit.read_columns(CASES / "model_s21_wrdata.txt", 1, complex_values=True)
    with pytest.raises(FitError):
        lna_fit.s21_db_at(frequency, s21, 14e9)


def test_garbled_wrdata_fails():
    print("reading a wrdata file with a short row")
    with pytest.raises(FitError):
        lna_fit.read_columns(CASES / "model_garbled_wrdata.txt", 1, complex_values=True)


def test_missing_wrdata_fails(tmp_path):
    print("reading a wrdata file that is not there")
    with pytest.raises(FitError):
        lna_fit.read_columns(tmp_path / "absent.txt", 1)


# Operating point

def test_largest_shift_in_both_orders():
    print("largest node shift of 0.1 and 0.3 mV, both orders")
    search = {"b1": 0.8490, "c2": 1.8960}
    assert lna_fit.largest_shift({"b1": 0.8491, "c2": 1.8957}, search, ("b1", "c2")) == pytest.approx(3e-4)
    assert lna_fit.largest_shift({"b1": 0.8487, "c2": 1.8961}, search, ("b1", "c2")) == pytest.approx(3e-4)


def test_largest_shift_of_nan_fails():
    print("node shift with a nan voltage")
    with pytest.raises(FitError):
        lna_fit.largest_shift({"b1": float("nan")}, {"b1": 0.849}, ("b1",))


def test_secant_finds_the_dac_current():
    print("DAC current for 5 mA where the pair follows 20.7 times the DAC current less 4.1 mA")
    calls = []

    def pair_error(dac):
        calls.append(dac)
        return 20.7 * dac - 4.1e-3 - 5e-3

    dac = lna_fit.secant_root(pair_error, 0.5e-3, 0.52e-3, 1e-9)
    assert dac == pytest.approx(9.1e-3 / 20.7, rel=1e-6)
    assert len(calls) <= 4


def test_secant_on_a_curve_in_either_direction():
    print("root of an exponential from above and from below")
    for first, second in ((0.2, 0.3), (0.9, 0.8)):
        assert lna_fit.secant_root(lambda x: math.exp(4 * x) - math.e, first, second, 1e-12) == pytest.approx(0.25)


def test_secant_without_a_root_fails():
    print("a function with no root")
    with pytest.raises(FitError):
        lna_fit.secant_root(lambda x: x * x + 1, 0.0, 1.0, 1e-9)


# Passives

def test_passive_values():
    print("coil, capacitor and resistor values from impedances at 13 GHz")
    omega = 2 * math.pi * 13e9
    assert lna_fit.coil_values(complex(11.4, omega * 1.4e-9), omega) == pytest.approx((1.4e-9, 11.4))
    assert lna_fit.capacitor_values(complex(0.055, -1 / (omega * 2e-12)), omega) == pytest.approx((2e-12, 0.055))
    resistance, capacitance = lna_fit.resistor_values(1 / complex(1 / 150, omega * 1e-15), omega)
    assert resistance == pytest.approx(150)
    assert capacitance == pytest.approx(1e-15)


def test_coil_that_is_capacitive_fails():
    print("a coil with a capacitive impedance")
    with pytest.raises(FitError):
        lna_fit.coil_values(complex(1, -10), 1e10)


# Pair and cascode fit

def test_core_fit_recovers_a_known_core():
    print("fitting the pair and cascode to admittances of known elements")
    frequency = np.arange(6e9, 21e9, 1e9)
    target = lna_fit.core_admittance(VALUES, 2 * np.pi * frequency)
    values, worst = lna_fit.fit_core(frequency, target, {"gm": VALUES["gm"], "re": VALUES["re"]})
    assert worst < 1e-3
    assert values["cpi"] == pytest.approx(VALUES["cpi"], rel=2e-2)
    assert values["rb"] == pytest.approx(VALUES["rb"], rel=5e-2)


def test_core_fit_refuses_a_wrong_shape():
    print("fitting admittances of a wrong shape")
    with pytest.raises(FitError):
        lna_fit.fit_core(np.array([13e9]), np.zeros((1, 2, 2), complex), {"gm": 0.18, "re": 3.5})


# Two-tone measurement

def two_tone(tones, products, low=13.00e9, high=13.01e9, step=1e-12, span=100e-9):
    time = np.arange(int(round(span / step))) * step
    lower, upper = 2 * low - high, 2 * high - low
    signal = (tones[0] * np.cos(2 * np.pi * low * time) + tones[1] * np.sin(2 * np.pi * high * time + 0.3)
              + products[0] * np.cos(2 * np.pi * lower * time + 1.1) + products[1] * np.cos(2 * np.pi * upper * time))
    return time, signal


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


def test_iip3_of_known_tones_and_products():
    print("IIP3 of 0.1 V tones with 1 mV and 0.5 mV products at -40 dBm in")
    time, signal = two_tone((0.1, 0.1), (1e-3, 0.5e-3))
    iip3, each, fundamental = lna_fit.iip3_dbm(time, signal, 13.00e9, 13.01e9, -40.0)
    assert fundamental == pytest.approx(dbm(0.1), abs=1e-6)
    assert each[0] == pytest.approx(-40 + (dbm(0.1) - dbm(1e-3)) / 2, abs=1e-6)
    assert each[1] == pytest.approx(-40 + (dbm(0.1) - dbm(0.5e-3)) / 2, abs=1e-6)
    # the stronger product, the lower one here, sets the figure: -20 dBm
    assert iip3 == pytest.approx(-20.0, abs=1e-6)


def test_iip3_sees_a_halved_product():
    print("halving both products raises IIP3 by 3 dB")
    time, signal = two_tone((0.1, 0.1), (0.5e-3, 0.5e-3))
    iip3, _, _ = lna_fit.iip3_dbm(time, signal, 13.00e9, 13.01e9, -40.0)
    assert iip3 == pytest.approx(-20.0 + 10 * math.log10(2), abs=1e-6)


def test_iip3_tells_tones_from_products():
    print("a signal whose product is at a tone's place gives another figure")
    time, signal = two_tone((0.1, 0.1), (1e-3, 1e-3))
    time, swapped = two_tone((1e-3, 0.1), (0.1, 1e-3))
    right, _, _ = lna_fit.iip3_dbm(time, signal, 13.00e9, 13.01e9, -40.0)
    wrong, _, _ = lna_fit.iip3_dbm(time, swapped, 13.00e9, 13.01e9, -40.0)
    assert right == pytest.approx(-20.0, abs=1e-6)
    assert wrong < -35


def test_power_conversions_of_known_answers():
    print("0.3162 V peak across 50 ohm is 0 dBm; -40 dBm available needs 6.325 mV of source amplitude")
    assert lna_fit.amplitude_dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert lna_fit.amplitude_dbm(2 * math.sqrt(0.1)) == pytest.approx(6.0206, abs=1e-4)
    assert lna_fit.source_amplitude(-40.0) == pytest.approx(6.3246e-3, rel=1e-4)
    assert lna_fit.amplitude_dbm(lna_fit.source_amplitude(-12.0) / 2) == pytest.approx(-12.0, abs=1e-9)


def test_resample_of_a_sine_on_uneven_steps():
    print("resampling a 13 GHz sine from steps of 0.3 to 1 ps")
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.3e-12, 1e-12, 20000))
    signal = np.sin(2 * np.pi * 13e9 * time + 0.4)
    grid = np.arange(1e-9, 10e-9, 1e-12)
    resampled = lna_fit.resample(time, signal, grid)
    assert np.max(np.abs(resampled - np.sin(2 * np.pi * 13e9 * grid + 0.4))) < 1e-5


def test_resample_with_a_point_written_twice():
    print("resampling a sine whose last point ngspice wrote twice")
    time = np.arange(2000) * 0.5e-12
    time = np.append(time, time[-1])
    signal = np.sin(2 * np.pi * 13e9 * time)
    grid = np.arange(100, 900) * 1e-12
    resampled = lna_fit.resample(time, signal, grid)
    assert np.max(np.abs(resampled - np.sin(2 * np.pi * 13e9 * grid))) < 1e-5


def test_resample_with_two_values_at_one_time_fails():
    print("resampling a run with two different values at one time")
    time = np.append(np.arange(2000) * 0.5e-12, 1999 * 0.5e-12)
    signal = np.sin(2 * np.pi * 13e9 * time)
    signal[-1] += 0.5
    with pytest.raises(FitError):
        lna_fit.resample(time, signal, np.arange(100, 900) * 1e-12)


def test_resample_across_two_points_a_hair_apart():
    print("resampling a sine with two points 2e-16 s apart at its end")
    time = np.arange(2000) * 0.5e-12
    time = np.append(time, time[-1] + 2e-16)
    signal = np.sin(2 * np.pi * 13e9 * time)
    grid = np.arange(100, 999) * 1e-12 + 0.25e-12
    resampled = lna_fit.resample(time, signal, grid)
    assert np.max(np.abs(resampled - np.sin(2 * np.pi * 13e9 * grid))) < 1e-5


def test_resample_outside_the_run_fails():
    print("resampling past the end of a run")
    time = np.arange(100) * 1e-12
    with pytest.raises(FitError):
        lna_fit.resample(time, np.sin(time * 1e11), np.arange(50, 150) * 1e-12)


def test_worst_iip3_in_both_orders():
    print("worst IIP3 of -3 and +2 dBm, both orders")
    assert lna_fit.worst_iip3([-3.0, 2.0]) == -3.0
    assert lna_fit.worst_iip3([2.0, -3.0]) == -3.0


def test_worst_iip3_of_nan_fails():
    print("worst IIP3 with a nan")
    with pytest.raises(FitError):
        lna_fit.worst_iip3([float("nan"), 2.0])


def test_tones_off_whole_periods_fail():
    print("a window that holds no whole number of periods")
    time, signal = two_tone((0.1, 0.1), (1e-3, 1e-3), span=99.95e-9)
    with pytest.raises(FitError):
        lna_fit.iip3_dbm(time, signal, 13.00e9, 13.01e9, -40.0)


def test_uneven_samples_fail():
    print("a signal with uneven samples")
    time, signal = two_tone((0.1, 0.1), (1e-3, 1e-3))
    time[5000] += 0.3e-12
    with pytest.raises(FitError):
        lna_fit.iip3_dbm(time, signal, 13.00e9, 13.01e9, -40.0)


# Bench

def test_rf_path_cuts_the_bias_blocks():
    print("cutting the RF path out of dewbeam.sp")
    path, kept = model_bench.rf_path((ROOT / "cells" / "dewbeam.sp").read_text())
    models = {model_bench.instance(line)[2].lower() for line in kept}
    assert "lna_core" in models and "coil" in models and "sense" in models and "cascode_bias" in models
    assert not models & model_bench.BIAS_BLOCKS
    assert path.startswith(".subckt rf_path rfin rfout vbm ena enb iref vcc gnd")


def test_rf_path_without_le_fails():
    print("cutting the RF path out of a dewbeam.sp that has no Le")
    text = (ROOT / "cells" / "dewbeam.sp").read_text().replace("xle el gnd coil l=92p\n", "")
    with pytest.raises(model_bench.BenchError):
        model_bench.rf_path(text)


def test_bench_outside_signoff_fails(tmp_path):
    print("running the bench with no signoff environment")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_verilog_a_matches_its_equations(tmp_path):
    print("compiling dewbeam_lna.va and comparing its S21 with the nodal equations")
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    osdi = tmp_path / "dewbeam_lna.osdi"
    compiled = subprocess.run(["openvaf", str(ROOT / "model" / "dewbeam_lna.va"), "-o", str(osdi)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    (tmp_path / "card.sp").write_text(model_bench.model_card(VALUES, "test"))
    (tmp_path / "model.sp").write_text(f"""model S-parameters
.include card.sp
vcc vcc 0 dc 2.2
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
n1 rfin rfout vcc 0 dewbeam_lna_model
.control
pre_osdi {osdi}
sp lin 4 1G 40G
wrdata s.txt s_2_1
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, (s21,) = lna_fit.read_columns(tmp_path / "s.txt", 1, complex_values=True)
    expected = lna_fit.amplifier_s21(VALUES, frequency)
    assert np.abs(s21 - expected).max() < 1e-6 * np.abs(expected).max()
    assert 20 * math.log10(abs(lna_fit.amplifier_s21(VALUES, [13e9])[0])) > 12


# Compression

def test_compression_point_of_a_known_curve():
    print("1 dB point of a gain that falls 0.5 dB a dB above -10 dBm")
    power = np.arange(-30.0, 1.0, 1.0)
    gain = 16 - 0.5 * np.clip(power + 10, 0, None)
    point, output = lna_fit.compression_point(power, power + gain)
    assert point == pytest.approx(-8.0, abs=1e-9)
    assert output == pytest.approx(-8.0 + 15.0, abs=1e-9)


def test_compression_point_ignores_expansion_before_it():
    print("1 dB point after 0.5 dB of expansion")
    power = np.arange(-30.0, 1.0, 1.0)
    gain = 16 + 0.5 * (power >= -20) - 2.0 * (power >= -5)
    point, _ = lna_fit.compression_point(power, power + gain)
    assert -6 < point < -5


def test_compression_point_not_reached():
    print("a gain that never falls 1 dB")
    power = np.arange(-30.0, 1.0, 1.0)
    assert lna_fit.compression_point(power, power + 16 - 0.01 * (power + 30)) is None


def test_compression_sweep_that_falls_in_power_fails():
    print("a compression sweep whose input power falls")
    with pytest.raises(FitError):
        lna_fit.compression_point([0.0, -1.0, -2.0], [16.0, 15.0, 14.0])
