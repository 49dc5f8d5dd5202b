"""Worst slacks, routing violations, named paths and DECISION's arrival from the OpenROAD flow's own reports."""

import json
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "lapwing_sar"
VARIANT = "base"

SETUP_CORNER = "slow"
HOLD_CORNER = "fast"

RULE = re.compile(r"^={20,}\s*$")
DASHES = re.compile(r"^-{20,}\s*$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
CHECKS_TITLE = re.compile(r"^finish report_checks -path_delay (max|min)\b")
VIOLATION = re.compile(r"^violation type: \S.*$")
VIOLATION_DETAIL = re.compile(r"^\t(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+|congestion information: .*|comment: .*)$")
EXTERNAL_DELAY = re.compile(r"(-?\d+\.\d+)\s+-?\d+\.\d+\s+[\^v]\s+input external delay\s*$", re.MULTILINE)
ARRIVAL_SECTION = "decision to DP, setup, slow"


class FlowReportError(ValueError):
    """A flow report that is missing or cannot be read."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    return path.read_text()


def sections(text):
    """(title, body) of each section, as the flow writes them between a rule of '=' and one of '-'."""
    lines = text.splitlines()
    found = []
    index = 0
    while index < len(lines):
        if RULE.match(lines[index]):
            if index + 2 >= len(lines) or not DASHES.match(lines[index + 2]):
                raise FlowReportError(f"section header at line {index + 1} is not followed by its title and rule")
            title = lines[index + 1].strip()
            start = index + 3
            end = start
            while end < len(lines) and not RULE.match(lines[end]):
                end += 1
            found.append((title, "\n".join(lines[start:end])))
            index = end
        else:
            index += 1
    return found


def paths(body):
    """Path type, corner, endpoint and slack of every timing path in a report_checks body."""
    blocks = re.split(r"^(?=Startpoint: )", body, flags=re.MULTILINE)
    found = []
    for block in blocks:
        if not block.startswith("Startpoint: "):
            if block.strip() not in ("", "No paths found."):
                raise FlowReportError(f"unreadable text '{block.strip().splitlines()[0]}' outside a timing path")
            continue
        path_type = re.search(r"^Path Type: (max|min)\s*$", block, re.MULTILINE)
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.MULTILINE)
        endpoint = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        slack_lines = [line for line in block.splitlines() if "slack" in line]
        first = block.splitlines()[0]
        if not (path_type and corner and endpoint):
            raise FlowReportError(f"path '{first}' has no path type, corner or endpoint")
        if len(slack_lines) != 1:
            raise FlowReportError(f"path '{first}' has {len(slack_lines)} slack lines")
        match = SLACK.match(slack_lines[0])
        if not match:
            raise FlowReportError(f"unreadable slack line '{slack_lines[0].strip()}'")
        slack = float(match.group(1))
        if (match.group(2) == "MET") != (slack >= 0) and slack != 0:
            raise FlowReportError(f"slack {slack} marked {match.group(2)}")
        found.append({
            "type": path_type.group(1),
            "corner": corner.group(1),
            "endpoint": endpoint.group(1),
            "slack": slack,
        })
    return found


def worst_slacks(finish_report):
    """Worst setup slack at the slow corner and worst hold slack at the fast corner (ns)."""
    found = []
    for title, body in sections(read_text(finish_report)):
        match = CHECKS_TITLE.match(title)
        if not match or "unconstrained" in title:
            continue
        section_paths = paths(body)
        if not section_paths:
            raise FlowReportError(f"{finish_report}: no path under '{title}'")
        for path in section_paths:
            if path["type"] != match.group(1):
                raise FlowReportError(f"{path['type']} path under '{title}'")
            found.append(path)

    def worst(path_type, corner):
        slacks = [p["slack"] for p in found if p["type"] == path_type and p["corner"] == corner]
        if not slacks:
            raise FlowReportError(f"{finish_report}: no {path_type} path at the {corner} corner")
        return min(slacks)

    return worst("max", SETUP_CORNER), worst("min", HOLD_CORNER)


def route_violations(drc_report, route_metrics):
    """Violations left by detailed routing, counted in its report and checked against its metrics."""
    count = 0
    in_violation = False
    for number, line in enumerate(read_text(drc_report).splitlines(), 1):
        if VIOLATION.match(line):
            count += 1
            in_violation = True
        elif in_violation and VIOLATION_DETAIL.match(line):
            continue
        elif line.strip():
            raise FlowReportError(f"{drc_report}:{number}: unreadable line '{line.strip()}'")

    try:
        metrics = json.loads(read_text(route_metrics))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{route_metrics}: {error}") from error
    logged = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(logged, int) or isinstance(logged, bool):
        raise FlowReportError(f"{route_metrics}: no integer detailedroute__route__drc_errors")
    if logged != count:
        raise FlowReportError(f"{drc_report} lists {count} violations, {route_metrics} {logged}")
    return count


def named_paths(report):
    """Title, worst slack, worst endpoint and path count of each section of the named-path report."""
    found = []
    for title, body in sections(read_text(report)):
        section_paths = paths(body)
        if not section_paths:
            raise FlowReportError(f"{report}: no path under '{title}'")
        worst = min(section_paths, key=lambda path: path["slack"])
        found.append((title, worst["slack"], worst["endpoint"], len(section_paths)))
    if not found:
        raise FlowReportError(f"{report}: no sections")
    return found


def decision_arrival(report):
    """DECISION's arrival after the falling clock edge, as the flow timed its setup paths (ns)."""
    for title, body in sections(read_text(report)):
        if title != ARRIVAL_SECTION:
            continue
        arrivals = set()
        for block in re.split(r"^(?=Startpoint: )", body, flags=re.MULTILINE):
            if not block.startswith("Startpoint: "):
                continue
            found = EXTERNAL_DELAY.findall(block)
            if len(found) != 1:
                raise FlowReportError(f"{report}: a path under '{title}' has {len(found)} input external delays")
            arrivals.add(float(found[0]))
        if len(arrivals) != 1:
            raise FlowReportError(f"{report}: {len(arrivals)} different arrivals under '{title}'")
        return arrivals.pop()
    raise FlowReportError(f"{report}: no section '{ARRIVAL_SECTION}'")


def run_paths(work):
    work = Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    return {
        "finish": reports / "6_finish.rpt",
        "named": reports / "6_named_paths.rpt",
        "drc": reports / "5_route_drc.rpt",
        "route_metrics": logs / "5_2_route.json",
    }


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} FLOW_WORK_FOLDER", file=sys.stderr)
        return 2
    files = run_paths(argv[1])
    try:
        named = named_paths(files["named"])
        arrival = decision_arrival(files["named"])
        setup, hold = worst_slacks(files["finish"])
        violations = route_violations(files["drc"], files["route_metrics"])
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for title, slack, endpoint, count in named:
        print(f"{title}: worst slack {slack:.4f} ns at {endpoint} ({count} paths)")
    print(f"decision_arrival_ns = {arrival:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
