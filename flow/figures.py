"""Controller flow figures"""

import argparse
import json
import math
import sys
from pathlib import Path

DESIGN = Path("ihp-sg13g2/cim_control/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Slack beyond this means that no path was timed
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


def corner_slack(path):
    """Return {(corner, check): slack in ns} from the corner slack report."""
    if not path.is_file():
        raise FlowError(f"no corner slack report at {path}")
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"{path}:{number}: unread line '{line}'")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"{path}:{number}: slack '{fields[2]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > UNTIMED_NS:
            raise FlowError(f"{path}:{number}: slack {fields[2]} means no timed path")
        key = (fields[0], fields[1])
        if key in slack:
            raise FlowError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        slack[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def worst_slack(slack, check):
    """Return the least slack of one check over the corners."""
    return min(slack[(corner, check)] for corner in CORNERS)


def route_violations(path):
    """Return the violations left after detailed routing."""
    if not path.is_file():
        raise FlowError(f"no detailed routing metrics at {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{path}: no violation count from detailed routing")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the flow's work folder")
    arguments = parser.parse_args()

    try:
        slack = corner_slack(arguments.run / "reports" / DESIGN / "6_corner_slack.rpt")
        violations = route_violations(arguments.run / "logs" / DESIGN / "5_2_route.json")
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    for (corner, check), value in sorted(slack.items()):
        print(f"{corner} {check} slack {value:.4f} ns")
    print(f"setup_slack_ns = {worst_slack(slack, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(slack, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
