"""Known answers for the reader of the controller's flow reports (model.flow_report)."""

import shutil
from pathlib import Path

import pytest

from model import flow_report
from model.flow_report import ReportError

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_router_drc_counts_each_violation_and_agrees_with_the_log():
    assert flow_report.route_drc(text("route_drc.rpt"), text("route.log")) == 3


def test_router_drc_of_a_clean_run_is_zero():
    assert flow_report.route_drc("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


LISTED = (CASES / "route_drc.rpt").read_text()


@pytest.mark.parametrize("report, log", [
    (LISTED, "[INFO DRT-0199]   Number of violations = 71.\n"),         # log and report disagree
    ("", "[INFO DRT-0199]   Number of violations = 3.\n"),              # report emptied
    (LISTED, "Design area 4981 um^2\n"),                                # no count in the log
    ("Short at 54.6 32.9\n", "[INFO DRT-0199]   Number of violations = 0.\n"),  # unread report
])
def test_router_drc_fails_on_disagreement_or_garbage(report, log):
    with pytest.raises(ReportError):
        flow_report.route_drc(report, log)


def test_antennas_take_the_last_check():
    assert flow_report.antennas(text("route.log")) == (2, 5)


def test_antennas_fail_without_a_check():
    with pytest.raises(ReportError):
        flow_report.antennas("[INFO DRT-0199]   Number of violations = 0.\n")


def test_electrical_counts():
    assert flow_report.electrical(text("finish.rpt")) == {"slew": 1, "cap": 2, "fanout": 0}


def test_electrical_fails_on_a_missing_or_repeated_count():
    finish = text("finish.rpt")
    with pytest.raises(ReportError):
        flow_report.electrical(finish.replace("max cap violation count 2", "max cap violation count"))
    with pytest.raises(ReportError):
        flow_report.electrical(finish + "\nmax slew violation count 0\n")


def test_layout_drc_separates_chip_level_density_rules():
    assert flow_report.layout_drc(text("drc.lyrdb")) == (1, 2)


@pytest.mark.parametrize("body", [
    "",
    "<report-database><categories>",
    "<report-database><categories/></report-database>",
    "<other/>",
])
def test_layout_drc_fails_on_garbage(body):
    with pytest.raises(ReportError):
        flow_report.layout_drc(body)


def test_corner_slack_reads_both_corners():
    slack = flow_report.corner_slack(text("corner_slack.rpt"))
    assert slack["slow"] == pytest.approx((18.9982, 0.4210))
    assert slack["fast"] == pytest.approx((19.75, 0.1184))


@pytest.mark.parametrize("body", [
    "corner slow setup 18.9982 hold 0.4210\n",                                  # fast missing
    "corner slow setup 18.9982 hold 0.4210\ncorner fast setup -- hold 0.1\n",   # garbled number
    "corner slow setup 18.9982 hold 0.4210\ncorner fast setup 1e30 hold 0.1\n", # nothing constrained
    "corner slow setup 18.9982 hold 0.4210\nfast 19.75 0.1184\n",               # unread line
    "",
])
def test_corner_slack_fails_on_garbage(body):
    with pytest.raises(ReportError):
        flow_report.corner_slack(body)


def test_power_reads_each_corner_total():
    watts = flow_report.power(text("finish.rpt"))
    assert watts["slow"] == pytest.approx(8.61e-6)
    assert watts["fast"] == pytest.approx(1.28e-5)


def test_power_fails_without_a_corner_or_a_section():
    finish = text("finish.rpt")
    with pytest.raises(ReportError):
        flow_report.power(finish.split("Corner: fast")[0])
    with pytest.raises(ReportError):
        flow_report.power(finish.replace("report_power", "report_area"))
    with pytest.raises(ReportError):
        flow_report.power(finish.replace("1.28e-05", "n/a"))


def flow_tree(tmp_path, slack="corner_slack.rpt"):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "drc.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    (reports / "6_corner_slack.rpt").write_text(slack if "\n" in slack else text(slack))
    return reports, logs


def figures_of(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if not line.startswith("#")}


def test_figures_sum_violations_and_take_the_worst_corner(tmp_path):
    found = figures_of(flow_report.figures(*flow_tree(tmp_path)))
    # 3 router DRC + 2 antenna nets + 1 slew + 2 capacitance + 1 KLayout
    assert found == {"violations": 9, "setup_slack_ns": 18.998, "hold_slack_ns": 0.118, "ctrl_power_uw": 12.8}


def test_figures_take_the_worst_corner_in_either_order(tmp_path):
    swapped = "corner slow setup 19.7500 hold 0.1184\ncorner fast setup 18.9982 hold 0.4210\n"
    found = figures_of(flow_report.figures(*flow_tree(tmp_path, swapped)))
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == (18.998, 0.118)


def test_figures_keep_the_sign_of_a_negative_slack(tmp_path):
    negative = "corner slow setup -0.2500 hold 0.1184\ncorner fast setup 18.9982 hold -0.0300\n"
    found = figures_of(flow_report.figures(*flow_tree(tmp_path, negative)))
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == (-0.25, -0.03)


@pytest.mark.parametrize("missing", ["5_route_drc.rpt", "6_finish.rpt", "6_drc.lyrdb", "6_corner_slack.rpt"])
def test_a_missing_report_fails_and_prints_no_figure(tmp_path, capsys, missing):
    reports, logs = flow_tree(tmp_path)
    (reports / missing).unlink()
    assert flow_report.main(["flow_report", str(reports), str(logs)]) == 1
    assert "=" not in capsys.readouterr().out


def test_a_missing_log_fails(tmp_path, capsys):
    reports, logs = flow_tree(tmp_path)
    (logs / "5_2_route.log").unlink()
    assert flow_report.main(["flow_report", str(reports), str(logs)]) == 1
    assert capsys.readouterr().out == ""
