#!/usr/bin/env python3
"""Sequencer flow figures"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE_PATH = Path("sky130hd") / "aro_seq" / "base"
CORNERS = ("slow", "fast")

NUMBER = r"(-?\d+(?:\.\d+)?)"
DRC_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
WORST_SLACK = re.compile(r"^worst slack (max|min) " + NUMBER + r"$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
PATH_SLACK = re.compile(r"^\s*" + NUMBER + r"\s+slack \((MET|VIOLATED)\)$")


class ReportError(Exception):
    pass


def route_counts(log_text):
    """Return the DRC violations after the last detailed-route iteration and the
    antenna net violations found after it, from the route log."""
    drc = None
    antenna = None
    for line in log_text.splitlines():
        line = line.strip()
        if "DRT-0199" in line:
            match = DRC_COUNT.match(line)
            if not match:
                raise ReportError(f"unparsed route line: {line!r}")
            drc = int(match.group(1))
            antenna = None
        elif "ANT-0002" in line:
            match = ANTENNA_COUNT.match(line)
            if not match:
                raise ReportError(f"unparsed antenna line: {line!r}")
            antenna = int(match.group(1))
    if drc is None:
        raise ReportError("route log has no detailed-route violation count")
    if antenna is None:
        raise ReportError("route log has no antenna check after detailed routing")
    return drc, antenna


def drc_markers(report_text):
    """Count the violations listed in a detailed-route DRC report."""
    return sum(1 for line in report_text.splitlines() if line.strip().startswith("violation type:"))


def corner_slacks(report_text, corner):
    """Return the worst setup and hold slack of one corner's report, in ns.

    The worst of the reported paths must agree with OpenSTA's own worst slack line."""
    lines = report_text.splitlines()
    header = [line for line in lines if line.startswith("corner ")]
    if len(header) != 1 or header[0].split()[1:2] != [corner]:
        raise ReportError(f"report is not for the {corner} corner")

    worst = {}
    paths = {"max": [], "min": []}
    path_type = None
    for line in lines:
        if line.startswith("worst slack"):
            match = WORST_SLACK.match(line.strip())
            if not match:
                raise ReportError(f"unparsed slack line: {line!r}")
            if match.group(1) in worst:
                raise ReportError(f"two 'worst slack {match.group(1)}' lines")
            worst[match.group(1)] = float(match.group(2))
        elif line.startswith("Path Type:"):
            match = PATH_TYPE.match(line.strip())
            if not match:
                raise ReportError(f"unparsed path type: {line!r}")
            path_type = match.group(1)
        elif "slack (" in line:
            match = PATH_SLACK.match(line.rstrip())
            if not match or path_type is None:
                raise ReportError(f"unparsed path slack: {line!r}")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"slack and its verdict disagree: {line!r}")
            paths[path_type].append(slack)
            path_type = None

    slacks = []
    for kind in ("max", "min"):
        if kind not in worst:
            raise ReportError(f"report has no 'worst slack {kind}' line")
        if not paths[kind]:
            raise ReportError(f"report has no {kind} path")
        path_worst = min(paths[kind])
        if not math.isfinite(worst[kind]) or abs(path_worst - worst[kind]) > 2e-4:
            raise ReportError(f"worst {kind} path slack {path_worst} differs from "
                              f"the worst slack line {worst[kind]}")
        slacks.append(path_worst)
    return tuple(slacks)


def read_text(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def flow_figures(work):
    """Read the routed block's figures from a finished run folder."""
    logs = work / "logs" / STAGE_PATH
    reports = work / "reports" / STAGE_PATH

    drc, antenna = route_counts(read_text(logs / "5_2_route.log"))
    markers = drc_markers(read_text(reports / "5_route_drc.rpt"))
    if markers != drc:
        raise ReportError(f"DRC report lists {markers} violations, the route log {drc}")

    figures = {"route_violations": drc + antenna}
    for corner in CORNERS:
        setup, hold = corner_slacks(read_text(reports / f"corner_{corner}.rpt"), corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    return figures


def run_flow(work):
    """Run the flow script and return its wall and CPU seconds."""
    script = ROOT / "flow" / "run.sh"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = subprocess.run(["bash", str(script), str(work)], cwd=ROOT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise ReportError(f"flow script exited with {result.returncode}")
    return wall, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR/flow)")
    args = parser.parse_args()

    if args.out:
        work = Path(args.out)
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        print("flow: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        print(f"flow: running the OpenROAD flow in {work}", flush=True)
        wall, cpu = run_flow(work)
        print(f"flow: wall time {wall:.0f} s, CPU time {cpu:.0f} s", flush=True)
        print("flow: reading the reports", flush=True)
        figures = flow_figures(work.resolve())
    except (ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
