#!/usr/bin/env python3
"""Place and route the sequencer in the stock OpenROAD flow, then time it at the slow and fast corners."""

import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LOGS = "logs/sky130hd/ctrl/base"

# detailed router's DRC count after its last pass, and nets that break the antenna rule
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


def route_violations(text):
    """Routing violations from the detailed router's metrics (JSON)."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"route metrics are not JSON: {error}")
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a table")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metrics: {key} is missing or not a count ({value!r})")
        total += value
    return total


def read_slack(text):
    """Worst slack of each corner and check from `slack CORNER CHECK NS` lines."""
    figures = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "slack":
            continue
        if len(fields) != 4 or fields[1] not in CORNERS or fields[2] not in CHECKS:
            raise FlowError(f"unreadable slack line: {line.strip()}")
        try:
            value = float(fields[3])
        except ValueError:
            raise FlowError(f"slack is not a number: {line.strip()}")
        # the timer gives a huge slack where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no constrained path: {line.strip()}")
        name = f"{fields[2]}_slack_{fields[1]}_ns"
        if name in figures:
            raise FlowError(f"slack given twice: {line.strip()}")
        figures[name] = value
    missing = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in CHECKS
               if f"{check}_slack_{corner}_ns" not in figures]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return figures


def make(flow_home, work, log_path, *targets):
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk",
               f"WORK_HOME={work}", *targets]
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-30:])
        raise FlowError(f"{' '.join(command)} failed ({result.returncode}), see {log_path}:\n{tail}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "flow"))
    args = parser.parse_args(argv)
    work = os.path.abspath(args.work)

    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
            raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
        if not os.environ.get("PDK_ROOT"):
            raise FlowError("PDK_ROOT is not set")

        # FLOW
        # Every run starts empty, so a stale result is never read. The run stops
        # after the final report and skips `make lvs`, which fails as installed
        # (KLayout finds no value for an R, C or L device in the platform's CDL).
        # The filter's decks take the sequencer from scripts/synth_ctrl.tcl, not
        # from this layout.
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        make(flow_home, work, os.path.join(work, "flow.log"))

        # ROUTING
        with open(os.path.join(work, LOGS, "5_2_route.json")) as handle:
            violations = route_violations(handle.read())

        # SLACK
        text = make(flow_home, work, os.path.join(work, "timing.log"),
                    f"RUN_SCRIPT={ROOT}/flow/timing.tcl", "run")
        slack = read_slack(text)
    except (FlowError, OSError) as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and timing took {cpu.ru_utime + cpu.ru_stime:.0f} CPU-seconds")
    print(f"route_violations = {violations}")
    for name, value in slack.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
