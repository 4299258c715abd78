"""Figures of the controller's OpenROAD run, read from its reports after routing.

python3 -m model.flow_report REPORTS_DIR LOGS_DIR STANDBY_DIR prints violations, setup_slack_ns,
hold_slack_ns (worst of the slow and fast corners), the same for the clock-gating checks alone (the enable pin of
every clock-gate cell), the power at the typical Liberty corner with the activity of the gate-level run
(ctrl_power_uw, its share of annotated pins and its groups), the capacitance that the clock input presents and the
power that it takes from the clock's driver, and the standby power with the clock stopped low in R: at the typical
Liberty corner from the gate-level VCD of that state (ctrl_standby_liberty_nw, with the window's internal and
switching power), and on transistors at each corner of STANDBY_CORNERS from the logs of the bench ctrl_standby in
STANDBY_DIR (the --out folder of its signoff sim). It exits 1 when a report or log is missing or cannot be read,
when a clock-gate cell's enable was not checked at a corner, when a gate-level run did not convert, when fewer than
MIN_ANNOTATED_PCT of the pins carried annotated activity, when the stopped state's window holds activity, or when
the transistors did not stop in the state that the Liberty reading holds.
"""

import math
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

CORNERS = ("slow", "fast")
POWER_GROUPS = ("sequential", "combinational", "clock", "macro", "pad", "total")
MIN_ANNOTATED_PCT = 90.0
MIN_CONVERSIONS = 200
VDD_TYPICAL_V = 1.2
F_CLK_HZ = 2.4e6
STANDBY_CORNERS = ("tt", "ff_hot")
# A window of the stopped state holds no transition, so its internal and switching power are zero; one flop's clock
# edge in a window of 10 us would be about 2 % of the leakage.
MAX_STANDBY_DYNAMIC = 1e-3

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
        if not line.strip() or line.startswith("gating "):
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


def gating(report):
    """{corner: (setup_ns, hold_ns, enables)} of the clock-gating checks, from the lines 'gating CORNER pins N setup
    S checks N hold H checks N' of the per-corner report; every clock-gate cell's enable must have been checked."""
    found = {}
    for line in report.splitlines():
        if not line.startswith("gating "):
            continue
        match = re.fullmatch(r"gating (\S+) pins (\d+) setup (\S+) checks (\d+) hold (\S+) checks (\d+)", line.strip())
        if not match:
            raise ReportError(f"unread line in the slack report: {line!r}")
        corner, pins = match[1], int(match[2])
        if corner in found:
            raise ReportError(f"the slack report gives the clock-gating checks at {corner} twice")
        if pins == 0:
            raise ReportError(f"no clock-gate cell at {corner}")
        if int(match[4]) != pins or int(match[6]) != pins:
            raise ReportError(f"at {corner} {match[4]} setup and {match[6]} hold checks on {pins} clock-gate enables")
        try:
            setup, hold = float(match[3]), float(match[5])
        except ValueError as error:
            raise ReportError(f"unread slack in {line!r}") from error
        if not (math.isfinite(setup) and math.isfinite(hold)) or max(abs(setup), abs(hold)) > 1e6:
            raise ReportError(f"no constrained clock-gating check in {line!r}")
        found[corner] = (setup, hold, pins)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ReportError(f"the slack report gives no clock-gating checks at {', '.join(missing)}")
    if len({found[corner][2] for corner in CORNERS}) != 1:
        raise ReportError("the corners count different clock-gate enables")
    return found


def clock_input(report):
    """Capacitance of the clock input's net in farads (pins and wiring, the larger of its rise and fall figures),
    from the 'report_net clk' section of the activity report."""
    body = _section(report, "report_net clk")
    totals = re.findall(r"^\s*Total capacitance: (\S+)\s*$", body, re.M)
    if len(totals) != 1:
        raise ReportError("the clock net's report has no single total capacitance")
    try:
        values = [float(value) for value in re.split(r"(?<=\d)-", totals[0])]
    except ValueError:
        raise ReportError(f"unread capacitance {totals[0]!r} of the clock net") from None
    if not 1 <= len(values) <= 2 or not all(math.isfinite(v) and v > 0 for v in values):
        raise ReportError(f"unread capacitance {totals[0]!r} of the clock net")
    return max(values) * 1e-12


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


def _section(report, heading, following=None):
    parts = re.split(rf"^{heading}\s*$", report, flags=re.M)
    if len(parts) != 2:
        raise ReportError(f"the activity report has no single {heading} section")
    body = parts[1]
    if following:
        body = re.split(rf"^{following}\s*$", body, flags=re.M)[0]
    return body


def annotated_share(report):
    """Percentage of the design's pins whose activity came from the VCD, from report_activity_annotation."""
    counts = {}
    for line in _section(report, "report_activity_annotation", "report_power").splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+)\s+(\d+)", line.strip())
        if not match or match[1] in counts:
            raise ReportError(f"unread line in the activity annotation: {line!r}")
        counts[match[1]] = int(match[2])
    if "vcd" not in counts or "unannotated" not in counts:
        raise ReportError("the activity annotation lacks its vcd or unannotated count")
    pins = sum(counts.values())
    if pins == 0:
        raise ReportError("the activity annotation counts no pin")
    return 100.0 * counts["vcd"] / pins


def power_groups(report):
    """{group: (internal, switching, leakage, total)} in watts, from report_power at one corner."""
    body = _section(report, "report_power", "report_net clk")
    found = {}
    for name, *numbers in re.findall(r"^(\w+)((?:\s+\S+){4})\s+\S+%\s*$", body, re.M):
        key = name.lower()
        if key not in POWER_GROUPS or key in found:
            raise ReportError(f"unexpected or repeated power group {name}")
        try:
            row = tuple(float(value) for value in numbers[0].split())
        except ValueError:
            raise ReportError(f"unread power of group {name}: {numbers[0].strip()!r}") from None
        if not all(math.isfinite(value) and value >= 0 for value in row):
            raise ReportError(f"power of group {name} is negative or not finite")
        if abs(sum(row[:3]) - row[3]) > 1e-4 * row[3] + 1e-12:
            raise ReportError(f"the parts of group {name} do not add up to its total")
        found[key] = row
    missing = [group for group in POWER_GROUPS if group not in found]
    if missing:
        raise ReportError(f"the power report lacks group {', '.join(missing)}")
    for column in range(4):
        parts = sum(found[group][column] for group in POWER_GROUPS[:-1])
        if abs(parts - found["total"][column]) > 1e-4 * found["total"][column] + 1e-12:
            raise ReportError("the power groups do not add up to the total")
    return found


def activity_run(log):
    """(conversions, failures) of the gate-level run that wrote the VCD."""
    found = {}
    for name in ("conversions", "failures"):
        counts = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(counts) != 1 or not counts[0].isdigit():
            raise ReportError(f"the gate-level run did not print '{name}' once as a count")
        found[name] = int(counts[0])
    return found["conversions"], found["failures"]


def typical_power(report, as_read, log):
    """Figures of the power at typical with the gate-level activity: lines, and the annotated share. report holds
    OpenSTA's reading with the Liberty's default input groups restricted (model.liberty), as_read its reading of
    the Liberty as it stands, a reported figure."""
    conversions, failures = activity_run(log)
    if failures or conversions < MIN_CONVERSIONS:
        raise ReportError(f"the gate-level run converted {conversions} times with {failures} failures; "
                          f"its activity is not that of {MIN_CONVERSIONS} correct conversions")
    share = annotated_share(report)
    if abs(annotated_share(as_read) - share) > 1e-9:
        raise ReportError("the two power readings annotated different shares of the pins")
    groups = power_groups(report)
    as_read_total = power_groups(as_read)["total"][3]
    dynamic = {group: (groups[group][0] + groups[group][1]) * 1e6 for group in POWER_GROUPS[:-1]}
    if dynamic["macro"] or dynamic["pad"] or groups["macro"][2] or groups["pad"][2]:
        raise ReportError("the power report gives a macro or pad power to a design of standard cells")
    c_clk = clock_input(report)
    lines = [
        f"# typical (1.2 V, 25 C), the Liberty's default input groups restricted, activity of {conversions} "
        f"conversions from the gate-level VCD: {share:.1f} % of the pins annotated",
        f"ctrl_power_uw = {groups['total'][3] * 1e6:.2f}",
        f"ctrl_power_annotated_pct = {share:.1f}",
        f"ctrl_power_clock_uw = {dynamic['clock']:.3f}",
        f"ctrl_power_sequential_uw = {dynamic['sequential']:.3f}",
        f"ctrl_power_combinational_uw = {dynamic['combinational']:.3f}",
        f"ctrl_power_leakage_uw = {groups['total'][2] * 1e6:.3f}",
        f"ctrl_power_liberty_as_read_uw = {as_read_total * 1e6:.2f}",
        f"# the clock input, a load on the clock's driver outside the figures above: C V^2 f at 1.2 V, 2.4 MHz",
        f"ctrl_clk_input_ff = {c_clk * 1e15:.1f}",
        f"ctrl_clk_input_uw = {c_clk * VDD_TYPICAL_V ** 2 * F_CLK_HZ * 1e6:.3f}",
    ]
    return lines, share


def _printed(log, name, what):
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise ReportError(f"{what} did not print '{name}' once")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"{what} printed {name} as {found[0]!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} printed {name} as {found[0]!r}")
    return value


def standby_run(log):
    """(conversions, code, window in ns) of the gate-level run into the stopped state; a failed code fails."""
    conversions, failures = activity_run(log)
    if failures or conversions < 1:
        raise ReportError(f"the stopped state's gate-level run converted {conversions} times with {failures} "
                          f"failures")
    what = "the stopped state's gate-level run"
    start, end = _printed(log, "standby_start_ns", what), _printed(log, "standby_end_ns", what)
    code = _printed(log, "standby_code", what)
    if not end > start:
        raise ReportError(f"the stopped state's window runs from {start} to {end} ns")
    if code != int(code) or not 0 <= code < 1024:
        raise ReportError(f"the stopped state's gate-level run printed code {code}")
    return conversions, int(code), end - start


def standby_liberty(report, log):
    """Figures of the stopped state at typical from its VCD: lines, and (conversions, code) of its run."""
    conversions, code, window = standby_run(log)
    share = annotated_share(report)
    if share < MIN_ANNOTATED_PCT:
        raise ReportError(f"only {share:.1f} % of the pins carried the stopped state's activity, under "
                          f"{MIN_ANNOTATED_PCT:.0f} %")
    internal, switching, leakage, _ = power_groups(report)["total"]
    if not leakage > 0:
        raise ReportError("the stopped state's reading gives no leakage")
    if internal + switching > MAX_STANDBY_DYNAMIC * leakage:
        raise ReportError(f"the stopped state's window holds activity: {internal * 1e9:.3f} nW internal and "
                          f"{switching * 1e9:.3f} nW switching power beside {leakage * 1e9:.3f} nW of leakage")
    lines = [
        f"# stopped state, typical (1.2 V, 25 C): clock low in R at the end of conversion {conversions} (code {code}), "
        f"{window:.0f} ns of the gate-level VCD, {share:.1f} % of the pins annotated",
        f"ctrl_standby_liberty_nw = {leakage * 1e9:.2f}",
        f"ctrl_standby_internal_nw = {internal * 1e9:.3f}",
        f"ctrl_standby_switching_nw = {switching * 1e9:.3f}",
    ]
    return lines, (conversions, code)


def standby_transistors(logs, state):
    """Lines of the stopped state on transistors, from {corner: log} of the bench ctrl_standby; each corner's run
    must have stopped after as many conversions and with the code of state, the Liberty reading's."""
    lines = []
    for corner in STANDBY_CORNERS:
        if corner not in logs:
            raise ReportError(f"no log of the transistors' stopped state at {corner}")
        what = f"the transistors' stopped state at {corner}"
        log = logs[corner]
        power = _printed(log, "standby_nw", what)
        ran = (_printed(log, "standby_conversions", what), _printed(log, "standby_code", what))
        if ran != state:
            raise ReportError(f"{what} followed {ran[0]:.0f} conversions to code {ran[1]:.0f}, the Liberty "
                              f"reading {state[0]} to code {state[1]}")
        if not power > 0:
            raise ReportError(f"{what} draws {power} nW")
        lines.append(f"ctrl_standby_{corner}_nw = {power:.2f}")
    return lines


def figures(reports, logs, standby):
    reports, logs, standby = Path(reports), Path(logs), Path(standby)
    finish = read(reports / "6_finish.rpt")
    route_log = read(logs / "5_2_route.log")
    drc = route_drc(read(reports / "5_route_drc.rpt"), route_log)
    nets, pins = antennas(route_log)
    wires = electrical(finish)
    layout, density = layout_drc(read(reports / "6_drc.lyrdb"))
    slack_report = read(reports / "6_corner_slack.rpt")
    slack = corner_slack(slack_report)
    gates = gating(slack_report)
    watts = power(finish)
    typical, share = typical_power(read(reports / "6_activity_power.rpt"),
                                   read(reports / "6_activity_power_as_read.rpt"), read(logs / "6_activity.log"))
    lines = [
        f"# router DRC {drc}, antenna nets {nets} and pins {pins}, slew {wires['slew']}, "
        f"capacitance {wires['cap']}, fanout {wires['fanout']}, KLayout DRC {layout} "
        f"(and {density} chip-level density rules, not judged on a block)",
    ]
    for corner in CORNERS:
        lines.append(f"# {corner}: setup slack {slack[corner][0]:.3f} ns, hold slack {slack[corner][1]:.3f} ns, "
                     f"power {watts[corner] * 1e6:.2f} uW with the flow's default activity")
        lines.append(f"# {corner}: clock-gating checks on {gates[corner][2]} enables, setup slack "
                     f"{gates[corner][0]:.3f} ns, hold slack {gates[corner][1]:.3f} ns")
    lines += [
        f"violations = {drc + nets + sum(wires.values()) + layout}",
        f"setup_slack_ns = {min(slack[c][0] for c in CORNERS):.3f}",
        f"hold_slack_ns = {min(slack[c][1] for c in CORNERS):.3f}",
        f"gating_setup_slack_ns = {min(gates[c][0] for c in CORNERS):.3f}",
        f"gating_hold_slack_ns = {min(gates[c][1] for c in CORNERS):.3f}",
        f"gating_enables = {gates[CORNERS[0]][2]}",
    ]
    lines += typical
    lines += [f"ctrl_power_default_{corner}_uw = {watts[corner] * 1e6:.2f}" for corner in CORNERS]
    stopped, state = standby_liberty(read(reports / "6_standby_power.rpt"), read(logs / "6_standby.log"))
    runs = {corner: read(standby / "spec/ctrl_standby" / corner / "command.log") for corner in STANDBY_CORNERS}
    lines += stopped + standby_transistors(runs, state)
    return lines, share


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m model.flow_report REPORTS_DIR LOGS_DIR STANDBY_DIR", file=sys.stderr)
        return 2
    try:
        lines, share = figures(argv[1], argv[2], argv[3])
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if share < MIN_ANNOTATED_PCT:
        print(f"flow_report: only {share:.1f} % of the pins carried annotated activity, under "
              f"{MIN_ANNOTATED_PCT:.0f} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
