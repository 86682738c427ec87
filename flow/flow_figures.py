#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# flow_figures.py - violations and worst slacks of the sequencer flow
# -----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys

ROUTE_METRICS = ("detailedroute__route__drc_errors",
                 "detailedroute__antenna__violating__nets")
SLACK_LINE    = re.compile(r"worst slack (max|min) (\S+)")
LIMIT_LINE    = re.compile(r"max (slew|cap|fanout) violation count (\S+)")
SETUP_FINDING = re.compile(r"Warning: There (?:is|are) \d+ ")
ERROR_LINE    = re.compile(r"(?:\[ERROR|Error)\b")


class FlowError(Exception):
    """A report that is missing, garbled or incomplete."""


class ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        raise FlowError(message)


# ---------------------------------------------------------------- reading

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise FlowError(f"{path}: no such file")
    except OSError as error:
        raise FlowError(f"{path}: cannot read ({error.strerror})")


def count(text, where):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{where}: expected a count, found {text!r}")
    return int(text)


def slack(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: cannot read a slack from {text!r}")
    if not math.isfinite(value):
        raise FlowError(f"{where}: slack {text} means no constrained path")
    return value


# ---------------------------------------------------------------- reports

def route_violations(path):
    """Detailed-route DRC markers plus antenna nets from the route metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg}, line {error.lineno})")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a metrics object")
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}: {key} is missing or not a count ({value!r})")
        total += value
    return total


def klayout_violations(path):
    """The marker count that the flow's drc target writes."""
    lines = read_text(path).split()
    if len(lines) != 1:
        raise FlowError(f"{path}: expected one count, found {len(lines)} words")
    return count(lines[0], path)


def corner_figures(path):
    """Worst setup and hold slack and limit violations of one corner report."""
    slacks = {}
    limits = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        where = f"{path}:{number}"
        if ERROR_LINE.match(text):
            raise FlowError(f"{where}: {text}")
        if SETUP_FINDING.match(text):
            raise FlowError(f"{where}: timing is incomplete ({text})")

        if text.startswith("worst slack"):
            found = SLACK_LINE.fullmatch(text)
            if not found:
                raise FlowError(f"{where}: garbled slack line {text!r}")
            kind, value = found.groups()
            if kind in slacks:
                raise FlowError(f"{where}: worst slack {kind} is given twice")
            slacks[kind] = slack(value, where)

        elif "violation count" in text:
            found = LIMIT_LINE.fullmatch(text)
            if not found:
                raise FlowError(f"{where}: garbled count line {text!r}")
            kind, value = found.groups()
            if kind in limits:
                raise FlowError(f"{where}: {kind} violation count is given twice")
            limits[kind] = count(value, where)

    missing = [f"worst slack {kind}" for kind in ("max", "min") if kind not in slacks]
    missing += [f"max {kind} violation count" for kind in ("slew", "cap", "fanout")
                if kind not in limits]
    if missing:
        raise FlowError(f"{path}: missing {', '.join(missing)}")
    return {"setup": slacks["max"], "hold": slacks["min"], "limits": sum(limits.values())}


# ---------------------------------------------------------------- figures

def flow_figures(route, klayout, corners):
    """corners maps a corner name to its report; each is read alone."""
    if not corners:
        raise FlowError("no corner report given")
    results = [corner_figures(path) for path in corners.values()]
    violations = route_violations(route) + klayout_violations(klayout)
    violations += sum(result["limits"] for result in results)
    return {
        "violations":     violations,
        "setup_slack_ns": min(result["setup"] for result in results),
        "hold_slack_ns":  min(result["hold"] for result in results),
    }


def corner_argument(text):
    name, separator, path = text.partition("=")
    if not separator or not name or not path:
        raise FlowError(f"--corner: expected NAME=REPORT, found {text!r}")
    return name, path


def main(argv=None):
    parser = ArgumentParser(description="Figures of the sequencer's routed design")
    parser.add_argument("--route", required=True, help="metrics JSON of detailed routing")
    parser.add_argument("--klayout", required=True, help="marker count of the KLayout DRC")
    parser.add_argument("--corner", action="append", default=[], help="NAME=REPORT, once a corner")
    args = parser.parse_args(argv)

    corners = {}
    for text in args.corner:
        name, path = corner_argument(text)
        if name in corners:
            raise FlowError(f"--corner: {name} is given twice")
        corners[name] = path

    figures = flow_figures(args.route, args.klayout, corners)
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow_figures.py: error: {error}", file=sys.stderr)
        sys.exit(1)
