"""Worst setup and hold slack over the flow's corners, and the violations left in the routed logic."""

import argparse
import json
import math
import os
import re
import sys

CORNERS = ["slow", "fast"]
SECTION = re.compile(r"^corner (\S+) (setup|hold)$")
ROW = re.compile(r"^(\S+)\s+(\S+)$")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


def corner_slacks(text, corners=CORNERS):
    """Worst slack over the path groups of each corner and check, {(corner, check): ns}."""
    groups = {}
    key = None
    for number_of_line, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"slack report line {number_of_line}"
        section = SECTION.match(line)
        if section:
            key = (section.group(1), section.group(2))
            if key in groups:
                raise FlowError(f"{where}: corner {key[0]} {key[1]} appears twice")
            groups[key] = []
        elif not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        elif key is None:
            raise FlowError(f"{where}: {line!r} comes before any corner")
        else:
            row = ROW.match(line)
            if not row:
                raise FlowError(f"{where}: cannot read {line!r}")
            groups[key].append(number(row.group(2), where))

    slacks = {}
    for corner in corners:
        for check in ["setup", "hold"]:
            values = groups.get((corner, check))
            if not values:
                raise FlowError(f"no {check} slack at corner {corner}")
            slacks[(corner, check)] = min(values)
    return slacks


def metric(metrics, name, where):
    if name not in metrics:
        raise FlowError(f"{where} has no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{where}: {name} is {value!r}, not a number")
    return number(repr(value), where)


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def drc_count(text):
    """Markers in the detailed router's DRC report; an empty report is clean."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def figures(slack_text, final_metrics, route_metrics, drc_text, corners=CORNERS):
    slacks = corner_slacks(slack_text, corners)
    setup = min(slacks[(corner, "setup")] for corner in corners)
    hold = min(slacks[(corner, "hold")] for corner in corners)

    # the flow's own worst slack covers every corner too, so the lower value stands
    setup = min(setup, metric(final_metrics, "finish__timing__setup__ws", "final metrics"))
    hold = min(hold, metric(final_metrics, "finish__timing__hold__ws", "final metrics"))

    drc = max(drc_count(drc_text),
              metric(route_metrics, "detailedroute__route__drc_errors", "route metrics"))
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets", "route metrics")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": int(drc + antenna),
        "corners": slacks,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", required=True, help="the flow's reports folder of the design")
    parser.add_argument("--logs", required=True, help="the flow's logs folder of the design")
    args = parser.parse_args(argv)
    try:
        result = figures(
            read_text(os.path.join(args.reports, "6_corner_slack.rpt")),
            read_metrics(os.path.join(args.logs, "6_report.json")),
            read_metrics(os.path.join(args.logs, "5_2_route.json")),
            read_text(os.path.join(args.reports, "5_route_drc.rpt")))
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"corner {corner}: setup {result['corners'][(corner, 'setup')]:.2f} ns, "
              f"hold {result['corners'][(corner, 'hold')]:.3f} ns")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
