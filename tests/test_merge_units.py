"""Parallel-unit merge tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_units  # noqa: E402

UNIT = "sg13_hv_pmos ad=0.5p pd=3u as=0.3p ps=2u w=1.5u l=2.5u"


def merged_devices(text):
    lines, units, dropped, devices = merge_units.merge(text.splitlines())
    return [line for line in lines if line.startswith("Xmerged")], units, dropped, devices


def test_three_units_become_one_device():
    print("merging three equal units")
    rows, units, dropped, devices = merged_devices(
        ".subckt dac out a vcc\n"
        f"X0 s a vcc vcc {UNIT}\nX1 s a vcc vcc {UNIT}\nX2 s a vcc vcc {UNIT}\n"
        "C0 s vcc 1f\n.ends dac\n")
    assert (units, dropped, devices) == (3, 0, 1)
    assert rows[0].endswith("m=3")
    assert "w=1.5u" in rows[0] and "l=2.5u" in rows[0]


def test_capacitors_and_resistors_kept():
    print("keeping the parasitics")
    lines, _, _, _ = merge_units.merge(
        f".subckt dac out a vcc\nX0 s a vcc vcc {UNIT}\nC0 s vcc 1f\nC1 out vcc 2f\nR0 a b 3\n.ends dac\n".splitlines())
    assert "C0 s vcc 1f" in lines and "C1 out vcc 2f" in lines and "R0 a b 3" in lines


def test_swapped_unit_merges_with_its_diffusion_swapped():
    print("merging a unit drawn with drain and source exchanged")
    rows, units, _, devices = merged_devices(
        ".subckt dac out a vcc\n"
        "X0 s a vcc vcc sg13_hv_pmos ad=1p as=3p pd=1u ps=3u w=1u l=1u\n"
        "X1 vcc a s vcc sg13_hv_pmos ad=3p as=1p pd=3u ps=1u w=1u l=1u\n"
        ".ends dac\n")
    assert (units, devices) == (2, 1)
    assert "ad=1e-12" in rows[0] and "as=3e-12" in rows[0]


def test_unequal_diffusion_is_averaged_in_either_order():
    print("averaging unequal drain areas, both orders")
    first = "X0 s a vcc vcc sg13_hv_pmos ad=1p as=1p pd=1u ps=1u w=1u l=1u\n"
    second = "X1 s a vcc vcc sg13_hv_pmos ad=3p as=1p pd=1u ps=1u w=1u l=1u\n"
    for body in (first + second, second + first):
        rows, _, _, _ = merged_devices(".subckt dac out a vcc\n" + body + ".ends dac\n")
        assert "ad=2e-12" in rows[0]


def test_existing_multiplier_counts_units():
    print("counting an instance with m=4")
    rows, units, _, _ = merged_devices(
        f".subckt dac out a vcc\nX0 s a vcc vcc {UNIT} m=4\nX1 s a vcc vcc {UNIT}\n.ends dac\n")
    assert units == 5 and rows[0].endswith("m=5")


def test_shorted_dummy_dropped():
    print("dropping a shorted dummy")
    rows, units, dropped, devices = merged_devices(
        f".subckt dac out a vcc\nX0 vcc vcc vcc vcc {UNIT}\nX1 s a vcc vcc {UNIT}\n.ends dac\n")
    assert (units, dropped, devices) == (2, 1, 1)


def test_different_sizes_stay_apart():
    print("keeping a switch apart from a source")
    rows, _, _, devices = merged_devices(
        ".subckt dac out a vcc\n"
        f"X0 s a vcc vcc {UNIT}\n"
        "X1 s a vcc vcc sg13_hv_pmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.5u\n"
        ".ends dac\n")
    assert devices == 2


def test_garbled_parameter_fails():
    print("reading a garbled parameter")
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(".subckt dac a\nX0 s a vcc vcc sg13_hv_pmos w=1u l=1u ad=abc\n.ends dac\n".splitlines())


def test_missing_subcircuit_fails():
    print("reading a netlist without a subcircuit")
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(["* nothing here"])


def test_unterminated_subcircuit_fails():
    print("reading a netlist cut off inside a subcircuit")
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge([".subckt dac a", f"X0 s a vcc vcc {UNIT}"])


def test_missing_file_fails(tmp_path):
    print("merging a missing file")
    assert merge_units.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
