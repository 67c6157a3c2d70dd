"""Route violations and worst slack of the logic's OpenROAD flow."""

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
KINDS = ("derated", "plain")

SLACK_LINE = re.compile(r"^slack (\w+) (\w+) (\w+) (\S+)$")
DRC_ENTRY = re.compile(r"^\s*violation type:")

DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"

# OpenSTA gives a slack near 1e30 ns where no path is constrained
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def read_slacks(path):
    """Slack in ns for every (corner, check, kind) that the final STA printed."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error

    slacks = {}
    for line in lines:
        if not line.startswith("slack "):
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{path}: unparsed slack line: {line!r}")
        corner, check, kind, text = match.groups()
        if corner not in CORNERS or check not in CHECKS or kind not in KINDS:
            raise FlowError(f"{path}: unknown slack entry: {line!r}")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: slack is not a number: {line!r}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"{path}: no constrained path behind {line!r}")
        if (corner, check, kind) in slacks:
            raise FlowError(f"{path}: {corner} {check} {kind} printed twice")
        slacks[(corner, check, kind)] = value

    missing = [
        " ".join(key) for key in
        ((c, k, d) for c in CORNERS for k in CHECKS for d in KINDS)
        if key not in slacks
    ]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    """Worst derated setup and hold slack over the corners.

    The derate must cost slack on every check, or it was not in place.
    """
    for corner in CORNERS:
        for check in CHECKS:
            derated = slacks[(corner, check, "derated")]
            plain = slacks[(corner, check, "plain")]
            if not derated < plain:
                raise FlowError(
                    f"{corner} {check}: derated slack {derated} is not below {plain}, "
                    "so the derate is not in place")
    return {
        check: min(slacks[(corner, check, "derated")] for corner in CORNERS)
        for check in CHECKS
    }


def read_route_violations(metrics_path, drc_path):
    """Violations left by detailed routing: DRC entries and antenna nets."""
    try:
        with open(metrics_path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {metrics_path}: {error}") from error

    counts = {}
    for key in (DRC_KEY, ANTENNA_KEY):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{metrics_path}: {key} is {value!r}, not a count")
        counts[key] = value

    # The report is empty when the route is clean, but it must exist.
    try:
        with open(drc_path) as handle:
            listed = sum(1 for line in handle if DRC_ENTRY.match(line))
    except OSError as error:
        raise FlowError(f"cannot read {drc_path}: {error}") from error
    if listed != counts[DRC_KEY]:
        raise FlowError(
            f"{drc_path} lists {listed} violations but {metrics_path} counts {counts[DRC_KEY]}")

    return counts[DRC_KEY], counts[ANTENNA_KEY]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sta", required=True, help="output of flow/final_sta.tcl")
    parser.add_argument("--route-metrics", required=True, help="the flow's 5_2_route.json")
    parser.add_argument("--drc-report", required=True, help="the flow's 5_route_drc.rpt")
    args = parser.parse_args(argv)

    try:
        drc, antenna = read_route_violations(args.route_metrics, args.drc_report)
        slacks = read_slacks(args.sta)
        worst = worst_slacks(slacks)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup slack {slacks[(corner, 'setup', 'derated')]:.4f} ns, "
              f"hold slack {slacks[(corner, 'hold', 'derated')]:.4f} ns (derated)")
    print(f"route: {drc} DRC violations, {antenna} nets over the antenna rule")
    print(f"route_violations = {drc + antenna}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
