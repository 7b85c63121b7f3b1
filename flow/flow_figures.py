#!/usr/bin/env python3
# =============================================================================
# flow_figures.py    Slack and routing figures of the sequencer flow
# =============================================================================
"""Prints the worst setup and hold slack over the slow and fast corners and
the violations left after detailed routing, read from an ORFS work folder."""

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
RUN = Path("ihp-sg13g2") / "almsar_seq" / "base"
SLACK_REPORT = "6_corner_slack.rpt"
ROUTE_METRICS = "5_2_route.json"
ROUTE_KEY = "detailedroute__route__drc_errors"
NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")


class FigureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------
def read_sections(path):
    """Returns {title: [lines]} of a report with ORFS's ruled titles."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error

    sections = {}
    body = None
    index = 0
    while index < len(lines):
        line = lines[index]
        if re.fullmatch(r"={10,}", line.strip()):
            if index + 2 >= len(lines) or not re.fullmatch(r"-{10,}", lines[index + 2].strip()):
                raise FigureError(f"{path}:{index + 1}: ruled title without its lower rule")
            title = lines[index + 1].strip()
            if title in sections:
                raise FigureError(f"{path}: section '{title}' appears twice")
            body = sections[title] = []
            index += 3
            continue
        if body is None:
            if line.strip():
                raise FigureError(f"{path}:{index + 1}: text before the first section")
        else:
            body.append(line)
        index += 1
    return sections


def slack_rows(lines, where):
    """Slack of each path group in an OpenSTA summary table."""
    rows = []
    header = False
    for line in lines:
        words = line.split()
        if not words or re.fullmatch(r"-+", line.strip()):
            continue
        if words[0] == "Startpoint" and words[-1] == "Slack":
            header = True
            continue
        if not header or len(words) < 3 or not NUMBER.fullmatch(words[-1]):
            raise FigureError(f"{where}: cannot read '{line.strip()}'")
        rows.append(float(words[-1]))
    if not rows:
        raise FigureError(f"{where}: no path")
    return rows


def worst_slack(sections, delay, path):
    worst = None
    for corner in CORNERS:
        title = f"finish report_checks -path_delay {delay} -scenes {corner}"
        if title not in sections:
            raise FigureError(f"{path}: no section '{title}'")
        slack = min(slack_rows(sections[title], f"{path}, {title}"))
        worst = slack if worst is None else min(worst, slack)
    return worst


def route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error
    except ValueError as error:
        raise FigureError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FigureError(f"{path} has no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{path}: {ROUTE_KEY} is {count!r}, not a count")
    return count


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def figures(work):
    work = Path(work)
    report = work / "reports" / RUN / SLACK_REPORT
    sections = read_sections(report)
    return {
        "setup_slack_ns": worst_slack(sections, "max", report),
        "hold_slack_ns": worst_slack(sections, "min", report),
        "route_violations": route_violations(work / "logs" / RUN / ROUTE_METRICS),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", help="ORFS work folder of the flow (build/flow)")
    args = parser.parse_args(argv)

    try:
        values = figures(args.work)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
