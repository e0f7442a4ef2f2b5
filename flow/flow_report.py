"""Figures of the routed controller from the flow's reports"""

import math
import pathlib
import re

CORNERS = ("slow", "fast")

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
HEADS = re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$")
ENDPOINT = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
ELECTRICAL = {
    "slew": re.compile(r"^max slew violation count (\S+)$", re.M),
    "capacitance": re.compile(r"^max capacitance violation count (\S+)$", re.M),
    "fanout": re.compile(r"^max fanout violation count (\S+)$", re.M),
}
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\S+) pin violations\.$", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", re.M)

# The table rounds each column to 4 digits, so Required, Actual and Slack agree within 2e-4
ROUNDING = 2e-4


class ReportError(Exception):
    """A report is missing, incomplete or unreadable"""


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def count(text):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"count {text!r} is not a whole number")
    return int(text)


def route_violations(log):
    """Violations left by the detailed router's last pass"""
    lines = [line for line in log.splitlines() if "Number of violations" in line]
    if not lines:
        raise ReportError("the route log gives no violation count")
    counts = []
    for line in lines:
        match = ROUTE_COUNT.search(line)
        if not match:
            raise ReportError(f"unread violation count: {line.strip()!r}")
        counts.append(int(match.group(1)))

    # Require the router to have finished after its last count
    last = log.rfind("Number of violations")
    if log.find(ROUTE_DONE, last) < 0:
        raise ReportError("the route log ends before the detailed router completed")
    return counts[-1]


def worst_slack(report, check):
    """Worst slack in ns over every path group's endpoint table, check 'setup' or 'hold'"""
    prefix = {"setup": "max_delay/setup", "hold": "min_delay/hold"}[check]
    lines = report.splitlines()
    slacks = []
    groups = 0
    index = 0
    while index < len(lines):
        match = GROUP.match(lines[index].strip())
        index += 1
        if not match or match.group(1) != prefix:
            continue
        groups += 1

        # Find the column heads and the rule below them
        heads = []
        while index < len(lines) and not lines[index].startswith("----"):
            heads.append(lines[index].strip())
            index += 1
        if index == len(lines) or not any(HEADS.match(head) for head in heads):
            raise ReportError(f"{check} group {match.group(2)} has no column heads")
        index += 1

        # Read rows up to the blank line
        rows = 0
        while index < len(lines) and lines[index].strip():
            slacks.append(endpoint_slack(lines[index].strip(), check))
            rows += 1
            index += 1
        if not rows:
            raise ReportError(f"{check} group {match.group(2)} lists no endpoint")
    if not groups:
        raise ReportError(f"the timing report has no {check} table")
    return min(slacks)


def endpoint_slack(line, check):
    match = ENDPOINT.match(line)
    if not match:
        raise ReportError(f"unread endpoint row: {line!r}")
    required, actual, slack = (float(match.group(k)) for k in (2, 3, 4))

    # Check the slack against its columns and its verdict
    expected = required - actual if check == "setup" else actual - required
    if not math.isclose(slack, expected, abs_tol=ROUNDING):
        raise ReportError(f"{check} slack {slack} disagrees with its columns: {line!r}")
    if match.group(4).startswith("-") != (match.group(5) == "VIOLATED"):
        raise ReportError(f"slack {slack} disagrees with its verdict: {line!r}")
    return slack


def single(pattern, report, what):
    found = pattern.findall(report)
    if len(found) != 1:
        raise ReportError(f"the timing report gives {len(found)} {what} counts, not one")
    return count(found[0])


def corner_violations(report):
    """Max slew, capacitance and fanout violations and antenna violations at one corner"""
    total = sum(single(pattern, report, f"max {name}") for name, pattern in ELECTRICAL.items())

    # Count each gate pin over its antenna ratio, and read the net count too to catch a partial report
    single(ANTENNA_NETS, report, "antenna net")
    return total + single(ANTENNA_PINS, report, "antenna pin")


def figures(route_log, reports):
    """The flow's figures from the route log and one timing report for each corner"""
    if missing := [corner for corner in CORNERS if corner not in reports]:
        raise ReportError(f"no timing report for {', '.join(missing)}")

    # Count routing violations once and the rest at the worse corner
    result = {"violations": route_violations(route_log)
              + max(corner_violations(reports[corner]) for corner in CORNERS)}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            result[f"{check}_slack_{corner}_ns"] = worst_slack(reports[corner], check)
    return result
