import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import seq_flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def figures(corners="seq_flow_corners.rpt", route_log="seq_flow_route.txt", drc="seq_flow_drc_clean.rpt"):
    return seq_flow.figures(case(corners), case(route_log), case(drc))


# KNOWN ANSWERS

def test_routed_run_gives_its_worst_slacks():
    values = figures()
    assert values["setup_slack_ns"] == pytest.approx(2.471, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(0.213, abs=1e-6)
    assert values["drc_violations"] == 0


def test_router_count_is_the_last_iteration():
    values = figures(route_log="seq_flow_route_dirty.txt", drc="seq_flow_drc_two.rpt")
    assert values["drc_violations"] == 2


def test_command_prints_figures(capsys):
    status = seq_flow.main(["--no-run", "--corners", case("seq_flow_corners.rpt"),
                            "--route-log", case("seq_flow_route.txt"), "--drc", case("seq_flow_drc_clean.rpt")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 2.471", "hold_slack_ns = 0.213", "drc_violations = 0"]


# WORST OF TWO CORNERS

@pytest.mark.parametrize("report", ["seq_flow_slow_first.rpt", "seq_flow_fast_first.rpt"])
def test_negative_slack_is_worst_in_either_order(report):
    values = figures(corners=report)
    assert values["setup_slack_ns"] == pytest.approx(-0.340, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(-0.050, abs=1e-6)


# BROKEN INPUTS

def test_missing_report_fails(tmp_path):
    with pytest.raises(seq_flow.ReportError, match="missing"):
        seq_flow.figures(tmp_path / "6_corners.rpt", case("seq_flow_route.txt"), case("seq_flow_drc_clean.rpt"))
    with pytest.raises(seq_flow.ReportError, match="missing"):
        seq_flow.figures(case("seq_flow_corners.rpt"), case("seq_flow_route.txt"), tmp_path / "5_route_drc.rpt")


def test_missing_report_exits_nonzero(tmp_path):
    status = seq_flow.main(["--no-run", "--corners", str(tmp_path / "6_corners.rpt"),
                            "--route-log", case("seq_flow_route.txt"), "--drc", case("seq_flow_drc_clean.rpt")])
    assert status != 0


def test_empty_report_fails(tmp_path):
    empty = tmp_path / "6_corners.rpt"
    empty.write_text("\n")
    with pytest.raises(seq_flow.ReportError, match="empty"):
        seq_flow.figures(empty, case("seq_flow_route.txt"), case("seq_flow_drc_clean.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(seq_flow.ReportError, match="unparsed"):
        figures(corners="seq_flow_garbled.rpt")


def test_missing_corner_fails():
    with pytest.raises(seq_flow.ReportError, match="fast corner"):
        figures(corners="seq_flow_slow_only.rpt")


def test_other_time_unit_fails(tmp_path):
    report = tmp_path / "6_corners.rpt"
    with open(case("seq_flow_corners.rpt")) as handle:
        report.write_text(handle.read().replace(" time 1ns", " time 1ps"))
    with pytest.raises(seq_flow.ReportError, match="time unit"):
        seq_flow.figures(report, case("seq_flow_route.txt"), case("seq_flow_drc_clean.rpt"))


def test_truncated_route_log_fails():
    with pytest.raises(seq_flow.ReportError, match="did not complete"):
        figures(route_log="seq_flow_route_truncated.txt", drc="seq_flow_drc_two.rpt")


def test_report_disagreeing_with_router_fails():
    with pytest.raises(seq_flow.ReportError, match="router counted"):
        figures(route_log="seq_flow_route.txt", drc="seq_flow_drc_two.rpt")


def test_garbled_drc_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("Tool failed before writing violations\n")
    with pytest.raises(seq_flow.ReportError, match="unparsed"):
        seq_flow.figures(case("seq_flow_corners.rpt"), case("seq_flow_route.txt"), report)
