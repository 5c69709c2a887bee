"""Power-down bench tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import powerdown  # noqa: E402
from powerdown import BenchError  # noqa: E402

ANALOG = {"base_max_v": 1e-3, "vce_max_v": 0.21, "analog_idd_ua": 0.17, "ramp_excursion_max_v": 0.12,
          "analog_output_max_v": 2e-5}
LOGIC = {"logic_idd_ua": 0.22, "logic_clock_running_ua": 0.84, "logic_output_max_v": 1e-6,
         "logic_rail_gap_max_v": 0.008}


def test_currents_add():
    print("0.17 uA of the analog part and 0.22 uA of the logic")
    figures = powerdown.combine(dict(ANALOG), dict(LOGIC))
    assert figures["idd_ua"] == pytest.approx(0.39, rel=1e-9)
    print("the same currents the other way round")
    figures = powerdown.combine(dict(ANALOG, analog_idd_ua=0.22), dict(LOGIC, logic_idd_ua=0.17))
    assert figures["idd_ua"] == pytest.approx(0.39, rel=1e-9)
    assert figures["logic_clock_running_ua"] == 0.84 and figures["vce_max_v"] == 0.21


def test_analog_output_high_fails():
    print("cmp at 0.6 V in power-down, where the logic deck holds it low")
    with pytest.raises(BenchError):
        powerdown.combine(dict(ANALOG, analog_output_max_v=0.6), dict(LOGIC))


def test_logic_output_high_fails():
    print("en_a high after reset with en low")
    with pytest.raises(BenchError):
        powerdown.combine(dict(ANALOG), dict(LOGIC, logic_output_max_v=1.2))


@pytest.mark.parametrize("name", ["analog_idd_ua", "logic_idd_ua", "logic_clock_running_ua"])
def test_nil_current_fails(name):
    print(f"{name} measured as 0")
    analog, logic = dict(ANALOG), dict(LOGIC)
    (analog if name in analog else logic)[name] = 0.0
    with pytest.raises(BenchError):
        powerdown.combine(analog, logic)


def test_deck_includes_replaced(tmp_path):
    print("a deck whose include line is replaced by two")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/dewbeam.sp\nr1 a 0 {1k}\n* $ROOT\n")
    text = powerdown.deck_text(deck, {".include cells/dewbeam.sp": ".include h.spice\n.include n.spice\n"})
    assert text == f"title\n.include h.spice\n.include n.spice\nr1 a 0 {{1k}}\n* {ROOT}\n"


def test_deck_without_its_include_fails(tmp_path):
    print("a deck that lost the include line the bench replaces")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1k\n")
    with pytest.raises(BenchError):
        powerdown.deck_text(deck, {".include cells/dewbeam.sp": ""})
