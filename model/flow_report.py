"""Figures of the controller's OpenROAD run, read from its reports after routing.

python3 -m model.flow_report REPORTS_DIR LOGS_DIR prints violations, setup_slack_ns, hold_slack_ns
(worst of the slow and fast corners) and ctrl_power_uw, and exits 1 when a report is missing or
cannot be read.
"""

import math
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

CORNERS = ("slow", "fast")

# Global density and chip-area coverage rules of the kit's deck hold for the whole chip and its fill,
# not for a block without fill.
CHIP_LEVEL = re.compile(r"density|coverage ratio", re.I)


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_drc(report, log):
    """Violations left by the detailed router: its DRC report, checked against its log's last count."""
    listed = len(re.findall(r"^violation type:", report, re.M))
    if report.strip() and listed == 0:
        raise ReportError("the router's DRC report lists no violation in a form that is understood")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("the routing log gives no violation count")
    if int(counts[-1]) != listed:
        raise ReportError(f"the routing log counts {counts[-1]} violations, its DRC report {listed}")
    return listed


def antennas(log):
    """Antenna violations of the last check after routing: (nets, pins); each pin lies on a net counted."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise ReportError("the routing log holds no antenna check")
    return int(nets[-1]), int(pins[-1])


def electrical(finish):
    """Slew, capacitance and fanout violations of the final report."""
    found = {}
    for kind in ("slew", "cap", "fanout"):
        counts = re.findall(rf"^max {kind} violation count (\d+)\s*$", finish, re.M)
        if len(counts) != 1:
            raise ReportError(f"the final report has no single max {kind} violation count")
        found[kind] = int(counts[0])
    return found


def layout_drc(lyrdb):
    """KLayout's results: (violations, chip-level density and coverage items)."""
    try:
        root = ET.fromstring(lyrdb)
    except ET.ParseError as error:
        raise ReportError(f"the KLayout report is not readable XML: {error}") from error
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError("the KLayout report has no categories or items")
    chip_level = set()
    for category in root.iter("category"):
        name = category.findtext("name", "").strip()
        if CHIP_LEVEL.search(category.findtext("description", "")):
            chip_level.add(name)
    violations = density = 0
    for item in root.find("items").findall("item"):
        name = item.findtext("category", "").strip().strip("'")
        if not name:
            raise ReportError("a KLayout item has no category")
        if name in chip_level:
            density += 1
        else:
            violations += 1
    return violations, density


def corner_slack(report):
    """{corner: (setup_ns, hold_ns)} from the flow's own per-corner report."""
    found = {}
    for line in report.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"corner (\S+) setup (\S+) hold (\S+)", line.strip())
        if not match:
            raise ReportError(f"unread line in the slack report: {line!r}")
        try:
            setup, hold = float(match[2]), float(match[3])
        except ValueError as error:
            raise ReportError(f"unread slack in {line!r}") from error
        if not (math.isfinite(setup) and math.isfinite(hold)) or max(abs(setup), abs(hold)) > 1e6:
            raise ReportError(f"no constrained path in {line!r}")
        found[match[1]] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ReportError(f"the slack report lacks corner {', '.join(missing)}")
    return found


def power(finish):
    """{corner: total watts} from the final report's power section."""
    section = finish.split("report_power", 1)
    if len(section) != 2:
        raise ReportError("the final report has no power section")
    found = {}
    for corner, body in re.findall(r"^Corner: (\S+)\s*$(.*?)(?=^Corner: |\Z)", section[1], re.M | re.S):
        totals = re.findall(r"^Total(?:\s+\S+){3}\s+(\S+)\s", body, re.M)
        if len(totals) != 1:
            raise ReportError(f"no single Total line at corner {corner}")
        try:
            found[corner] = float(totals[0])
        except ValueError as error:
            raise ReportError(f"unread total power {totals[0]!r} at corner {corner}") from error
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ReportError(f"the power section lacks corner {', '.join(missing)}")
    return found


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    finish = read(reports / "6_finish.rpt")
    route_log = read(logs / "5_2_route.log")
    drc = route_drc(read(reports / "5_route_drc.rpt"), route_log)
    nets, pins = antennas(route_log)
    wires = electrical(finish)
    layout, density = layout_drc(read(reports / "6_drc.lyrdb"))
    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    watts = power(finish)
    lines = [
        f"# router DRC {drc}, antenna nets {nets} and pins {pins}, slew {wires['slew']}, "
        f"capacitance {wires['cap']}, fanout {wires['fanout']}, KLayout DRC {layout} "
        f"(and {density} chip-level density rules, not judged on a block)",
    ]
    for corner in CORNERS:
        lines.append(f"# {corner}: setup slack {slack[corner][0]:.3f} ns, hold slack {slack[corner][1]:.3f} ns, "
                     f"power {watts[corner] * 1e6:.2f} uW")
    lines += [
        f"violations = {drc + nets + sum(wires.values()) + layout}",
        f"setup_slack_ns = {min(slack[c][0] for c in CORNERS):.3f}",
        f"hold_slack_ns = {min(slack[c][1] for c in CORNERS):.3f}",
        f"ctrl_power_uw = {max(watts[c] for c in CORNERS) * 1e6:.2f}",
    ]
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m model.flow_report REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    try:
        lines = figures(argv[1], argv[2])
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
