#!/usr/bin/env python3
"""Stock OpenROAD flow on the sequencer, printing its slack and routing figures."""

import json
import math
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "benches" / "flow" / "config.mk"
DESIGN = pathlib.Path("sky130hd", "wavid_seq", "base")
THREADS = 2


class FlowReportError(Exception):
    pass


def finite(value, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{source}: {value!r} is not a finite number")
    return value


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error}") from error


def worst_group_slack(path):
    """Lowest slack of a report_checks -format slack_only table, over its path groups."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3 or lines[0] != ["Group", "Slack"] or set(lines[1][0]) != {"-"}:
        raise FlowReportError(f"{path}: no slack table")
    slacks = []
    for fields in lines[2:]:
        if len(fields) != 2:
            raise FlowReportError(f"{path}: unexpected line {' '.join(fields)!r}")
        try:
            slack = float(fields[1])
        except ValueError as error:
            raise FlowReportError(f"{path}: unexpected slack {fields[1]!r}") from error
        slacks.append(finite(slack, path))
    return min(slacks)


def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except ValueError as error:
        raise FlowReportError(f"{path}: {error}") from error
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowReportError(f"{path}: no {key}")
    count = finite(metrics[key], path)
    if count != int(count) or count < 0:
        raise FlowReportError(f"{path}: {count} is not a count")
    return int(count)


def figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    return {
        "setup_slack_ns": worst_group_slack(reports / "6_setup_slow.rpt"),
        "hold_slack_ns": worst_group_slack(reports / "6_hold_fast.rpt"),
        "route_violations": route_violations(logs / "5_2_route.json"),
    }


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowReportError("FLOW_HOME is not set")

    # start from an empty work folder, so that make rebuilds every step
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
    ]
    log_path = work / "flow.log"
    with log_path.open("w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = read_text(log_path).splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowReportError(f"the flow exited with {result.returncode}, log in {log_path}")


def main():
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = base.resolve() / "orfs"
    try:
        run_flow(work)
        results = figures(work)
    except FlowReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
