#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_reports.py  Slack and routing figures of the stock flow
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import post
from measure.waveform import MeasureError

FINISH_REPORT = "6_finish.rpt"
DRC_REPORT    = "5_route_drc.rpt"
ROUTE_LOG     = "5_2_route.log"

SETUP_SECTION = "finish report_checks -path_delay max"
HOLD_SECTION  = "finish report_checks -path_delay min"

RULE        = re.compile(r"^={20,}\s*$")
SLACK       = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
STARTPOINT  = re.compile(r"^Startpoint: \S")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.\s*$")
ROUTE_DONE  = re.compile(r"Complete detail routing\.\s*$")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------
def sections(text, title):
    """Bodies of the ruled sections of a finish report under one title."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if RULE.match(line)]
    bodies = []
    for number, start in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else len(lines)
        if start + 1 < end and lines[start + 1].strip() == title:
            bodies.append(lines[start + 2:end])
    return bodies


def worst_slack(text, title):
    """Least slack over the paths of one section, in ns."""
    bodies = sections(text, title)
    if len(bodies) != 1:
        raise MeasureError(f"{len(bodies)} sections '{title}', expected one")
    body = bodies[0]

    slacks = []
    for line in body:
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise MeasureError(f"unreadable slack line '{line.strip()}' in '{title}'")
        value, verdict = float(match.group(1)), match.group(2)
        if (verdict == "MET") != (value >= 0):
            # A violation smaller than the report's 10 ps step prints as
            # -0.00, which would read as met, so it is refused instead.
            raise MeasureError(f"slack {match.group(1)} marked {verdict} in '{title}'")
        slacks.append(value)

    paths = sum(1 for line in body if STARTPOINT.match(line))
    if not slacks:
        raise MeasureError(f"no path in '{title}'")
    if paths != len(slacks):
        raise MeasureError(f"{paths} paths but {len(slacks)} slacks in '{title}'")
    return min(slacks)


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
def count_violations(text):
    """Entries of a detailed-route DRC report; an empty report is clean."""
    count = 0
    fields = set()
    for line in text.splitlines():
        if line.startswith("violation type: "):
            if count and "bbox" not in fields:
                raise MeasureError(f"violation {count} has no bbox")
            count += 1
            fields = set()
        elif not line.strip():
            continue
        elif count and line[:1].isspace():
            fields.add(line.split()[0])
        else:
            raise MeasureError(f"unreadable DRC report line '{line.strip()}'")
    if count and "bbox" not in fields:
        raise MeasureError(f"violation {count} has no bbox")
    return count


def final_violations(text):
    """Violation count that the detailed router logged after its last pass."""
    count = None
    finished = False
    for line in text.splitlines():
        match = ROUTE_COUNT.search(line)
        if match:
            count, finished = int(match.group(1)), False
        elif ROUTE_DONE.search(line):
            finished = count is not None
    if not finished:
        raise MeasureError("the route log has no count from a completed detailed route")
    return count


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def measure(reports, logs):
    finish = read(Path(reports) / FINISH_REPORT)
    violations = count_violations(read(Path(reports) / DRC_REPORT))

    # An empty DRC report also results from a router that stopped early,
    # so its count must agree with the router's own last count.
    logged = final_violations(read(Path(logs) / ROUTE_LOG))
    if logged != violations:
        raise MeasureError(f"DRC report lists {violations} violations, route log says {logged}")

    return [
        ("setup_slack_ns",   worst_slack(finish, SETUP_SECTION)),
        ("hold_slack_ns",    worst_slack(finish, HOLD_SECTION)),
        ("route_violations", violations),
    ]


def main(argv=None):
    arguments = argparse.ArgumentParser(description="Figures from the final reports of the flow.")
    arguments.add_argument("reports", type=Path, help="the flow's reports folder")
    arguments.add_argument("logs", type=Path, help="the flow's logs folder")
    arguments = arguments.parse_args(argv)
    return post.run("flow_reports", lambda: measure(arguments.reports, arguments.logs))


if __name__ == "__main__":
    sys.exit(main())
