"""Routed figures of the flow: worst slack over the corners, and violations."""

import json
import math
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^(corner|setup|hold)\s+(\S+)$")

# OpenSTA prints INF for an unconstrained design, and a huge slack means the same
LARGEST_SLACK_NS = 1e6


class FigureError(Exception):
    pass


def read_corner(path):
    try:
        with open(path) as report:
            text = report.read()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}")
    fields = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        key, value = match.groups()
        if key in fields:
            raise FigureError(f"{path}: {key} given twice")
        fields[key] = value
    for key in ("corner", "setup", "hold"):
        if key not in fields:
            raise FigureError(f"{path}: no {key} line")
    slacks = {}
    for key in ("setup", "hold"):
        value = fields[key]
        if not re.fullmatch(NUMBER, value):
            raise FigureError(f"{path}: {key} slack {value!r} is not a number")
        slack = float(value)
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
            raise FigureError(f"{path}: {key} slack {value} means no constrained path")
        slacks[key] = slack
    return fields["corner"], slacks


def read_violations(path):
    try:
        with open(path) as report:
            metrics = json.load(report)
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}")
    except ValueError as error:
        raise FigureError(f"{path}: {error}")
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FigureError(f"{path}: {key} is {value!r}")
        total += value
    return total


def figures(route_metrics, corner_reports):
    if not corner_reports:
        raise FigureError("no corner report")
    worst = {}
    seen = set()
    for path in corner_reports:
        corner, slacks = read_corner(path)
        if corner in seen:
            raise FigureError(f"{path}: corner {corner} read twice")
        seen.add(corner)
        for key, slack in slacks.items():
            worst[key] = min(worst.get(key, slack), slack)
    return {
        "setup_slack_ns": f"{worst['setup']:.4f}",
        "hold_slack_ns": f"{worst['hold']:.4f}",
        "violations": str(read_violations(route_metrics)),
    }


def main(arguments):
    if len(arguments) < 2:
        print("usage: figures.py ROUTE_METRICS.json CORNER_REPORT...", file=sys.stderr)
        return 2
    try:
        result = figures(arguments[0], arguments[1:])
    except FigureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
