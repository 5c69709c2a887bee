"""Datasheet table script."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet_table  # noqa: E402

KNOWN = """row,where,value,unit,netlist
s21,tt,15.6329,dB,schematic
s21,ss_hot,13.6,dB,schematic
ic_accuracy,tt sample 1,0.5,%,schematic
ic_accuracy,tt sample 2,-1.25,%,schematic
ic_accuracy,ss_cold sample 1,0.25,%,schematic
pd_current,ff_cold temp=85,0.29,uA,schematic
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


LIMITS = """
[[spec]]
name = "s21"
min = 12
about = "Least S21"

[[spec]]
name = "ic_accuracy"
min = -5
max = 5

[[spec]]
name = "pd_current"
max = 1
stretch = true

[[spec]]
name = "nf"
max = 4.0
"""


def write_limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return str(path)


def test_known_table(tmp_path):
    print("printing a known table")
    views = [("extracted", datasheet_table.read_values(write(tmp_path, KNOWN)))]
    limits = datasheet_table.read_limits([write_limits(tmp_path)])
    text = datasheet_table.table(views, limits, ["s21", "ic_accuracy", "pd_current"])
    lines = text.splitlines()
    assert lines[0] == "| Row | Figure | Limit | Unit | View | tt | ss_cold | ss_hot | ff_cold |"
    assert lines[2] == "| s21 | Least S21 | at least 12 | dB | extracted | 15.63 |  | 13.6 |  |"
    assert lines[3] == "| ic_accuracy |  | at least -5, at most 5 | % | extracted | -1.25 to 0.5 | 0.25 |  |  |"
    assert lines[4] == "| pd_current |  | at most 1 (stretch) | uA | extracted |  |  |  | 0.29 |"


def test_views_in_given_order(tmp_path):
    other = tmp_path / "other"
    other.mkdir()
    first = datasheet_table.read_values(write(tmp_path, KNOWN))
    second = datasheet_table.read_values(write(other, "row,where,value,unit\ns21,tt,17.66,dB\n"))
    limits = datasheet_table.read_limits([write_limits(tmp_path)])
    lines = datasheet_table.table([("schematic", second), ("extracted", first)], limits, ["s21"]).splitlines()
    assert lines[2].startswith("| s21 | Least S21 | at least 12 | dB | schematic | 17.66 |")
    assert lines[3].startswith("| s21 | Least S21 | at least 12 | dB | extracted | 15.63 |")
    lines = datasheet_table.table([("extracted", first), ("schematic", second)], limits, ["s21"]).splitlines()
    assert lines[2].startswith("| s21 | Least S21 | at least 12 | dB | extracted | 15.63 |")


def test_spread_orders():
    assert datasheet_table.spread([2.0, -3.0]) == "-3 to 2"
    assert datasheet_table.spread([-3.0, 2.0]) == "-3 to 2"
    assert datasheet_table.spread([1.5]) == "1.5"


def test_corner_names():
    assert datasheet_table.corner_of("ss_cold sample 3") == "ss_cold"
    assert datasheet_table.corner_of("tt") == "tt"
    assert datasheet_table.corner_of("ff_cold temp=85") == "ff_cold"
    assert datasheet_table.corner_of("nokit") is None


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError, match="no such file"):
        datasheet_table.read_values(str(tmp_path / "absent.csv"))


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\ns21,tt,abc,dB\n", "not a number"),
    ("row,where,value,unit\ns21,tt,nan,dB\n", "not finite"),
    ("row,where,value,unit\ns21,nowhere,1.0,dB\n", "no corner"),
    ("name,value\ns21,1.0\n", "not a values table"),
    ("row,where,value,unit\n", "no rows"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(datasheet_table.TableError, match=message):
        datasheet_table.read_values(write(tmp_path, text))


def test_absent_row_fails(tmp_path):
    status = datasheet_table.main(["--view", f"extracted={write(tmp_path, KNOWN)}",
                                   "--limits", write_limits(tmp_path), "s21", "nf"])
    assert status == 1


def test_row_without_limit_fails(tmp_path):
    status = datasheet_table.main(["--view", f"extracted={write(tmp_path, KNOWN)}",
                                   "--limits", write_limits(tmp_path), "s21", "nokit_row"])
    assert status == 1


def test_bad_view_fails(tmp_path):
    status = datasheet_table.main(["--view", write(tmp_path, KNOWN), "--limits", write_limits(tmp_path), "s21"])
    assert status == 1


def test_main_prints(tmp_path, capsys):
    status = datasheet_table.main(["--view", f"extracted={write(tmp_path, KNOWN)}",
                                   "--limits", write_limits(tmp_path), "s21"])
    assert status == 0
    assert "| s21 | Least S21 | at least 12 | dB | extracted | 15.63 |" in capsys.readouterr().out


def test_table_into_document(tmp_path):
    print("a table written between the markers of a document, twice")
    document = tmp_path / "sheet.md"
    document.write_text(f"# Sheet\n\n{datasheet_table.BEGIN}\nold table\n{datasheet_table.END}\n\nAfter.\n")
    for _ in range(2):
        status = datasheet_table.main(["--view", f"extracted={write(tmp_path, KNOWN)}", "--limits",
                                       write_limits(tmp_path), "--into", str(document), "s21"])
        assert status == 0
    text = document.read_text()
    assert "old table" not in text and text.endswith(f"{datasheet_table.END}\n\nAfter.\n")
    assert text.count("| s21 | Least S21 | at least 12 | dB | extracted | 15.63 |  | 13.6 |  |") == 1


@pytest.mark.parametrize("text", ["# Sheet\n", "<!-- end of table -->\n<!-- table written by scripts/datasheet_table.py -->\n"])
def test_document_without_markers_fails(tmp_path, text):
    print("a document with its markers missing or out of order")
    document = tmp_path / "sheet.md"
    document.write_text(text)
    status = datasheet_table.main(["--view", f"extracted={write(tmp_path, KNOWN)}", "--limits",
                                   write_limits(tmp_path), "--into", str(document), "s21"])
    assert status == 1 and document.read_text() == text


def test_counts_print_whole():
    print("a count of 35,040 checks and a slack of 0.106 ns")
    assert datasheet_table.spread([35040.0]) == "35040"
    assert datasheet_table.spread([0.106]) == "0.106"
    assert datasheet_table.spread([0.0, 2.0]) == "0 to 2"


def test_row_label_overrides_view(tmp_path, capsys):
    print("s21 labelled as a model figure in a run of the extracted circuit")
    status = datasheet_table.main(["--view", f"extracted={write(tmp_path, KNOWN)}", "--limits", write_limits(tmp_path),
                                   "--label", "s21=model", "s21", "ic_accuracy"])
    out = capsys.readouterr().out
    assert status == 0
    assert "| s21 | Least S21 | at least 12 | dB | model | 15.63 |" in out
    assert "| ic_accuracy |  | at least -5, at most 5 | % | extracted |" in out


@pytest.mark.parametrize("label", ["s21", "nf=model"])
def test_bad_row_label_fails(tmp_path, label):
    print(f"a row label {label!r} that is garbled or names a row not printed")
    status = datasheet_table.main(["--view", f"extracted={write(tmp_path, KNOWN)}", "--limits", write_limits(tmp_path),
                                   "--label", label, "s21"])
    assert status == 1
