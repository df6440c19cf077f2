import os
import pathlib
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "flow"))
import run_flow
from run_flow import FlowReportError

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(run_flow.__file__)


def make_work(tmp_path, setup="flow_setup_slow.rpt", hold="flow_hold_fast.rpt", route="flow_route.json"):
    reports = tmp_path / "reports" / run_flow.DESIGN
    logs = tmp_path / "logs" / run_flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in ((setup, reports / "6_setup_slow.rpt"), (hold, reports / "6_hold_fast.rpt"),
                         (route, logs / "5_2_route.json")):
        if case:
            shutil.copy(CASES / case, target)
    return tmp_path


def test_known_answer(tmp_path):
    result = run_flow.figures(make_work(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(32.2226)
    assert result["hold_slack_ns"] == pytest.approx(0.1835)
    assert result["route_violations"] == 0


def test_worst_group_in_either_order():
    # the lowest slack is last in one table and first in the other, and negative there
    assert run_flow.worst_group_slack(CASES / "flow_hold_fast.rpt") == pytest.approx(0.1835)
    assert run_flow.worst_group_slack(CASES / "flow_hold_negative.rpt") == pytest.approx(-0.052)


def test_violations_counted():
    assert run_flow.route_violations(CASES / "flow_route_violations.json") == 7


@pytest.mark.parametrize("case", ["flow_slack_truncated.rpt", "flow_slack_infinite.rpt", "flow_slack_no_paths.rpt"])
def test_garbled_slack_fails(case):
    with pytest.raises(FlowReportError):
        run_flow.worst_group_slack(CASES / case)


@pytest.mark.parametrize("case", ["flow_route_truncated.json", "flow_route_no_count.json"])
def test_garbled_route_fails(case):
    with pytest.raises(FlowReportError):
        run_flow.route_violations(CASES / case)


@pytest.mark.parametrize("missing", ["setup", "hold", "route"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(FlowReportError):
        run_flow.figures(make_work(tmp_path, **{missing: None}))


def run_script(tmp_path, flow_home):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("FLOW_HOME", None)
    if flow_home:
        env["FLOW_HOME"] = str(flow_home)
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def test_failed_flow_prints_no_figure(tmp_path):
    empty = tmp_path / "no_flow"
    empty.mkdir()
    for flow_home in (None, empty):
        result = run_script(tmp_path, flow_home)
        assert result.returncode != 0
        assert "=" not in result.stdout
