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


GATING = ("gating slow pins 8 setup 206.565903 checks 8 hold 208.944824 checks 8\n"
          "gating fast pins 8 setup 207.633896 checks 8 hold 208.575684 checks 8\n")


def test_gating_reads_both_corners_and_their_enables():
    gates = flow_report.gating(text("corner_slack.rpt"))
    assert gates["slow"] == pytest.approx((206.565903, 208.944824, 8))
    assert gates["fast"] == pytest.approx((207.633896, 208.575684, 8))


def test_gating_takes_the_worst_corner_in_either_order(tmp_path):
    slack = "corner slow setup 19.1 hold 0.3\ncorner fast setup 19.6 hold 0.1\n"
    for a, b in [(-1.5, 3.0), (3.0, -1.5)]:
        body = slack + (f"gating slow pins 8 setup {a} checks 8 hold {b} checks 8\n"
                        f"gating fast pins 8 setup {b} checks 8 hold {a} checks 8\n")
        folder = tmp_path / f"order{a}"
        folder.mkdir()
        found = figures_of(flow_report.figures(*flow_tree(folder, body))[0])
        assert (found["gating_setup_slack_ns"], found["gating_hold_slack_ns"]) == (-1.5, -1.5)


@pytest.mark.parametrize("body", [
    "gating slow pins 8 setup 206.5 checks 8 hold 208.9 checks 8\n",                      # fast missing
    GATING.replace("pins 8 setup 206.565903 checks 8", "pins 8 setup 206.565903 checks 7"),  # an enable unchecked
    GATING.replace("hold 208.575684 checks 8", "hold 208.575684 checks 0"),
    GATING.replace("pins 8", "pins 0").replace("checks 8", "checks 0"),                     # no clock gate
    GATING.replace("setup 207.633896", "setup nan"),                                         # no constrained check
    GATING.replace("setup 207.633896", "setup 1e30"),
    GATING.replace("fast pins 8", "fast pins 9").replace("checks 8 hold 208.575684 checks 8",
                                                          "checks 9 hold 208.575684 checks 9"),  # corners disagree
    GATING.replace("gating fast pins 8 setup", "gating fast pins 8 setp"),                  # unread line
    GATING + GATING.splitlines()[0] + "\n",                                                 # a corner twice
    "",
])
def test_gating_fails_on_garbage(body):
    with pytest.raises(ReportError):
        flow_report.gating("corner slow setup 19.1 hold 0.3\ncorner fast setup 19.6 hold 0.1\n" + body)


def test_corner_slack_passes_over_the_gating_lines():
    assert flow_report.corner_slack(text("corner_slack.rpt"))["fast"] == pytest.approx((19.75, 0.1184))


ACTIVITY = (CASES / "activity_power.rpt").read_text()
AS_READ = (CASES / "activity_power_as_read.rpt").read_text()
RUN = (CASES / "activity.log").read_text()


def annotation(vcd, unannotated, report=ACTIVITY):
    return report.replace("vcd          1029\nunannotated     0", f"vcd          {vcd}\nunannotated     {unannotated}")


def test_clock_input_takes_the_larger_total():
    assert flow_report.clock_input(ACTIVITY) == pytest.approx(64.222e-15)
    assert flow_report.clock_input(ACTIVITY.replace("0.053137-0.064222", "0.064222-0.053137")) == \
        pytest.approx(64.222e-15)
    assert flow_report.clock_input(ACTIVITY.replace("0.053137-0.064222", "0.032")) == pytest.approx(32e-15)


@pytest.mark.parametrize("report", [
    ACTIVITY.split("report_net clk")[0],                                  # no section
    ACTIVITY.replace(" Total capacitance: 0.053137-0.064222\n", ""),      # no total
    ACTIVITY.replace("0.053137-0.064222", "n/a"),
    ACTIVITY.replace("0.053137-0.064222", "0.0-0.0"),
    ACTIVITY.replace("0.053137-0.064222", "0.05-0.06-0.07"),
])
def test_clock_input_fails_on_garbage(report):
    with pytest.raises(ReportError):
        flow_report.clock_input(report)


def test_annotated_share_of_the_pins():
    assert flow_report.annotated_share(ACTIVITY) == pytest.approx(100.0)
    assert flow_report.annotated_share(annotation(37, 992)) == pytest.approx(100 * 37 / 1029)
    assert flow_report.annotated_share(annotation(992, 37)) == pytest.approx(100 * 992 / 1029)


@pytest.mark.parametrize("report", [
    ACTIVITY.replace("report_activity_annotation\n", ""),           # no annotation section
    ACTIVITY.replace("unannotated     0\n", ""),                    # no unannotated count
    ACTIVITY.replace("vcd          1029", "vcd          many"),     # garbled count
    ACTIVITY.replace("vcd          1029", "vcd 1029\nvcd 1029"),    # repeated
    annotation(0, 0),
])
def test_annotated_share_fails_on_garbage(report):
    with pytest.raises(ReportError):
        flow_report.annotated_share(report)


def test_power_groups_at_typical():
    groups = flow_report.power_groups(ACTIVITY)
    assert groups["clock"] == pytest.approx((1.567886e-06, 1.825150e-06, 8.076887e-09, 3.401113e-06))
    assert groups["sequential"][3] == pytest.approx(3.745365e-06)
    assert groups["total"][3] == pytest.approx(8.668559e-06)
    assert flow_report.power_groups(AS_READ)["sequential"][3] == pytest.approx(7.642993e-06)


@pytest.mark.parametrize("report", [
    ACTIVITY.replace("report_power\n", ""),                                          # no power section
    ACTIVITY.replace("Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%\n", ""),
    ACTIVITY.replace("3.745365e-06  43.2%", "n/a  43.2%"),                           # garbled total
    ACTIVITY.replace("3.745365e-06  43.2%", "7.490730e-06  43.2%"),                  # parts that don't add up
    ACTIVITY.replace("8.668559e-06 100.0%", "1.733712e-05 100.0%"),                  # groups that don't add up
    ACTIVITY.replace("Clock ", "Clock  1.0e-06"),                                       # a fifth number
    ACTIVITY.replace("report_net clk", "Clock 1 1 1 3 1.0%\nreport_net clk", 1),       # repeated group
])
def test_power_groups_fail_on_garbage(report):
    with pytest.raises(ReportError):
        flow_report.power_groups(report)


def test_typical_power_splits_the_total():
    lines, share = flow_report.typical_power(ACTIVITY, AS_READ, RUN)
    found = figures_of(lines)
    assert share == pytest.approx(100.0)
    assert found["ctrl_power_uw"] == pytest.approx(8.67)
    assert found["ctrl_power_annotated_pct"] == pytest.approx(100.0)
    assert found["ctrl_power_clock_uw"] == pytest.approx(3.393)          # internal and switching, no leakage
    assert found["ctrl_power_sequential_uw"] == pytest.approx(3.719)
    assert found["ctrl_power_combinational_uw"] == pytest.approx(1.495)
    assert found["ctrl_power_leakage_uw"] == pytest.approx(0.061)
    assert found["ctrl_power_liberty_as_read_uw"] == pytest.approx(12.61)
    parts = sum(found[f"ctrl_power_{name}_uw"] for name in ("clock", "sequential", "combinational", "leakage"))
    assert parts == pytest.approx(found["ctrl_power_uw"], abs=0.01)


def test_typical_power_takes_each_reading_from_its_own_report():
    found = figures_of(flow_report.typical_power(AS_READ, ACTIVITY, RUN)[0])
    assert (found["ctrl_power_uw"], found["ctrl_power_liberty_as_read_uw"]) == (12.61, 8.67)


def test_two_readings_of_different_annotation_fail():
    with pytest.raises(ReportError):
        flow_report.typical_power(ACTIVITY, annotation(1000, 29, AS_READ), RUN)


@pytest.mark.parametrize("log", [
    RUN.replace("failures = 0", "failures = 3"),               # the netlist did not convert
    RUN.replace("conversions = 200", "conversions = 199"),     # too short a record
    RUN.replace("conversions = 200\n", ""),                    # no count
    RUN.replace("failures = 0", "failures = none"),            # garbled count
    RUN + "failures = 0\n",                                    # printed twice
    "",
])
def test_typical_power_fails_on_a_run_that_did_not_convert(log):
    with pytest.raises(ReportError):
        flow_report.typical_power(ACTIVITY, AS_READ, log)


def test_typical_power_fails_on_macro_power():
    report = ACTIVITY.replace("Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00",
                              "Macro                1.000000e-06 0.000000e+00 0.000000e+00 1.000000e-06")
    report = report.replace("Total                5.689671e-06", "Total                6.689671e-06")
    report = report.replace("8.668559e-06 100.0%", "9.668559e-06 100.0%")
    flow_report.power_groups(report)
    with pytest.raises(ReportError, match="macro"):
        flow_report.typical_power(report, AS_READ, RUN)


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


def flow_tree(tmp_path, slack="corner_slack.rpt", activity=ACTIVITY, as_read=AS_READ):
    reports, logs, standby = tmp_path / "reports", tmp_path / "logs", tmp_path / "standby"
    reports.mkdir()
    logs.mkdir()
    for corner in flow_report.STANDBY_CORNERS:
        (standby / "spec/ctrl_standby" / corner).mkdir(parents=True)
        shutil.copy(CASES / f"standby_{corner}.log", standby / "spec/ctrl_standby" / corner / "command.log")
    shutil.copy(CASES / "standby_power.rpt", reports / "6_standby_power.rpt")
    shutil.copy(CASES / "standby.log", logs / "6_standby.log")
    (reports / "6_activity_power.rpt").write_text(activity)
    (reports / "6_activity_power_as_read.rpt").write_text(as_read)
    shutil.copy(CASES / "activity.log", logs / "6_activity.log")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "drc.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    (reports / "6_corner_slack.rpt").write_text(slack if "\n" in slack else text(slack))
    return reports, logs, standby


def figures_of(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if not line.startswith("#")}


def test_figures_sum_violations_and_take_the_worst_corner(tmp_path):
    lines, share = flow_report.figures(*flow_tree(tmp_path))
    found = figures_of(lines)
    # 3 router DRC + 2 antenna nets + 1 slew + 2 capacitance + 1 KLayout
    assert (found["violations"], found["setup_slack_ns"], found["hold_slack_ns"]) == (9, 18.998, 0.118)
    assert (found["ctrl_power_uw"], found["ctrl_power_annotated_pct"], share) == (8.67, 100.0, 100.0)
    assert (found["ctrl_power_default_slow_uw"], found["ctrl_power_default_fast_uw"]) == (8.61, 12.8)
    assert (found["gating_setup_slack_ns"], found["gating_hold_slack_ns"], found["gating_enables"]) == \
        (206.566, 208.576, 8)
    assert (found["ctrl_clk_input_ff"], found["ctrl_clk_input_uw"]) == (64.2, 0.222)


def test_figures_take_the_worst_corner_in_either_order(tmp_path):
    swapped = "corner slow setup 19.7500 hold 0.1184\ncorner fast setup 18.9982 hold 0.4210\n" + GATING
    found = figures_of(flow_report.figures(*flow_tree(tmp_path, swapped))[0])
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == (18.998, 0.118)


def test_figures_keep_the_sign_of_a_negative_slack(tmp_path):
    negative = "corner slow setup -0.2500 hold 0.1184\ncorner fast setup 18.9982 hold -0.0300\n" + GATING
    found = figures_of(flow_report.figures(*flow_tree(tmp_path, negative))[0])
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == (-0.25, -0.03)


@pytest.mark.parametrize("vcd, unannotated, code", [(1029, 0, 0), (927, 102, 0), (926, 103, 1), (37, 992, 1)])
def test_a_share_under_90_percent_fails_after_printing(tmp_path, capsys, vcd, unannotated, code):
    reports, logs, standby = flow_tree(tmp_path, activity=annotation(vcd, unannotated),
                                       as_read=annotation(vcd, unannotated, AS_READ))
    assert flow_report.main(["flow_report", str(reports), str(logs), str(standby)]) == code
    found = figures_of(capsys.readouterr().out.splitlines())
    assert found["ctrl_power_annotated_pct"] == pytest.approx(100 * vcd / 1029, abs=0.05)


@pytest.mark.parametrize("missing", ["5_route_drc.rpt", "6_finish.rpt", "6_drc.lyrdb", "6_corner_slack.rpt",
                                     "6_activity_power.rpt", "6_activity_power_as_read.rpt", "6_standby_power.rpt"])
def test_a_missing_report_fails_and_prints_no_figure(tmp_path, capsys, missing):
    reports, logs, standby = flow_tree(tmp_path)
    (reports / missing).unlink()
    assert flow_report.main(["flow_report", str(reports), str(logs), str(standby)]) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("missing", ["5_2_route.log", "6_activity.log", "6_standby.log"])
def test_a_missing_log_fails(tmp_path, capsys, missing):
    reports, logs, standby = flow_tree(tmp_path)
    (logs / missing).unlink()
    assert flow_report.main(["flow_report", str(reports), str(logs), str(standby)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("corner", flow_report.STANDBY_CORNERS)
def test_a_missing_transistor_run_fails(tmp_path, capsys, corner):
    reports, logs, standby = flow_tree(tmp_path)
    (standby / "spec/ctrl_standby" / corner / "command.log").unlink()
    assert flow_report.main(["flow_report", str(reports), str(logs), str(standby)]) == 1
    assert capsys.readouterr().out == ""


def test_the_report_needs_the_standby_folder(tmp_path, capsys):
    reports, logs, _ = flow_tree(tmp_path)
    assert flow_report.main(["flow_report", str(reports), str(logs)]) == 2


STANDBY = (CASES / "standby_power.rpt").read_text()
STANDBY_RUN = (CASES / "standby.log").read_text()
STANDBY_TT = (CASES / "standby_tt.log").read_text()
STANDBY_FF = (CASES / "standby_ff_hot.log").read_text()


def test_standby_at_typical_is_the_leakage_of_the_stopped_state():
    lines, state = flow_report.standby_liberty(STANDBY, STANDBY_RUN)
    found = figures_of(lines)
    assert found["ctrl_standby_liberty_nw"] == pytest.approx(60.0)
    assert (found["ctrl_standby_internal_nw"], found["ctrl_standby_switching_nw"]) == (0.0, 0.0)
    assert state == (1, 454)


def standby_report(internal=0.0, switching=0.0):
    """The stopped state's report with some internal and switching power in its sequential group."""
    dynamic = f"{internal:.6e} {switching:.6e}"
    report = STANDBY.replace("Sequential           0.000000e+00 0.000000e+00 2.500000e-08 2.500000e-08",
                             f"Sequential           {dynamic} 2.500000e-08 {2.5e-8 + internal + switching:.6e}")
    return report.replace("Total                0.000000e+00 0.000000e+00 6.000000e-08 6.000000e-08",
                          f"Total                {dynamic} 6.000000e-08 {6e-8 + internal + switching:.6e}")


@pytest.mark.parametrize("internal, switching", [(1.2e-9, 0.0), (0.0, 1.2e-9), (3e-11, 4e-11)])
def test_a_standby_window_with_activity_fails(internal, switching):
    report = standby_report(internal, switching)
    flow_report.power_groups(report)
    with pytest.raises(ReportError, match="activity"):
        flow_report.standby_liberty(report, STANDBY_RUN)


def test_a_standby_window_with_activity_below_a_thousandth_of_the_leakage_passes():
    lines, _ = flow_report.standby_liberty(standby_report(2e-11, 2e-11), STANDBY_RUN)
    found = figures_of(lines)
    assert (found["ctrl_standby_internal_nw"], found["ctrl_standby_switching_nw"]) == (0.02, 0.02)


@pytest.mark.parametrize("report", [
    annotation(37, 992, STANDBY),
    annotation(900, 129, STANDBY),
    STANDBY.replace("report_power\n", ""),
    STANDBY.replace("2.500000e-08 2.500000e-08", "n/a 2.500000e-08"),
    STANDBY.replace("6.000000e-08 6.000000e-08", "0.000000e+00 0.000000e+00").replace(
        "2.500000e-08 2.500000e-08", "0.000000e+00 0.000000e+00").replace(
        "3.500000e-08 3.500000e-08", "0.000000e+00 0.000000e+00"),
    "",
])
def test_a_garbled_or_unannotated_standby_report_fails(report):
    with pytest.raises(ReportError):
        flow_report.standby_liberty(report, STANDBY_RUN)


@pytest.mark.parametrize("log", [
    STANDBY_RUN.replace("failures = 0", "failures = 1"),
    STANDBY_RUN.replace("conversions = 1", "conversions = 0"),
    STANDBY_RUN.replace("standby_end_ns = 17083.322", "standby_end_ns = 7083.322"),
    STANDBY_RUN.replace("standby_code = 454\n", ""),
    STANDBY_RUN.replace("standby_code = 454", "standby_code = 45.4"),
    STANDBY_RUN.replace("standby_start_ns = 7083.322", "standby_start_ns = soon"),
    STANDBY_RUN + "standby_code = 454\n",
    "",
])
def test_a_garbled_standby_run_fails(log):
    with pytest.raises(ReportError):
        flow_report.standby_liberty(STANDBY, log)


def test_standby_on_transistors_at_each_corner():
    found = figures_of(flow_report.standby_transistors({"tt": STANDBY_TT, "ff_hot": STANDBY_FF}, (1, 454)))
    assert found == {"ctrl_standby_tt_nw": 59.04, "ctrl_standby_ff_hot_nw": 612.5}


def test_standby_on_transistors_keeps_each_corner_apart():
    found = figures_of(flow_report.standby_transistors({"tt": STANDBY_FF, "ff_hot": STANDBY_TT}, (1, 454)))
    assert found == {"ctrl_standby_tt_nw": 612.5, "ctrl_standby_ff_hot_nw": 59.04}


@pytest.mark.parametrize("state", [(1, 455), (2, 454)])
def test_standby_on_transistors_in_another_state_fails(state):
    with pytest.raises(ReportError, match="Liberty"):
        flow_report.standby_transistors({"tt": STANDBY_TT, "ff_hot": STANDBY_FF}, state)


@pytest.mark.parametrize("log", [
    STANDBY_TT.replace("standby_nw = 59.040\n", ""),
    STANDBY_TT.replace("standby_nw = 59.040", "standby_nw = nan"),
    STANDBY_TT.replace("standby_nw = 59.040", "standby_nw = -59.040"),
    STANDBY_TT.replace("standby_code = 454\n", ""),
    STANDBY_TT + "standby_nw = 59.040\n",
    "",
])
def test_a_garbled_transistor_log_fails(log):
    with pytest.raises(ReportError):
        flow_report.standby_transistors({"tt": log, "ff_hot": STANDBY_FF}, (1, 454))
    with pytest.raises(ReportError):
        flow_report.standby_transistors({"tt": STANDBY_TT, "ff_hot": log}, (1, 454))


def test_a_missing_corner_fails():
    with pytest.raises(ReportError, match="ff_hot"):
        flow_report.standby_transistors({"tt": STANDBY_TT}, (1, 454))


def test_figures_end_with_the_standby_figures(tmp_path):
    lines, _ = flow_report.figures(*flow_tree(tmp_path))
    found = figures_of(lines)
    assert (found["ctrl_standby_liberty_nw"], found["ctrl_standby_tt_nw"], found["ctrl_standby_ff_hot_nw"]) == (
        60.0, 59.04, 612.5)
    names = [line.split(" = ")[0] for line in lines if not line.startswith("#")]
    assert names[-5:] == ["ctrl_standby_liberty_nw", "ctrl_standby_internal_nw", "ctrl_standby_switching_nw",
                          "ctrl_standby_tt_nw", "ctrl_standby_ff_hot_nw"]
