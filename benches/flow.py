#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / "sky130hd" / "duntone_logic" / "base"
LOGS = WORK / "logs" / "sky130hd" / "duntone_logic" / "base"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}


class ReportError(Exception):
    pass


# ROUTING

def last_count(pattern, text, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise ReportError(f"the route log gives no {what}")
    return int(counts[-1])


def route_violations(log):
    """Detailed-route violations plus nets that break the antenna rule, from the last count of each."""
    drc = last_count(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log,
                     "count of detailed-route violations")
    antenna = last_count(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log,
                         "count of antenna violations")
    return drc + antenna


# TIMING

def path_slack(path, corner, delay):
    path_type = re.search(r"^Path Type: (\S+)\s*$", path, re.MULTILINE)
    path_corner = re.search(r"^Corner: (\S+)\s*$", path, re.MULTILINE)
    slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", path, re.MULTILINE)
    if not (path_type and path_corner and slack):
        raise ReportError(f"a {corner} {delay} path has no path type, corner or slack")
    if path_type.group(1) != delay or path_corner.group(1) != corner:
        raise ReportError(f"a {path_type.group(1)} path at {path_corner.group(1)} "
                          f"stands under {corner} {delay}")
    return float(slack.group(1))


def corner_slacks(report):
    """Worst slack of every corner and check, in ns, from the sections of the corner report."""
    headings = list(re.finditer(r"^corner (\S+) (\S+)\s*$", report, re.MULTILINE))
    slacks = {}
    for index, heading in enumerate(headings):
        corner, check = heading.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise ReportError(f"unknown section: corner {corner} {check}")
        if (corner, check) in slacks:
            raise ReportError(f"section {corner} {check} is given twice")
        end = headings[index + 1].start() if index + 1 < len(headings) else len(report)
        paths = report[heading.end():end].split("Startpoint:")[1:]
        if not paths:
            raise ReportError(f"section {corner} {check} holds no path")
        slacks[corner, check] = min(path_slack(path, corner, CHECKS[check]) for path in paths)

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ReportError("the corner report has no section " + ", ".join(missing))
    return slacks


def figures(reports, logs):
    try:
        log = (logs / "5_2_route.log").read_text()
        report = (reports / "6_corners.rpt").read_text()
    except OSError as error:
        raise ReportError(str(error)) from error
    values = {"route_violations": str(route_violations(log))}
    for (corner, check), slack in corner_slacks(report).items():
        values[f"{check}_slack_{corner}_ns"] = f"{slack:g}"
    return values


# FLOW

def run_flow(log_path):
    with open(log_path, "w") as log:
        run = subprocess.run([str(ROOT / "scripts" / "flow.sh")], stdout=log,
                             stderr=subprocess.STDOUT, cwd=ROOT)
    if run.returncode != 0:
        tail = pathlib.Path(log_path).read_text().splitlines()[-30:]
        raise ReportError(f"the flow stopped with code {run.returncode}:\n" + "\n".join(tail))
    if not (WORK / "results" / "sky130hd" / "duntone_logic" / "base" / "6_final.gds").is_file():
        raise ReportError("the flow left no final GDS")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run without running the flow")
    args = parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or WORK)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not args.reports_only:
            run_flow(folder / "flow.log")
        values = figures(REPORTS, LOGS)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
