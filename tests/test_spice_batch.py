"""Batch ngspice run tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import spice_batch  # noqa: E402
from spice_batch import BatchError  # noqa: E402


def test_printed_values_of_a_search():
    print("reading the search's figures from its log")
    values = spice_batch.printed_values((CASES / "model_search_log.txt").read_text(),
                                        ["search_code", "search_ic", "search_drift_pct"])
    assert values == {"search_code": 254, "search_ic": 4.9953373111e-03, "search_drift_pct": -0.0313}


def test_last_printed_value_counts():
    print("a value printed twice, second one larger")
    assert spice_batch.printed_values("idd = 1\nidd = 2\n", ["idd"]) == {"idd": 2.0}
    print("a value printed twice, second one smaller")
    assert spice_batch.printed_values("idd = 2\nidd = 1\n", ["idd"]) == {"idd": 1.0}


def test_garbled_printed_value_fails():
    print("reading a garbled current from a log")
    with pytest.raises(BatchError):
        spice_batch.printed_values((CASES / "model_search_log_garbled.txt").read_text(), ["search_code", "search_ic"])


def test_missing_printed_value_fails():
    print("reading a figure that the log lacks")
    with pytest.raises(BatchError):
        spice_batch.printed_values((CASES / "model_search_log_garbled.txt").read_text(), ["search_drift_pct"])


def test_value_that_is_not_finite_fails():
    print("reading a figure that ngspice printed as nan")
    with pytest.raises(BatchError):
        spice_batch.printed_values("idd = nan\n", ["idd"])


def test_run_of_a_divider(tmp_path):
    print("a 1 V divider of two equal resistors")
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\necho \"half = $&half\"\n.endc\n.end\n"
    log, seconds = spice_batch.run(tmp_path, "divider", deck)
    assert spice_batch.printed_values(log, ["half"])["half"] == pytest.approx(0.5, rel=1e-6)
    assert seconds >= 0
    assert (tmp_path / "divider.log").read_text() == log


def test_run_with_an_error_fails(tmp_path):
    print("a deck that asks for a vector it lacks")
    deck = "broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\n.endc\n.end\n"
    with pytest.raises(BatchError):
        spice_batch.run(tmp_path, "broken", deck)


def test_environment_outside_signoff_fails(monkeypatch):
    print("asking for the header with no signoff environment")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BatchError):
        spice_batch.environment("SIGNOFF_HEADER")
