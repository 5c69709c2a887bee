#!/usr/bin/env python3
# Flow report reader

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN_PATH = Path("ihp-sg13g2") / "cal_logic" / "base"


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def worst_slack(text, kind):
    """Worst slack of one kind ("max" for setup, "min" for hold) from report_worst_slack."""
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise ReportError(f"unreadable worst slack {kind}: {values[0]!r}") from None
    # OpenSTA prints INF when no path is timed
    if not math.isfinite(value):
        raise ReportError(f"worst slack {kind} is {values[0]}, so no path was timed")
    return value


def check_constraints(text):
    """Fail on any line that check_setup printed between its markers."""
    match = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError("the check_setup section is missing")
    findings = [line for line in match.group(1).splitlines() if line.strip()]
    if findings:
        raise ReportError(f"check_setup found gaps in the constraints: {findings[0]}")


def check_messages(text):
    """Fail on any warning or error, such as a constraint whose pins matched nothing."""
    for line in text.splitlines():
        if re.match(r"\[(WARNING|ERROR) |(Warning|Error): ", line):
            raise ReportError(f"the timing session reported: {line.strip()}")


def corner_slacks(text, corner):
    """Setup and hold slack of one corner's timing report."""
    named = re.findall(r"^corner (\S+)\s*$", text, re.MULTILINE)
    if named != [corner]:
        raise ReportError(f"timing report names corners {named}, expected {corner}")
    check_constraints(text)
    check_messages(text)
    return worst_slack(text, "max"), worst_slack(text, "min")


def worst_of(slacks):
    """The least slack and its corner, from a mapping of corner to slack."""
    if not slacks:
        raise ReportError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def route_violations(log_text, drc_text):
    """Violations left by the detailed router, from its log and its report."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("the route log gives no count of violations")
    final = int(counts[-1])

    listed = 0
    for line in drc_text.splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"unreadable line in the DRC report: {line!r}")
    if listed != final:
        raise ReportError(f"the DRC report lists {listed} violations, the route log counts {final}")
    return final


def antenna_violations(text):
    """Nets and pins that break the antenna rule, from check_antennas."""
    found = {}
    for kind in ("net", "pin"):
        values = re.findall(rf"Found (\d+) {kind} violations\.", text)
        if len(values) != 1:
            raise ReportError(f"expected one count of antenna {kind} violations, found {len(values)}")
        found[kind] = int(values[0])
    if bool(found["net"]) != bool(found["pin"]):
        raise ReportError(f"antenna counts disagree: {found['net']} nets, {found['pin']} pins")
    return found["net"]


def layout_figures(text):
    """Cell count without fillers, and the cells' area."""
    cells = re.findall(r"^cells (\d+)\s*$", text, re.MULTILINE)
    area = re.findall(r"^Design area ([0-9.]+) um\^2", text, re.MULTILINE)
    if len(cells) != 1 or len(area) != 1:
        raise ReportError("the layout report lacks the cell count or the design area")
    return int(cells[0]), float(area[0])


def stage_times(log_dir):
    """CPU seconds of each stage, from the time lines of the flow's logs."""
    times = []
    for log in sorted(Path(log_dir).glob("*.log")):
        match = re.search(r"CPU time: user ([0-9.]+) sys ([0-9.]+)", log.read_text(errors="replace"))
        if match:
            times.append((log.stem, float(match.group(1)) + float(match.group(2))))
    return times


def figures(work):
    """Every figure of a finished flow in the folder work."""
    work = Path(work)
    logs = work / "logs" / DESIGN_PATH
    reports = work / "reports" / DESIGN_PATH
    final = work / "final"

    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner] = corner_slacks(read_text(final / f"timing_{corner}.rpt"), corner)

    drc = route_violations(read_text(logs / "5_2_route.log"), read_text(reports / "5_route_drc.rpt"))
    layout = read_text(final / "layout.rpt")
    antenna = antenna_violations(layout)
    cells, area = layout_figures(layout)

    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = setup[corner]
        result[f"hold_slack_{corner}_ns"] = hold[corner]
    result["setup_slack_ns"] = worst_of(setup)[1]
    result["hold_slack_ns"] = worst_of(hold)[1]
    result["route_drc"] = drc
    result["antenna_nets"] = antenna
    result["violations"] = drc + antenna
    result["cells"] = cells
    result["area_um2"] = area
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a finished flow")
    parser.add_argument("work", help="the flow's work folder")
    args = parser.parse_args(argv)

    # Stage times first, as a record
    log_dir = Path(args.work) / "logs" / DESIGN_PATH
    for stage, seconds in stage_times(log_dir):
        print(f"stage {stage}: {seconds:.1f} s CPU")

    try:
        result = figures(args.work)
    except ReportError as error:
        print(f"flow report error: {error}")
        return 1
    for name, value in result.items():
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
