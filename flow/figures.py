#!/usr/bin/env python3
"""Violations and worst slacks of a flow run, printed as the flow bench's figures."""

import json
import math
import re
import sys
from pathlib import Path
from xml.etree import ElementTree

FLOW_FOLDER = "ihp-sg13g2/rv_ctrl/base"

# What we count as a violation: the stage that reports it, and its metric
VIOLATIONS = {
    "floating_nets": ("3_4_place_resized", "placeopt__timing__drv__floating__nets"),
    "floating_pins": ("3_4_place_resized", "placeopt__timing__drv__floating__pins"),
    "placement": ("3_5_place_dp", "detailedplace__design__violations"),
    "placement_cts": ("4_1_cts", "cts__design__violations"),
    "placement_filled": ("5_3_fillcell", "design__violations"),
    "route_drc": ("5_2_route", "detailedroute__route__drc_errors"),
    "antenna_nets": ("5_2_route", "detailedroute__antenna__violating__nets"),
    "max_slew": ("6_report", "finish__timing__drv__max_slew"),
    "max_cap": ("6_report", "finish__timing__drv__max_cap"),
    "max_fanout": ("6_report", "finish__timing__drv__max_fanout"),
    "setup": ("6_report", "finish__timing__drv__setup_violation_count"),
    "hold": ("6_report", "finish__timing__drv__hold_violation_count"),
}
CHIP_RULE = re.compile(r"(?i)\b(density|coverage)\b")
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^(setup|hold)_slack_ns\s+(\S+)\s*$", re.M)
# OpenSTA gives an unconstrained check a slack of about 1e30
LARGEST_SLACK_NS = 1e3


class FigureError(Exception):
    pass


def count(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{name} is not a count: {value!r}")
    return value


def violations(logs):
    """Each counted violation from the stages' metrics files in logs."""
    counts, stages = {}, {}
    for name, (stage, metric) in VIOLATIONS.items():
        if stage not in stages:
            path = Path(logs) / f"{stage}.json"
            try:
                stages[stage] = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise FigureError(f"metrics of {stage} can't be read: {error}")
        if metric not in stages[stage]:
            raise FigureError(f"{stage}.json has no {metric}")
        counts[name] = count(stages[stage][metric], metric)
    return counts


def klayout_drc(report):
    """Markers of the flow's KLayout DRC, as (counted, density): the density and coverage rules are
    the whole die's, which its fill meets, so they are kept apart."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FigureError(f"the KLayout DRC report can't be read: {error}")
    if root.tag != "report-database" or root.find("items") is None:
        raise FigureError("the KLayout DRC report has no list of markers")
    rules = {}
    for category in root.iter("category"):
        name, description = category.findtext("name"), category.findtext("description")
        if name is not None:
            rules[name] = description or ""
    counted = density = 0
    for item in root.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise FigureError(f"a KLayout DRC marker names no known rule: {rule!r}")
        if CHIP_RULE.search(rules[rule]):
            density += 1
        else:
            counted += 1
    return counted, density


def slacks(text):
    """Worst setup and hold slack (ns) from one corner's timing log."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FigureError(f"{kind} slack printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"{kind} slack is not a number: {value!r}")
        if not math.isfinite(number) or abs(number) > LARGEST_SLACK_NS:
            raise FigureError(f"{kind} slack of {value} ns: nothing is timed")
        found[kind] = number
    missing = {"setup", "hold"} - set(found)
    if missing:
        raise FigureError(f"no {' or '.join(sorted(missing))} slack in the timing log")
    return found["setup"], found["hold"]


def figures(work):
    work = Path(work)
    counts = violations(work / "logs" / FLOW_FOLDER)
    counts["klayout_drc"], density = klayout_drc(work / "reports" / FLOW_FOLDER / "6_drc.lyrdb")
    result = {"violations": sum(counts.values())}
    result.update({f"violations_{name}": value for name, value in counts.items()})
    result["drc_density_markers"] = density
    for corner in CORNERS:
        path = work / f"timing_{corner}.log"
        try:
            setup, hold = slacks(path.read_text())
        except OSError as error:
            raise FigureError(f"the {corner} corner's timing can't be read: {error}")
        result[f"slack_{corner}_ns"] = min(setup, hold)
        result[f"slack_{corner}_setup_ns"] = setup
        result[f"slack_{corner}_hold_ns"] = hold
    return result


def main(argv=sys.argv[1:]):
    if len(argv) != 1:
        print("usage: figures.py WORK", file=sys.stderr)
        return 2
    try:
        result = figures(argv[0])
    except FigureError as error:
        print(f"Error: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
