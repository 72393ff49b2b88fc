# ----------------------------------------------------------------------------
# test_ctrl_flow.py    flow figures from hand-written reports
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "ctrl_flow.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import ctrl_flow  # noqa: E402
from ctrl_flow import FlowError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Corner slack
# ----------------------------------------------------------------------------

def test_worst_of_corners():
    slack = ctrl_flow.parse_corner_slack(case("ctrl_flow_corners.rpt"))
    assert slack["setup"] == pytest.approx(2.6721, abs=1e-6)
    assert slack["hold"] == pytest.approx(-0.0420, abs=1e-6)


def test_corner_order_does_not_matter():
    forward = ctrl_flow.parse_corner_slack(case("ctrl_flow_corners.rpt"))
    reversed_ = ctrl_flow.parse_corner_slack(case("ctrl_flow_corners_reversed.rpt"))
    assert forward == reversed_


@pytest.mark.parametrize("name", ["ctrl_flow_corners_missing.rpt",
                                  "ctrl_flow_corners_garbled.rpt",
                                  "ctrl_flow_route.json"])
def test_bad_corner_report_fails(name):
    with pytest.raises(FlowError):
        ctrl_flow.parse_corner_slack(case(name))


def test_empty_corner_report_fails():
    with pytest.raises(FlowError):
        ctrl_flow.parse_corner_slack("")


def test_unknown_corner_is_not_enough():
    text = case("ctrl_flow_corners.rpt").replace("fast", "typ")
    with pytest.raises(FlowError):
        ctrl_flow.parse_corner_slack(text)


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

def test_route_violations():
    assert ctrl_flow.parse_route_violations(case("ctrl_flow_route.json")) == 3


@pytest.mark.parametrize("name", ["ctrl_flow_route_missing.json",
                                  "ctrl_flow_route_garbled.json",
                                  "ctrl_flow_corners.rpt"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(FlowError):
        ctrl_flow.parse_route_violations(case(name))


def test_route_count_must_be_a_count():
    for value in ("3.5", "-1", "\"0\"", "true", "null"):
        with pytest.raises(FlowError):
            ctrl_flow.parse_route_violations(
                "{\"detailedroute__route__drc_errors\": %s}" % value)


# ----------------------------------------------------------------------------
# Whole script on a stand-in flow
# ----------------------------------------------------------------------------

def stand_in_flow(tmp_path, recipe):
    """A FLOW_HOME whose Makefile runs recipe in place of the flow."""
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n" + "".join(f"\t{line}\n" for line in recipe))
    work = tmp_path / "run"
    work.mkdir()
    env = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(work))
    return env, work


def write_reports(work, corners="ctrl_flow_corners.rpt", route="ctrl_flow_route.json"):
    reports = work / "reports" / "sky130hd" / "davgate_ctrl" / "base"
    logs = work / "logs" / "sky130hd" / "davgate_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text("finish report\n")
    shutil.copy(os.path.join(CASES, corners), reports / "6_corner_slack.rpt")
    shutil.copy(os.path.join(CASES, route), logs / "5_2_route.json")


def run_script(env):
    return subprocess.run([sys.executable, SCRIPT], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_script_prints_figures(tmp_path):
    # The stand-in flow copies the cases in after the old folders are cleared
    reports = "reports/sky130hd/davgate_ctrl/base"
    logs = "logs/sky130hd/davgate_ctrl/base"
    env, work = stand_in_flow(tmp_path, [
        f"mkdir -p {reports} {logs}",
        f"echo finish > {reports}/6_finish.rpt",
        f"cp {CASES}/ctrl_flow_corners.rpt {reports}/6_corner_slack.rpt",
        f"cp {CASES}/ctrl_flow_route.json {logs}/5_2_route.json",
    ])
    result = run_script(env)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 2.6721",
                                          "hold_slack_ns = -0.0420",
                                          "route_violations = 3"]


def test_failed_flow_prints_nothing(tmp_path):
    env, work = stand_in_flow(tmp_path, ["exit 2"])
    result = run_script(env)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_stale_reports_are_not_read(tmp_path):
    env, work = stand_in_flow(tmp_path, ["true"])
    write_reports(work)
    result = run_script(env)
    assert result.returncode != 0
    assert "=" not in result.stdout
