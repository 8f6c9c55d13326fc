import json
import shutil
from pathlib import Path

import pytest

from illorc import flow_report

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def work_home(tmp_path, corners="corners_slow_setup.rpt", log="5_2_route.log",
              drc="5_route_drc.rpt", lvs="lvs_match"):
    logs, reports = flow_report.folders(tmp_path)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (tmp_path / "lvs").mkdir()
    if corners:
        shutil.copy(CASES / corners, reports / flow_report.CORNER_REPORT)
    if log:
        shutil.copy(CASES / log, logs / flow_report.ROUTE_LOG)
    if drc:
        shutil.copy(CASES / drc, reports / flow_report.DRC_REPORT)
    if lvs:
        shutil.copy(CASES / f"{lvs}.json", tmp_path / flow_report.LVS_JSON)
        shutil.copy(CASES / f"{lvs}.rpt", tmp_path / flow_report.LVS_REPORT)
    return tmp_path


# corner slacks

def test_corner_slacks_known_answer():
    slacks = flow_report.read_corner_slacks(CASES / "corners_slow_setup.rpt")
    assert slacks["slow"] == {"setup": 0.1234, "hold": 0.3}
    assert slacks["fast"] == {"setup": 5.5, "hold": 0.08}


def test_worst_at_slow_setup_and_fast_hold():
    slacks = flow_report.read_corner_slacks(CASES / "corners_slow_setup.rpt")
    assert flow_report.worst_slacks(slacks) == (0.1234, 0.08)


def test_worst_at_fast_setup_and_slow_hold():
    slacks = flow_report.read_corner_slacks(CASES / "corners_fast_setup.rpt")
    assert flow_report.worst_slacks(slacks) == (-0.25, 0.08)


def test_missing_corner_raises():
    with pytest.raises(flow_report.ReportError, match="fast"):
        flow_report.read_corner_slacks(CASES / "corners_no_fast.rpt")


def test_garbled_slack_line_raises():
    with pytest.raises(flow_report.ReportError, match="unparsed"):
        flow_report.read_corner_slacks(CASES / "corners_garbled.rpt")


def test_unconstrained_corner_raises(tmp_path):
    path = tmp_path / "6_corners.rpt"
    path.write_text((CASES / "corners_slow_setup.rpt").read_text().replace(
        "max 5.5000", "max 1000000000000000019884624838656.0000"))
    with pytest.raises(flow_report.ReportError, match="unusable"):
        flow_report.read_corner_slacks(path)


def test_missing_corner_report_raises(tmp_path):
    with pytest.raises(flow_report.ReportError, match="missing"):
        flow_report.read_corner_slacks(tmp_path / "6_corners.rpt")


# route and antenna counts

def test_route_violations_take_the_last_pass():
    count = flow_report.read_route_violations(CASES / "5_2_route.log", CASES / "5_route_drc.rpt")
    assert count == 3


def test_route_report_that_disagrees_raises():
    with pytest.raises(flow_report.ReportError, match="lists 2 violations"):
        flow_report.read_route_violations(CASES / "5_2_route.log", CASES / "5_route_drc_two.rpt")


def test_route_log_without_iterations_raises():
    with pytest.raises(flow_report.ReportError, match="no detailed routing"):
        flow_report.read_route_violations(CASES / "corners_slow_setup.rpt", CASES / "5_route_drc.rpt")


def test_antenna_count_takes_the_final_check():
    assert flow_report.read_antenna_violations(CASES / "5_2_route.log") == 2


def test_antenna_count_absent_raises():
    with pytest.raises(flow_report.ReportError, match="no antenna check"):
        flow_report.read_antenna_violations(CASES / "corners_slow_setup.rpt")


# layout versus schematic

def lvs_errors(name):
    return flow_report.read_lvs_errors(CASES / f"{name}.json", CASES / f"{name}.rpt")


def test_lvs_match_counts_nothing():
    assert lvs_errors("lvs_match") == 0


def test_lvs_swapped_input_counts_nets_devices_and_pins():
    # u2 reads A in place of n1: ten entries of unmatched nets, four of unmatched
    # devices and four pins with no partner
    assert lvs_errors("lvs_pins") == 18


def test_lvs_property_error_counts_although_netgen_says_match():
    assert "Final result: Circuits match uniquely." in (CASES / "lvs_property.rpt").read_text()
    assert lvs_errors("lvs_property") == 1


def test_lvs_without_verdict_raises(tmp_path):
    report = tmp_path / "lvs.rpt"
    report.write_text((CASES / "lvs_match.rpt").read_text().replace("Final result:", "Result:"))
    with pytest.raises(flow_report.ReportError, match="no final result"):
        flow_report.read_lvs_errors(CASES / "lvs_match.json", report)


def test_lvs_mismatch_verdict_is_never_zero(tmp_path):
    report = tmp_path / "lvs.rpt"
    report.write_text((CASES / "lvs_match.rpt").read_text().replace(
        "Final result: Circuits match uniquely.", "Final result: Netlists do not match."))
    assert flow_report.read_lvs_errors(CASES / "lvs_match.json", report) == 1


def test_lvs_of_another_cell_raises(tmp_path):
    cells = json.loads((CASES / "lvs_match.json").read_text())
    cells[-1]["name"] = ["other", "other"]
    path = tmp_path / "lvs.json"
    path.write_text(json.dumps(cells))
    with pytest.raises(flow_report.ReportError, match="no comparison of illorc_logic"):
        flow_report.read_lvs_errors(path, CASES / "lvs_match.rpt")


def test_lvs_truncated_json_raises(tmp_path):
    path = tmp_path / "lvs.json"
    path.write_text((CASES / "lvs_match.json").read_text()[:200])
    with pytest.raises(flow_report.ReportError, match="unreadable"):
        flow_report.read_lvs_errors(path, CASES / "lvs_match.rpt")


# command

def test_command_prints_five_figures(tmp_path, capsys):
    assert flow_report.main([str(work_home(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.1234",
        "hold_slack_ns = 0.0800",
        "route_violations = 3",
        "antenna_violations = 2",
        "lvs_errors = 0",
    ]


@pytest.mark.parametrize("left_out", ["corners", "log", "drc", "lvs"])
def test_command_fails_on_a_missing_report(tmp_path, capsys, left_out):
    assert flow_report.main([str(work_home(tmp_path, **{left_out: None}))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing report" in captured.err
