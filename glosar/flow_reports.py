"""Violations and slack of glosar_sar from the reports of the stock OpenROAD flow."""

import json
import math
import re
import sys
from pathlib import Path

FLOW_CORNERS = ("slow", "fast")
STAGE = Path("sky130hd", "glosar_sar", "base")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

CORNER = re.compile(r"Corner: (\S+)$")
GROUP = re.compile(r"(min_delay/hold|max_delay/setup) group \S.*$")
ROW = re.compile(r"\S.*\s(-?\d+(?:\.\d+)?)\s+\((MET|VIOLATED)\)$")
HEADING = re.compile(r"(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+|No paths found\.)$")


def read_corner_slack(text):
    """Worst setup and hold slack (ns) of each corner, from the report that flow/corner_slack.tcl writes."""
    slack = {}
    corner = check = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or HEADING.match(line):
            continue
        if match := CORNER.match(line):
            corner, check = match.group(1), None
            if corner in slack:
                raise ValueError(f"line {number}: corner {corner} is reported twice")
            slack[corner] = {"setup": [], "hold": []}
        elif match := GROUP.match(line):
            if corner is None:
                raise ValueError(f"line {number}: a path group before any corner")
            check = "hold" if match.group(1).startswith("min") else "setup"
        elif match := ROW.match(line):
            if check is None:
                raise ValueError(f"line {number}: an end point outside a path group")
            value = float(match.group(1))
            if (value < 0 and match.group(2) == "MET") or (value > 0 and match.group(2) == "VIOLATED"):
                raise ValueError(f"line {number}: slack {value} does not agree with {match.group(2)}")
            slack[corner][check].append(value)
        else:
            raise ValueError(f"line {number}: cannot read {line[:60]!r}")
    for corner in FLOW_CORNERS:
        for check in ("setup", "hold"):
            if not slack.get(corner, {}).get(check):
                raise ValueError(f"no {check} slack at corner {corner}")
    return {corner: {check: min(values) for check, values in checks.items()} for corner, checks in slack.items()}


def read_route_violations(text):
    """Routing DRC and antenna violations from the detailed router's metrics."""
    metrics = json.loads(text)
    counts = []
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ValueError(f"{key} is {value!r}, not a count")
        counts.append(value)
    return sum(counts)


def figures(work):
    """The flow's three figures from its work folder."""
    work = Path(work)
    violations = read_route_violations((work / "logs" / STAGE / "5_2_route.json").read_text())
    slack = read_corner_slack((work / "reports" / STAGE / "6_corner_slack.rpt").read_text())
    found = {"violations": violations}
    for corner in FLOW_CORNERS:
        found[f"slack_{corner}_ns"] = min(slack[corner].values())
    if not all(math.isfinite(value) for value in found.values()):
        raise ValueError(f"figures are not finite: {found}")
    return found


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m glosar.flow_reports WORK_DIR")
    for name, value in figures(argv[0]).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
