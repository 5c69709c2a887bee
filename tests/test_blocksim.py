"""Block bench runner"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import blocksim  # noqa: E402


def test_corners_read_from_limits():
    print("reading corners")
    table = blocksim.corners()
    assert set(table) == {"tt", "ss_cold", "ss_hot", "ff_cold"}
    assert table["ss_hot"]["temp"] == 85
    assert table["ff_cold"]["vdd"] == 2.3


def test_header_selects_corner_models():
    print("building the ss_hot header")
    text = blocksim.header(blocksim.corners()["ss_hot"])
    assert "cornerMOShv.lib mos_ss" in text
    assert "cornerRES.lib res_wcs" in text
    assert "cornerHBT.lib hbt_wcs" in text
    assert ".temp 85" in text
    assert ".param vdd=2.1" in text
    assert ".param vddl=1.08" in text


def test_header_typical_and_fast_differ():
    print("comparing tt and ff_cold headers")
    typical = blocksim.header(blocksim.corners()["tt"])
    fast = blocksim.header(blocksim.corners()["ff_cold"])
    assert "hbt_typ" in typical and "hbt_bcs" in fast
    assert ".temp 27" in typical and ".temp -40" in fast


def test_overrides_replace_corner_values():
    print("overriding temperature and supply")
    text = blocksim.header(blocksim.corners()["ff_cold"], {"temp": "85", "vdd": "2.1", "vddl": "1.08"})
    assert ".temp 85" in text and ".temp -40" not in text
    assert ".param vdd=2.1" in text
    assert ".param vddl=1.08" in text and ".param vddl=1.32" not in text


def test_unknown_corner_fails(tmp_path):
    print("asking for corner nokit")
    deck = tmp_path / "empty.sp"
    deck.write_text("empty\n.end\n")
    with pytest.raises(SystemExit):
        blocksim.run(deck, "nokit", folder=tmp_path / "run")


def test_missing_limits_file_fails(tmp_path):
    print("reading a missing limits file")
    with pytest.raises(FileNotFoundError):
        blocksim.corners(tmp_path / "absent.limits.toml")


def test_garbled_limits_file_fails(tmp_path):
    print("reading a garbled limits file")
    garbled = tmp_path / "garbled.limits.toml"
    garbled.write_text("[[corner]\nname = \n")
    with pytest.raises(Exception):
        blocksim.corners(garbled)
