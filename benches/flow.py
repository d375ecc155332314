#!/usr/bin/env python3
# ============================================================================
# flow.py  controller through the stock flow, and its figures
# ============================================================================
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_FLOW = ROOT / "flow" / "run_flow.sh"
PLACE = Path("ihp-sg13g2") / "cal_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


class FlowError(RuntimeError):
    """A flow run or report that cannot give the figure asked for."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# routing and antenna reports
# ----------------------------------------------------------------------------
DRC_LINES = [re.compile(pattern) for pattern in (
    r"violation type: \S.*",
    r"\tsrcs: .*",
    r"\tbbox = \(\s*[-\d.]+,\s*[-\d.]+\) - \(\s*[-\d.]+,\s*[-\d.]+\) on Layer \S+",
)]
ANTENNA_LINES = [re.compile(pattern) for pattern in (
    r"Net: \S+",
    r"  Pin: +\S+ \(\S+\)",
    r"    Layer: \S+",
    r"      (Partial|Cumulative) area ratio: +[\d.]+",
    r"      Required ratio: +[\d.]+ \([A-Za-z ]+\) ?(\(VIOLATED\))? *",
)]


def check_lines(path, text, grammar):
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip() and not any(pattern.fullmatch(line) for pattern in grammar):
            raise FlowError(f"{path}:{number}: unexpected line {line.strip()[:60]!r}")


def drc_count(path):
    """Violations in the detailed router's DRC report; a clean run leaves it empty."""
    text = read_text(path)
    check_lines(path, text, DRC_LINES)
    return sum(line.startswith("violation type:") for line in text.splitlines())


def antenna_count(path):
    """Nets that check_antennas lists, each of which must show a violated ratio."""
    text = read_text(path)
    check_lines(path, text, ANTENNA_LINES)
    nets = re.split(r"(?m)^(?=Net: )", text)
    listed = [block for block in nets if block.startswith("Net: ")]
    for block in listed:
        if "(VIOLATED)" not in block:
            raise FlowError(f"{path}: {block.split()[1]} is listed with no violated ratio")
    return len(listed)


def last_count(path, pattern, what):
    """The last count that the route log gives for a report, which must agree with it."""
    found = re.findall(pattern, read_text(path))
    if not found:
        raise FlowError(f"{path}: no {what} count")
    return int(found[-1])


# ----------------------------------------------------------------------------
# timing and size
# ----------------------------------------------------------------------------
def corner_slacks(path):
    """{(corner, check): slack in ns} from the finish stage's own report."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"{path}:{number}: unexpected line {line.strip()[:60]!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"{path}:{number}: {fields[2]!r} is not a number") from None
        # OpenSTA gives a huge slack where nothing is timed
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise FlowError(f"{path}:{number}: no timed path ({fields[2]})")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"{path}:{number}: {fields[0]} {fields[1]} is given twice")
        slacks[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def check_derates(path):
    """The finish stage reads the SDC that write_sdc left, which prints each factor with four decimals."""
    text = read_text(path)
    for line in DERATES:
        if line not in text:
            raise FlowError(f"{path}: the finish stage was timed without '{line}'")


def size(path):
    try:
        metrics = json.loads(read_text(path))
        return {"cells": int(metrics["finish__design__instance__count__stdcell"]),
                "area_um2": float(metrics["finish__design__instance__area__stdcell"])}
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: no cell count or area ({error})") from None


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def figures(work):
    work = Path(work)
    reports = work / "reports" / PLACE
    logs = work / "logs" / PLACE
    results = work / "results" / PLACE

    drc = drc_count(reports / "5_route_drc.rpt")
    antenna = antenna_count(reports / "drt_antennas.log")
    route_log = logs / "5_2_route.log"
    logged_drc = last_count(route_log, r"Number of violations = (\d+)", "routing violation")
    logged_antenna = last_count(route_log, r"ANT-0002\] Found (\d+) net violations", "antenna violation")
    if (drc, antenna) != (logged_drc, logged_antenna):
        raise FlowError(f"reports give {drc} DRC and {antenna} antenna violations, {route_log} gives "
                        f"{logged_drc} and {logged_antenna}")

    check_derates(results / "6_1_fill.sdc")
    slacks = corner_slacks(reports / "6_corner_slack.rpt")

    found = {"violations": drc + antenna, "drc_violations": drc, "antenna_violations": antenna}
    for check in CHECKS:
        found[f"{check}_slack_ns"] = min(slacks[corner, check] for corner in CORNERS)
        for corner in CORNERS:
            found[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    found.update(size(logs / "6_report.json"))
    return found


def run_flow(work):
    """Seconds that the flow took; its messages go to stderr, so that stdout holds figures alone."""
    begun = time.time()
    done = subprocess.run([str(RUN_FLOW), str(work)], cwd=ROOT, stdout=sys.stderr)
    if done.returncode != 0:
        raise FlowError(f"{RUN_FLOW.name} failed (exit {done.returncode})")
    return time.time() - begun


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, help="flow folder (default: $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--reuse", action="store_true", help="read the reports of the last run without running")
    options = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    work = options.work or (Path(folder) / "flow" if folder else ROOT / "build" / "flow")
    try:
        seconds = None if options.reuse else run_flow(work)
        found = figures(work)
        if seconds is not None:
            found["flow_seconds"] = seconds
    except (FlowError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
