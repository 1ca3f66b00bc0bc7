#!/usr/bin/env python3
"""kapseg_ctrl through the stock OpenROAD flow, with the routed block's violations and slacks as figures."""
import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "kapseg_ctrl" / "config.mk"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
THREADS = 2


class ReportError(Exception):
    pass


def route_violations(path):
    """Detailed-route DRC and antenna violations from the metrics that the route step writes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"missing route metrics: {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"unread route metrics {path}: {error}") from None
    found = {}
    for name, key in (("drc_violations", "detailedroute__route__drc_errors"),
                      ("antenna_violations", "detailedroute__antenna__violating__nets")):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        # bool is an int in Python
        if type(value) is not int or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        found[name] = value
    return found


def corner_slacks(path):
    """{(check, corner): worst slack in ns} from the report of corner_slack.tcl: under each
    'CHECK CORNER' line, OpenSTA's slack_only table with one row per path group."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"missing slack report: {path}")
    sections = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 2 and words[0] in CHECKS and not re.fullmatch(r"[-+\d.eE]+", words[1]):
            current = (words[0], words[1])
            if current in sections:
                raise ReportError(f"{path}:{number}: second section {line.strip()!r}")
            sections[current] = []
        elif current is None:
            raise ReportError(f"{path}:{number}: line before any section: {line.strip()!r}")
        elif words == ["Group", "Slack"] or re.fullmatch(r"-+", line.strip()):
            continue
        elif len(words) == 2 and re.fullmatch(r"[-+]?\d+(\.\d+)?", words[1]):
            sections[current].append(float(words[1]))
        else:
            raise ReportError(f"{path}:{number}: unread line {line.strip()!r}")
    worst = {}
    for check in CHECKS:
        for corner in CORNERS:
            values = sections.get((check, corner))
            if not values:
                raise ReportError(f"{path}: no {check} slack at corner {corner}")
            worst[(check, corner)] = min(values)
    return worst


def figures(reports, logs):
    """The bench's figures as (name, value) lines, in the order printed."""
    violations = route_violations(pathlib.Path(logs) / "5_2_route.json")
    slacks = corner_slacks(pathlib.Path(reports) / "6_corner_slack.rpt")
    lines = [(name, str(value)) for name, value in violations.items()]
    for check in CHECKS:
        for corner in CORNERS:
            lines.append((f"{check}_slack_ns", f"{slacks[(check, corner)]:.4f}"))
    return lines


def run_flow(work, flow_home):
    makefile = flow_home / "Makefile"
    if not makefile.is_file():
        raise ReportError(f"no ORFS Makefile at {makefile}")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    # an outer make's jobserver and flags must not reach the flow
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "finish"]
    log = work / "make.log"
    start = time.monotonic()
    with log.open("w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            raise ReportError(f"make did not start: {error}") from None
    seconds = time.monotonic() - start
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise ReportError(f"the flow stopped (make exit {result.returncode}), {log}:\n" + "\n".join(tail))
    return seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()

    base = pathlib.Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = (base / "flow").resolve()
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    run = pathlib.Path("ihp-sg13g2") / "kapseg_ctrl" / "base"
    try:
        seconds = None if args.read_only else run_flow(work, flow_home)
        gds = work / "results" / run / "6_final.gds"
        if not gds.is_file():
            raise ReportError(f"the flow wrote no {gds}")
        lines = figures(work / "reports" / run, work / "logs" / run)
    except ReportError as error:
        print(f"error: flow: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    if seconds is not None:
        print(f"flow_wall_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
