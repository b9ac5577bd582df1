#!/usr/bin/env python3
# ============================================================================
# flow_figures.py  slack and violations of the stock flow
# ============================================================================
"""Print the flow's figures from its reports.

Usage: flow_figures.py SLACK_SLOW.log SLACK_FAST.log ROUTE_DRC.rpt ANTENNA.log

Each slack log is one OpenROAD run of flow/slack.tcl with one library loaded.
The routing DRC report lists one marker a violation, and the antenna log is
that of flow/antenna.tcl.
"""

import os
import re
import sys


class FlowError(Exception):
    pass


NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def read_text(path):
    if not os.path.exists(path):
        raise FlowError(f"no report {path}")
    with open(path) as handle:
        return handle.read()


def single_value(text, name, source):
    """The one number printed as 'name = X' in text."""
    found = re.findall(r"^" + re.escape(name) + r" = (\S+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise FlowError(f"{source}: {len(found)} lines of {name}")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"{source}: {name} is {found[0]!r}")
    return float(found[0])


def slack(text, source):
    """Setup and hold slack in ns of one timing run."""
    setup = single_value(text, "setup_slack_ns", source)
    hold = single_value(text, "hold_slack_ns", source)
    paths = single_value(text, "timed_paths", source)
    if paths < 1:
        raise FlowError(f"{source}: no timed path")
    for name, value in (("setup", setup), ("hold", hold)):
        if abs(value) > 1e6:
            raise FlowError(f"{source}: {name} slack {value} is unconstrained")
    return setup, hold


def route_violations(text):
    """Markers in a detailed-route DRC report (empty when clean)."""
    if text.strip() and "violation type" not in text:
        raise FlowError("routing DRC report holds no marker it can read")
    return len(re.findall(r"^\s*violation type:", text, flags=re.M))


def antenna_violations(text, source):
    return int(single_value(text, "antenna_violations", source))


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        figures = {}
        for corner, path in (("slow", argv[1]), ("fast", argv[2])):
            setup, hold = slack(read_text(path), path)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        drc = route_violations(read_text(argv[3]))
        antenna = antenna_violations(read_text(argv[4]), argv[4])
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"route_drc = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
