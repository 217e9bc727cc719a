"""Figures of the logic's OpenROAD run: routing violations, and worst slack and derate over the
sign-off corners."""

import glob
import json
import os
import re
import sys

CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"
NAMES = ("corner", "setup_slack_ns", "hold_slack_ns", "late_derate_pct", "early_derate_pct")
FIGURE = re.compile(r"^(%s) = (\S+)\s*$" % "|".join(NAMES))

# worst slack that OpenSTA returns when no path is constrained
UNCONSTRAINED_NS = 1e20


def route_violations(path):
    with open(path) as handle:
        metrics = json.load(handle)
    if ROUTE_METRIC not in metrics:
        raise ValueError("%s holds no %s" % (path, ROUTE_METRIC))
    count = metrics[ROUTE_METRIC]
    if not isinstance(count, int) or count < 0:
        raise ValueError("%s: %s is %r" % (path, ROUTE_METRIC, count))
    return count


def corner_figures(text, corner):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ValueError("the %s timing report holds no %s" % (corner, ", ".join(missing)))
    if figures["corner"] != corner:
        raise ValueError("the %s timing report is of corner %s" % (corner, figures["corner"]))
    values = {name: float(figures[name]) for name in NAMES[1:]}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(values[name]) >= UNCONSTRAINED_NS:
            raise ValueError("no path is constrained for %s at %s" % (name, corner))
    values["derate_pct"] = min(values.pop("late_derate_pct"), values.pop("early_derate_pct"))
    return values


def worst(corners):
    if not corners:
        raise ValueError("no corner was timed")
    return {"setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
            "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners.values()),
            "derate_pct": min(figures["derate_pct"] for figures in corners.values())}


def report(work):
    routes = glob.glob(os.path.join(work, "logs", "*", "*", "*", "5_2_route.json"))
    if len(routes) != 1:
        raise ValueError("expected one route log under %s, found %d" % (work, len(routes)))
    corners = {}
    for corner in CORNERS:
        with open(os.path.join(work, "timing_%s.log" % corner)) as handle:
            corners[corner] = corner_figures(handle.read(), corner)
    figures = worst(corners)
    figures["route_violations"] = route_violations(routes[0])
    return corners, figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m tekpeak.flowreport WORK_FOLDER")
        return 2
    corners, figures = report(argv[0])
    for corner, values in corners.items():
        print("%s corner: setup %.4f ns, hold %.4f ns, derate %g %%"
              % (corner, values["setup_slack_ns"], values["hold_slack_ns"], values["derate_pct"]))
    print("route_violations = %d" % figures["route_violations"])
    print("setup_slack_ns = %.4f" % figures["setup_slack_ns"])
    print("hold_slack_ns = %.4f" % figures["hold_slack_ns"])
    print("derate_pct = %g" % figures["derate_pct"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
