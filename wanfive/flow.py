"""Sequencer through the stock OpenROAD flow: routing violations and slack at the slow and fast corners."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
CONFIG = ROOT / "flow" / "config.mk"
TOOLS = ["make", "yosys", "openroad"]
SLACK = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (\S+)$", re.M)
# Routing, antenna and Liberty limit violations from the flow's metrics, by stage
VIOLATION_METRICS = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "6_report.json": ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout"],
}


class FlowError(RuntimeError):
    pass


def tools():
    """The flow's home and the tools it calls; a missing one fails the bench."""
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow's Makefile")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not found on PATH: {' '.join(missing)}")
    return Path(home)


def run_flow(home, work):
    """Every stage up to the final report, single-threaded, with all output under work."""
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_HOME={home}", "NUM_CORES=1", "finish"]
    # A make above this one (make signoff runs in parallel) passes its job flags down, and the flow's
    # stages do not build in parallel, so the flow's make starts with none of them.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow exited {result.returncode}; see {work / 'flow.log'}")


def number(text, source):
    try:
        return float(text)
    except ValueError as error:
        raise FlowError(f"{source}: {text!r} is no number") from error


def violations(logs):
    total = 0
    for name, keys in VIOLATION_METRICS.items():
        metrics = logs / name
        if not metrics.is_file():
            raise FlowError(f"missing {metrics}")
        found = json.loads(metrics.read_text())
        for key in keys:
            if key not in found:
                raise FlowError(f"{metrics} has no {key}")
            total += int(number(str(found[key]), key))
    return total


def slacks(reports):
    report = reports / "sequencer_slack.txt"
    if not report.is_file():
        raise FlowError(f"missing {report}")
    found = {name: number(value, report) for name, value in SLACK.findall(report.read_text())}
    if set(found) != {"setup_slack_ns", "hold_slack_ns"}:
        raise FlowError(f"{report} lacks a slack line")
    return found


def main():
    home = tools()
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / "orfs"
    run_flow(home, work)
    tail = Path("ihp-sg13g2", "sequencer", "base")
    count = violations(work / "logs" / tail)
    found = slacks(work / "reports" / tail)
    print(f"violations = {count}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
