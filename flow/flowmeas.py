"""The sequencer flow's figures, from the reports of a run of flow/flow.sh.

    python3 flow/flowmeas.py RUN_FOLDER
"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = Path("ihp-sg13g2") / "gemsa_seq" / "base"
# OpenSTA reports an unconstrained check as a slack of 1e30.
UNTIMED_NS = 1e6

ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK_LINE = re.compile(r"(\S+) (\S+) (-?\d+\.\d+)")


class MeasureError(Exception):
    """The flow's reports can't give the figure: the flow failed, or a report is not what was expected."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path} is missing or unreadable: {error.strerror}") from None


def drc_violations(path):
    """Violations in the detailed router's DRC report: a 'violation type:' line, then its srcs and bbox."""
    count, body = 0, 0
    for number, line in enumerate(read(path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            if count and body != 2:
                raise MeasureError(f"{path}:{number}: the violation before this line lacks its srcs or bbox")
            count, body = count + 1, 0
        elif count and line[0].isspace() and (text.startswith("srcs:") or re.match(r"bbox = .* on Layer \S+$", text)):
            body += 1
        else:
            raise MeasureError(f"{path}:{number}: not a line of a DRC report: {text[:60]}")
    if count and body != 2:
        raise MeasureError(f"{path}: the last violation lacks its srcs or bbox")
    return count


def last_count(path, pattern, what):
    found = pattern.findall(read(path))
    if not found:
        raise MeasureError(f"{path}: no {what}: the step did not finish")
    return int(found[-1])


def route_violations(drc_report, route_log):
    """DRC violations left after detailed routing, plus nets that break the antenna rule."""
    drc = drc_violations(drc_report)
    router = last_count(route_log, ROUTER_COUNT, "count of the detailed router's violations (DRT-0199)")
    if drc != router:
        raise MeasureError(f"{drc_report} lists {drc} violations, but the router's log ends with {router}")
    return drc + last_count(route_log, ANTENNA_COUNT, "antenna check of the routed nets (ANT-0002)")


def corner_slack(path):
    """Each corner's worst setup and hold slack in ns, as {(corner, check): slack}."""
    slack = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise MeasureError(f"{path}:{number}: not a line 'CORNER setup|hold SLACK' of corners "
                               f"{', '.join(CORNERS)}: {line.strip()[:60]}")
        key, value = (match[1], match[2]), float(match[3])
        if key in slack:
            raise MeasureError(f"{path}:{number}: {match[1]} {match[2]} is given twice")
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise MeasureError(f"{path}:{number}: {match[1]} {match[2]} slack {match[3]}: no path was timed")
        slack[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} slack")
    return slack


def figures(run):
    run = Path(run)
    reports, logs = run / "reports" / STAGE, run / "logs" / STAGE
    found = {"violations": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")}
    slack = corner_slack(reports / "6_corner_slack.rpt")
    for check in CHECKS:
        found[f"{check}_slack_ns"] = min(slack[corner, check] for corner in CORNERS)
    for corner in CORNERS:
        for check in CHECKS:
            found[f"{check}_slack_{corner}_ns"] = slack[corner, check]
    return found


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: flowmeas.py RUN_FOLDER (the folder that flow/flow.sh ran in)")
    for name, value in figures(argv[1]).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
