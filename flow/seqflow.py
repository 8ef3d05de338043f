#!/usr/bin/env python3
"""seqflow bench: route clamp_selftest and print its slack and violations."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("slow", "fast")
RUN = os.path.join("sky130hd", "clamp_selftest", "base")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def path_slacks(text):
    """(corner, max or min, slack) for every path of a report_checks report."""
    if "No paths found" in text:
        raise ReportError("timing report has no paths")
    blocks = re.split(r"^Startpoint:", text, flags=re.MULTILINE)
    if blocks[0].strip():
        raise ReportError("timing report does not start with a path")
    paths = []
    for number, block in enumerate(blocks[1:], 1):
        path_type = re.search(r"^Path Type: (max|min)\s*$", block, re.MULTILINE)
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.MULTILINE)
        slacks = [SLACK.match(line) for line in block.splitlines()]
        slacks = [match for match in slacks if match]
        if not path_type or not corner or len(slacks) != 1:
            raise ReportError(f"timing report path {number} cannot be read")
        slack = float(slacks[0].group(1))
        if (slack < 0) != (slacks[0].group(2) == "VIOLATED"):
            raise ReportError(f"timing report path {number}: slack {slack} "
                              f"marked {slacks[0].group(2)}")
        paths.append((corner.group(1), path_type.group(1), slack))
    return paths


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack of each corner, and over all of them."""
    worst = {}
    for corner, path_type, slack in path_slacks(text):
        if corner not in corners:
            raise ReportError(f"timing report has an unknown corner {corner}")
        key = (corner, path_type)
        worst[key] = min(slack, worst.get(key, slack))
    for corner in corners:
        for path_type in ("max", "min"):
            if (corner, path_type) not in worst:
                raise ReportError(f"timing report has no {path_type} path at {corner}")
    setup = min(worst[(corner, "max")] for corner in corners)
    hold = min(worst[(corner, "min")] for corner in corners)
    return setup, hold, worst


def route_violations(report, log):
    """Detailed-route DRC markers, checked against the router's own count."""
    count = 0
    for line in report.splitlines():
        if not line.strip() or line[0].isspace():
            continue
        if not line.startswith("violation type:"):
            raise ReportError(f"route DRC report line cannot be read: {line!r}")
        count += 1
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise ReportError("route log has no violation count")
    if int(counts[-1]) != count:
        raise ReportError(f"route DRC report has {count} violations, "
                          f"the router logged {counts[-1]}")
    return count


def antenna_violations(log):
    """Antenna nets of the last check after detailed routing."""
    counts = ANTENNA_NETS.findall(log)
    if not counts:
        raise ReportError("route log has no antenna check")
    return int(counts[-1])


def figures(work):
    reports = os.path.join(work, "reports", RUN)
    logs = os.path.join(work, "logs", RUN)
    setup, hold, worst = worst_slacks(read_text(os.path.join(reports, "seq_timing.rpt")))
    route_log = read_text(os.path.join(logs, "5_2_route.log"))
    drc = route_violations(read_text(os.path.join(reports, "5_route_drc.rpt")), route_log)
    read_text(os.path.join(reports, "drt_antennas.log"))
    antennas = antenna_violations(route_log)

    values = [("setup_slack_ns", f"{setup:.3f}"), ("hold_slack_ns", f"{hold:.3f}")]
    for corner in CORNERS:
        values.append((f"setup_slack_{corner}_ns", f"{worst[(corner, 'max')]:.3f}"))
        values.append((f"hold_slack_{corner}_ns", f"{worst[(corner, 'min')]:.3f}"))
    values += [("route_drc", drc), ("antenna_nets", antennas), ("violations", drc + antennas)]
    return values


def main(argv):
    if len(argv) > 1:
        work = os.path.abspath(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.environ["SIGNOFF_DIR"], "flow")
    else:
        print("seqflow: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1

    flow = subprocess.run([os.path.join(ROOT, "flow", "run_flow.sh"), work])
    if flow.returncode != 0:
        print("seqflow: the flow failed", file=sys.stderr)
        return 1

    try:
        values = figures(work)
    except ReportError as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
