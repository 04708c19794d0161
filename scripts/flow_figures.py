#!/usr/bin/env python3
"""Sequencer flow figures."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

# OpenSTA gives about 1e30 where no path is constrained
LARGEST_SLACK_NS = 1e6


class FigureError(Exception):
    pass


def count_drc(report):
    """Count the violations that the detailed router lists in its DRC report."""
    return len(re.findall(r"^\s*violation type\s*:", report, flags=re.M))


def last_count(log, pattern, what):
    """Return the number of the last log line that matches pattern."""
    found = re.findall(pattern, log, flags=re.M)
    if not found:
        raise FigureError(f"no {what} line in the route log")
    return int(found[-1])


def route_violations(report, log):
    """Return routing DRC plus antenna violations, checked against the route log."""
    drc = count_drc(report)
    logged = last_count(log, r"Number of violations\s*=\s*(\d+)", "DRC summary")
    if drc != logged:
        raise FigureError(f"the DRC report lists {drc} violations and the route log {logged}")
    antenna = last_count(log, r"Found\s+(\d+)\s+net violations", "antenna summary")
    return drc, antenna


def read_slacks(log, corner):
    """Return (setup, hold) slack in ns from one corner's OpenSTA log."""
    slacks = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^slack\s+{corner}\s+{check}\s+(\S+)\s*$", log, flags=re.M)
        if len(found) != 1:
            raise FigureError(f"expected one {check} slack at the {corner} corner, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FigureError(f"{check} slack '{found[0]}' at the {corner} corner is not a number") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FigureError(f"{check} slack {found[0]} at the {corner} corner has no constrained path")
        slacks[check] = value
    return slacks["setup"], slacks["hold"]


def worst(values):
    """Return the least slack over the corners."""
    if not values:
        raise FigureError("no corner to compare")
    return min(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", type=Path, required=True, help="detailed router DRC report")
    parser.add_argument("--route-log", type=Path, required=True, help="detailed route log")
    parser.add_argument("--sta", type=Path, nargs="+", required=True, help="OpenSTA log of each corner, slow then fast")
    args = parser.parse_args(argv)

    try:
        if len(args.sta) != len(CORNERS):
            raise FigureError(f"expected {len(CORNERS)} OpenSTA logs, got {len(args.sta)}")
        drc, antenna = route_violations(args.drc.read_text(), args.route_log.read_text())
        print(f"flow: {drc} routing DRC and {antenna} antenna violations")

        setups, holds = [], []
        for corner, path in zip(CORNERS, args.sta):
            setup, hold = read_slacks(path.read_text(), corner)
            print(f"flow: {corner} corner, setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
            setups.append(setup)
            holds.append(hold)
        setup_slack, hold_slack = worst(setups), worst(holds)
    except (FigureError, OSError) as error:
        print(f"flow error: {error}", file=sys.stderr)
        return 1

    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup_slack:.3f}")
    print(f"hold_slack_ns = {hold_slack:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
