#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "flow"
REPORTS = RUN / "reports" / "sky130hd" / "adc8_seq" / "base"
LOGS = RUN / "logs" / "sky130hd" / "adc8_seq" / "base"
FLOW_LOG = ROOT / "build" / "flow.log"

CORNERS = ("slow", "fast")
SIDES = ("max", "min")
UNITS = ("time", "capacitance", "resistance", "voltage", "current", "power", "distance")


class ReportError(Exception):
    pass


def read_report(path, allow_empty=False):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    text = path.read_text()
    if not allow_empty and not text.strip():
        raise ReportError(f"{path}: empty")
    return text


# PER-CORNER SLACK
# The final-report hook writes OpenSTA's units, then a slack_only table for
# each corner and each side (max is setup, min is hold).

def corner_slacks(text, name="corner report"):
    slacks = {}
    section = None
    time_unit = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if section is None and len(words) == 2 and words[0] in UNITS:
            if words[0] == "time":
                time_unit = words[1]
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[1] not in CORNERS or words[2] not in SIDES:
                raise ReportError(f"{name} line {number}: unknown section: {line.strip()}")
            section = (words[1], words[2])
            if section in slacks:
                raise ReportError(f"{name} line {number}: {section[0]} {section[1]} given twice")
            slacks[section] = []
            continue
        match = re.fullmatch(r"\S+\s+(-?\d+(?:\.\d+)?)", line.strip())
        if section is None or match is None:
            raise ReportError(f"{name} line {number}: unparsed: {line.strip()}")
        slacks[section].append(float(match[1]))

    if time_unit != "1ns":
        raise ReportError(f"{name}: time unit {time_unit}, not 1ns")
    worst = {}
    for corner in CORNERS:
        for side in SIDES:
            if not slacks.get((corner, side)):
                raise ReportError(f"{name}: no {side} slack at the {corner} corner")
            worst[corner, side] = min(slacks[corner, side])
    return worst


# ROUTING VIOLATIONS
# The router writes an empty report when it ends clean, so its count is taken
# from the log's last iteration and the report must hold exactly that many.

def router_count(text, name="route log"):
    counts = list(re.finditer(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.M))
    if not counts:
        raise ReportError(f"{name}: no violation count from the detailed router")
    if "[INFO DRT-0198] Complete detail routing." not in text[counts[-1].end():]:
        raise ReportError(f"{name}: the detailed router did not complete after its last count")
    return int(counts[-1][1])


def drc_entries(text, name="DRC report"):
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line[0].isspace() and count):
            raise ReportError(f"{name} line {number}: unparsed: {line.strip()}")
    return count


def figures(corners_path, route_log_path, drc_path):
    worst = corner_slacks(read_report(corners_path), str(corners_path))
    violations = router_count(read_report(route_log_path), str(route_log_path))
    entries = drc_entries(read_report(drc_path, allow_empty=True), str(drc_path))
    if entries != violations:
        raise ReportError(f"{drc_path}: {entries} entries, but the router counted {violations}")
    return {
        "setup_slack_ns": min(worst[corner, "max"] for corner in CORNERS),
        "hold_slack_ns": min(worst[corner, "min"] for corner in CORNERS),
        "drc_violations": violations,
    }


# FLOW RUN

def run_flow():
    start = time.monotonic()
    with open(FLOW_LOG, "w") as log:
        status = subprocess.run([str(ROOT / "flow" / "run.sh")], stdout=log, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    if status != 0:
        tail = FLOW_LOG.read_text().splitlines()[-20:]
        raise ReportError("flow/run.sh failed with status %d, log %s\n%s" % (status, FLOW_LOG, "\n".join(tail)))
    print(f"flow: {seconds:.0f} s wall time on 2 cores, log {FLOW_LOG.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sequencer slack and routing violations from the OpenROAD flow")
    parser.add_argument("--no-run", action="store_true", help="read the reports of a finished run")
    parser.add_argument("--corners", default=REPORTS / "6_corners.rpt")
    parser.add_argument("--route-log", default=LOGS / "5_2_route.log")
    parser.add_argument("--drc", default=REPORTS / "5_route_drc.rpt")
    args = parser.parse_args(argv)

    try:
        if not args.no_run:
            FLOW_LOG.parent.mkdir(parents=True, exist_ok=True)
            run_flow()
        values = figures(args.corners, args.route_log, args.drc)
    except (ReportError, OSError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"drc_violations = {values['drc_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
