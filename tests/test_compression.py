"""Compression bench and model sweep tests"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import compression  # noqa: E402
import model_sweep  # noqa: E402
from model_bench import BenchError  # noqa: E402


def test_output_power_of_a_known_tone():
    print("a 13 GHz sine of 0.3162 V into 50 ohm is 0 dBm, and twice that 6.02 dBm")
    time = np.arange(0, 51e-9, 0.7e-12)
    for amplitude, expected in [(math.sqrt(0.1), 0.0), (2 * math.sqrt(0.1), 6.0206)]:
        power = compression.output_dbm(time, amplitude * np.sin(2 * np.pi * 13e9 * time + 0.3))
        assert power == pytest.approx(expected, abs=1e-3)


def test_tone_source_is_twice_the_delivered_amplitude():
    print("-40 dBm available from 50 ohm needs 6.325 mV of source amplitude")
    line = compression.tone_ports(-40.0).splitlines()[0]
    amplitude = float(line.split("sin(0 ")[1].split()[0])
    assert amplitude == pytest.approx(2 * math.sqrt(2 * 50 * 1e-7), rel=1e-6)


def write_record(tmp_path, corner, record):
    folder = tmp_path / "spec" / "compression" / corner
    folder.mkdir(parents=True)
    (folder / "compression.json").write_text(record if isinstance(record, str) else json.dumps(record))


def test_transistor_record_read(tmp_path):
    print("reading a compression record of tt")
    write_record(tmp_path, "tt", {"input_dbm": [-40, -20], "output_dbm": [-23.3, -3.8], "p1db_in_dbm": -17.2})
    levels, outputs, point = model_sweep.transistor_compression(tmp_path, "tt")
    assert list(levels) == [-40, -20] and list(outputs) == [-23.3, -3.8] and point == -17.2


@pytest.mark.parametrize("record", ["{not json", {"input_dbm": [-40, -20], "output_dbm": [-23.3]},
                                    {"input_dbm": [-40, -20], "output_dbm": [-23.3, "nan"], "p1db_in_dbm": 1},
                                    {"input_dbm": [-40, -20], "output_dbm": [-23.3, -3.8]}])
def test_garbled_transistor_record_fails(tmp_path, record):
    print(f"reading a garbled compression record: {record}")
    write_record(tmp_path, "tt", record)
    with pytest.raises(BenchError):
        model_sweep.transistor_compression(tmp_path, "tt")


def test_missing_transistor_record_fails(tmp_path):
    print("reading the compression record of a corner that did not run")
    with pytest.raises(BenchError):
        model_sweep.transistor_compression(tmp_path, "ss_hot")
