#!/usr/bin/env python3
"""Flow figures from timing and routing reports"""

import argparse
import re
import sys
from pathlib import Path

UNIT_SCALE = {"ps": 1e-3, "ns": 1.0, "us": 1e3}

UNITS = re.compile(r"^\s*time\s+1(ps|ns|us)\s*$")
PATH_TYPE = re.compile(r"^\s*Path Type:\s*(\S+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


def worst_slack(text, path_type, source="report"):
    """Smallest slack in ns of a report_checks report whose paths are all of path_type (max or min)."""
    scale = None
    types = []
    slacks = []
    for number, line in enumerate(text.splitlines(), 1):
        units = UNITS.match(line)
        if units:
            scale = UNIT_SCALE[units.group(1)]
            continue
        kind = PATH_TYPE.match(line)
        if kind:
            types.append(kind.group(1))
            continue
        if "slack (" not in line:
            continue
        slack = SLACK.match(line)
        if not slack:
            raise ValueError(f"{source}:{number}: unreadable slack line: {line.strip()[:60]}")
        value = float(slack.group(1))
        if (slack.group(2) == "MET") != (value >= 0):
            raise ValueError(f"{source}:{number}: slack {value} marked {slack.group(2)}")
        slacks.append(value)

    # check what was read
    if scale is None:
        raise ValueError(f"{source}: no time unit")
    if not slacks:
        raise ValueError(f"{source}: no path slack")
    if len(types) != len(slacks):
        raise ValueError(f"{source}: {len(types)} paths but {len(slacks)} slacks")
    wrong = sorted(set(types) - {path_type})
    if wrong:
        raise ValueError(f"{source}: path type {', '.join(wrong)} where {path_type} was expected")
    return min(slacks) * scale


def route_violations(text, source="route log"):
    """Violation count that the detailed router gave at its last completion."""
    count = None
    final = None
    for number, line in enumerate(text.splitlines(), 1):
        if "DRT-0199" in line:
            found = VIOLATIONS.search(line)
            if not found:
                raise ValueError(f"{source}:{number}: unreadable violation count: {line.strip()[:60]}")
            count = int(found.group(1))
        elif line.strip() == ROUTE_DONE:
            if count is None:
                raise ValueError(f"{source}:{number}: detailed routing ended without a violation count")
            final = count
            count = None
    if final is None or count is not None:
        raise ValueError(f"{source}: detailed routing did not complete")
    return final


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("setup", help="report_checks -path_delay max at the slow corner")
    parser.add_argument("hold", help="report_checks -path_delay min at the fast corner")
    parser.add_argument("route", help="detailed routing log")
    arguments = parser.parse_args(argv)

    try:
        setup = worst_slack(read(arguments.setup), "max", arguments.setup)
        hold = worst_slack(read(arguments.hold), "min", arguments.hold)
        violations = route_violations(read(arguments.route), arguments.route)
    except ValueError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
