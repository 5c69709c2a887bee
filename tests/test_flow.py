"""Flow report reader tests"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import read_reports  # noqa: E402
from read_reports import ReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def work_folder(root, slow="flow_timing_slow.rpt", fast="flow_timing_fast.rpt",
                route_log="flow_route_clean.log", drc="flow_route_drc_clean.rpt", layout="flow_layout.rpt"):
    """Lay out case files as a finished flow's work folder."""
    logs = root / "logs" / read_reports.DESIGN_PATH
    reports = root / "reports" / read_reports.DESIGN_PATH
    final = root / "final"
    for folder in (logs, reports, final):
        folder.mkdir(parents=True, exist_ok=True)
    copies = {
        final / "timing_slow.rpt": slow,
        final / "timing_fast.rpt": fast,
        logs / "5_2_route.log": route_log,
        reports / "5_route_drc.rpt": drc,
        final / "layout.rpt": layout,
    }
    for target, name in copies.items():
        if name is not None:
            shutil.copy(CASES / name, target)
    return root


def test_corner_slacks_known_answers():
    print("reading setup and hold slack of each corner")
    assert read_reports.corner_slacks(case("flow_timing_slow.rpt"), "slow") == pytest.approx((4.361, 0.321), abs=1e-9)
    assert read_reports.corner_slacks(case("flow_timing_fast.rpt"), "fast") == pytest.approx((5.617, 0.106), abs=1e-9)


def test_negative_slack_keeps_its_sign():
    print("reading a negative hold slack")
    text = case("flow_timing_fast.rpt").replace("worst slack min 0.106", "worst slack min -0.042")
    assert read_reports.corner_slacks(text, "fast")[1] == pytest.approx(-0.042, abs=1e-9)


def test_worst_of_two_unequal_slacks_in_both_orders():
    print("picking the least of two slacks, both orders")
    assert read_reports.worst_of({"slow": 0.321, "fast": 0.106}) == ("fast", 0.106)
    assert read_reports.worst_of({"slow": 0.106, "fast": 0.321}) == ("slow", 0.106)
    assert read_reports.worst_of({"fast": -0.2, "slow": 0.1}) == ("fast", -0.2)
    assert read_reports.worst_of({"slow": -0.2, "fast": 0.1}) == ("slow", -0.2)


def test_figures_take_the_worst_corner_of_each_kind(tmp_path):
    print("reading a complete folder: setup worst at slow, hold worst at fast")
    figures = read_reports.figures(work_folder(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(4.361, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.106, abs=1e-9)
    assert figures["violations"] == 0
    assert figures["cells"] == 264
    assert figures["area_um2"] == pytest.approx(4064.0)


def test_figures_with_the_corners_reversed(tmp_path):
    print("reading a folder whose setup is worst at fast and hold worst at slow")
    folder = work_folder(tmp_path)
    final = folder / "final"
    slow = case("flow_timing_slow.rpt").replace("worst slack max 4.361", "worst slack max 6.0")
    slow = slow.replace("worst slack min 0.321", "worst slack min 0.05")
    fast = case("flow_timing_fast.rpt").replace("worst slack max 5.617", "worst slack max 3.5")
    (final / "timing_slow.rpt").write_text(slow)
    (final / "timing_fast.rpt").write_text(fast)
    figures = read_reports.figures(folder)
    assert figures["setup_slack_ns"] == pytest.approx(3.5, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.05, abs=1e-9)


def test_route_violations_counted_from_the_last_iteration():
    print("counting two routing violations left after the last iteration")
    assert read_reports.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 2
    assert read_reports.route_violations(case("flow_route_clean.log"), case("flow_route_drc_clean.rpt")) == 0


def test_violations_add_routing_and_antenna(tmp_path):
    print("adding two routing and three antenna violations")
    folder = work_folder(tmp_path, route_log="flow_route.log", drc="flow_route_drc.rpt",
                         layout="flow_layout_antenna.rpt")
    figures = read_reports.figures(folder)
    assert (figures["route_drc"], figures["antenna_nets"], figures["violations"]) == (2, 3, 5)


def test_route_report_disagreeing_with_the_log_fails():
    print("rejecting a DRC report that lists fewer violations than the log counts")
    with pytest.raises(ReportError, match="lists 0 violations"):
        read_reports.route_violations(case("flow_route.log"), case("flow_route_drc_clean.rpt"))


def test_garbled_drc_report_fails():
    print("rejecting a truncated DRC report")
    with pytest.raises(ReportError, match="unreadable line"):
        read_reports.route_violations(case("flow_route.log"), case("flow_route_drc_garbled.rpt"))


def test_garbled_slack_fails():
    print("rejecting an unreadable slack")
    with pytest.raises(ReportError, match="unreadable worst slack max"):
        read_reports.corner_slacks(case("flow_timing_garbled.rpt"), "slow")


def test_untimed_corner_fails():
    print("rejecting a corner with no timed path")
    with pytest.raises(ReportError, match="no path was timed"):
        read_reports.corner_slacks(case("flow_timing_untimed.rpt"), "fast")


def test_constraint_gaps_fail():
    print("rejecting a report whose check_setup found ports without delays")
    with pytest.raises(ReportError, match="gaps in the constraints"):
        read_reports.corner_slacks(case("flow_timing_gaps.rpt"), "slow")


def test_wrong_corner_fails():
    print("rejecting the fast report read as the slow one")
    with pytest.raises(ReportError, match="expected slow"):
        read_reports.corner_slacks(case("flow_timing_fast.rpt"), "slow")


def test_missing_slack_line_fails():
    print("rejecting a report without its hold line")
    text = case("flow_timing_slow.rpt").replace("worst slack min 0.321\n", "")
    with pytest.raises(ReportError, match="found 0"):
        read_reports.corner_slacks(text, "slow")


def test_missing_antenna_count_fails():
    print("rejecting a layout report without the pin count")
    text = case("flow_layout.rpt").replace("[INFO ANT-0001] Found 0 pin violations.\n", "")
    with pytest.raises(ReportError, match="antenna pin"):
        read_reports.antenna_violations(text)


@pytest.mark.parametrize("missing", ["slow", "fast", "route_log", "drc", "layout"])
def test_missing_report_fails(tmp_path, missing, capsys):
    print(f"running the reader with the {missing} report missing")
    folder = work_folder(tmp_path, **{missing: None})
    with pytest.raises(ReportError, match="missing report"):
        read_reports.figures(folder)
    assert read_reports.main([str(folder)]) == 1
    assert "setup_slack_ns =" not in capsys.readouterr().out


def test_main_prints_each_figure_once(tmp_path, capsys):
    print("printing the figures of a complete folder")
    assert read_reports.main([str(work_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    for name, value in (("setup_slack_ns", "4.361"), ("hold_slack_ns", "0.106"), ("violations", "0")):
        assert lines.count(f"{name} = {value}") == 1
        assert sum(line.startswith(f"{name} =") for line in lines) == 1


def test_unmatched_constraint_fails():
    print("rejecting a report whose constraints named a pin that does not exist")
    with pytest.raises(ReportError, match="STA-0363"):
        read_reports.corner_slacks(case("flow_timing_unmatched.rpt"), "slow")
