"""Tests of the flow's figures, read from report excerpts in tests/cases."""

import shutil
from pathlib import Path

import pytest

from glosar import flow_reports

CASES = Path(__file__).parent / "cases"


def slack_of(name):
    return flow_reports.read_corner_slack((CASES / name).read_text())


def test_known_slack():
    slack = slack_of("flow_corner_slack.rpt")
    assert slack["slow"] == {"setup": 8.240, "hold": 0.863}
    assert slack["fast"] == {"setup": 9.516, "hold": 0.279}


def test_corners_in_either_order():
    slack = slack_of("flow_corner_slack_reversed.rpt")
    assert slack["fast"] == {"setup": 9.516, "hold": 0.279}
    assert slack["slow"] == {"setup": 8.240, "hold": -0.137}


@pytest.mark.parametrize("name", ["flow_corner_slack_one_corner.rpt", "flow_corner_slack_garbled.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(ValueError):
        slack_of(name)


def test_empty_slack_report_fails():
    with pytest.raises(ValueError):
        flow_reports.read_corner_slack("")


def test_route_violations():
    assert flow_reports.read_route_violations((CASES / "flow_route.json").read_text()) == 0
    assert flow_reports.read_route_violations((CASES / "flow_route_violations.json").read_text()) == 5


def test_route_metrics_without_antenna_count_fail():
    with pytest.raises(ValueError):
        flow_reports.read_route_violations((CASES / "flow_route_no_antenna.json").read_text())


def place(work, route, slack):
    for folder, source, name in (("logs", route, "5_2_route.json"), ("reports", slack, "6_corner_slack.rpt")):
        target = work / folder / flow_reports.STAGE
        target.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, target / name)


def test_command_prints_figures(tmp_path, capsys):
    place(tmp_path, "flow_route.json", "flow_corner_slack_reversed.rpt")
    assert flow_reports.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0", "slack_slow_ns = -0.137", "slack_fast_ns = 0.279"]


def test_command_fails_on_missing_report(tmp_path):
    place(tmp_path, "flow_route.json", "flow_corner_slack.rpt")
    (tmp_path / "reports" / flow_reports.STAGE / "6_corner_slack.rpt").unlink()
    with pytest.raises(OSError):
        flow_reports.main([str(tmp_path)])
