#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_flow.py    OpenROAD flow of davgate_ctrl and its figures
# ----------------------------------------------------------------------------
"""Runs the stock OpenROAD flow on davgate_ctrl to its final report.

Prints the worst setup and hold slack over the slow and fast corners, as
the final report times them after extraction, and the detailed router's
violation count. Any flow error or unread report exits non-zero without a
figure.
"""

import json
import math
import os
import shutil
import signal
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "davgate_ctrl", "config.mk")
PLATFORM = "sky130hd"
DESIGN = "davgate_ctrl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# Under the ctrl_flow bench's 20 minutes of the macro's sign-off, so that
# the flow's own log is named when it runs long
TIMEOUT_S = 1080


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def parse_corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack in ns from 6_corner_slack.rpt."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "check", "slack_ns"]:
        raise FlowError("corner slack report has no header")
    slack = {}
    for fields in lines[1:]:
        if len(fields) != 3:
            raise FlowError(f"unreadable corner slack line: {' '.join(fields)}")
        corner, check, value = fields
        if check not in CHECKS:
            raise FlowError(f"unknown check {check}")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"slack of {corner} {check} is not a number: {value}")
        if not math.isfinite(number):
            raise FlowError(f"slack of {corner} {check} is not finite: {value}")
        if (corner, check) in slack:
            raise FlowError(f"{corner} {check} given twice")
        slack[(corner, check)] = number
    missing = [f"{c} {k}" for c in corners for k in CHECKS if (c, k) not in slack]
    if missing:
        raise FlowError(f"corner slack report lacks {', '.join(missing)}")
    return {check: min(slack[(corner, check)] for corner in corners) for check in CHECKS}


def parse_route_violations(text):
    """The detailed router's final violation count from 5_2_route.json."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"route metrics are not JSON: {error}")
    if not isinstance(metrics, dict) or "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("route metrics lack detailedroute__route__drc_errors")
    count = metrics["detailedroute__route__drc_errors"]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"route violation count is not a count: {count!r}")
    return count


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")

    # Stale stages would be reused by make, so the design's folders go first
    for folder in ("logs", "results", "reports", "objects"):
        shutil.rmtree(os.path.join(work, folder, PLATFORM, DESIGN), ignore_errors=True)

    # Qt (for the flow's images) and Yosys (its command history) write to
    # the home folder unless pointed at the run folder
    runtime = os.path.join(work, "runtime")
    os.makedirs(runtime, mode=0o700, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", XDG_RUNTIME_DIR=runtime,
               XDG_STATE_HOME=os.path.join(work, "state"),
               WORK_HOME=work, DESIGN_CONFIG=CONFIG)
    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    log_path = os.path.join(work, "ctrl_flow.log")
    start = time.monotonic()
    # make runs in its own process group, so a time-out stops its tools too
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, env=env, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            returncode = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"flow ran past {TIMEOUT_S} s, see {log_path}")
    elapsed = time.monotonic() - start
    if returncode != 0:
        raise FlowError(f"flow exited {returncode}, see {log_path}")
    print(f"flow wall time {elapsed:.0f} s, log {log_path}", file=sys.stderr)


def figures(work):
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    read(os.path.join(reports, "6_finish.rpt"))
    slack = parse_corner_slack(read(os.path.join(reports, "6_corner_slack.rpt")))
    violations = parse_route_violations(read(os.path.join(logs, "5_2_route.json")))
    return slack["setup"], slack["hold"], violations


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(work, exist_ok=True)
    try:
        run_flow(work)
        setup, hold, violations = figures(work)
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
