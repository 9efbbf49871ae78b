"""Flow figures"""

import argparse
import json
import re
import sys
from pathlib import Path

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$")
ROUTE_METRIC = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FigureError(Exception):
    """A report that is missing or can't be read."""


def worst_slack(text, source="report"):
    """Smallest slack of an OpenSTA report_checks report, in its time unit."""
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FigureError(f"{source}: unparsed slack line: {line.strip()}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise FigureError(f"{source}: slack is not a number: {line.strip()}") from None
        # A sign that disagrees with the verdict means a garbled line.
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FigureError(f"{source}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FigureError(f"{source}: no timed path")
    return min(slacks)


def route_violations(text, source="metrics"):
    """Detailed-route DRC violations of the final route, from the route stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"{source}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FigureError(f"{source}: no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{source}: {ROUTE_METRIC} is {value!r}")
    return value


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None


def figures(reports, metrics):
    """All five figures, in the order they are printed."""
    values = {}
    for corner in CORNERS:
        for check in CHECKS:
            path = Path(reports) / f"{corner}_{check}.rpt"
            values[f"{check}_{corner}_ns"] = worst_slack(read(path), str(path))
    values["route_violations"] = route_violations(read(metrics), str(metrics))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow's slack and routing figures")
    parser.add_argument("reports", help="folder with CORNER_CHECK.rpt from flow/timing.tcl")
    parser.add_argument("metrics", help="metrics JSON of the detailed-route stage")
    args = parser.parse_args(argv)
    try:
        values = figures(args.reports, args.metrics)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
