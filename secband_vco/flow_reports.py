"""Figures read from the reports of the search logic's flow (flow/flow.py).

Each reader raises ValueError on text it does not recognise, so that a changed
or truncated report stops the flow instead of passing as zero.
"""

import math
import re

_DRC_ENTRY = re.compile(r"violation type: .+")
_DRC_SOURCES = re.compile(r"\s+srcs:.*")
_DRC_BOX = re.compile(r"\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+")


def drc_violations(text):
    """Number of violations in a detailed router's DRC report (-output_drc).

    An empty report is a clean routing. Each violation is a 'violation type:'
    line, an optional 'srcs:' line and a 'bbox = ... on Layer' line.
    """
    entries = boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if _DRC_ENTRY.fullmatch(line):
            if entries != boxes:
                raise ValueError(f"DRC report line {number}: a violation without its bbox before it")
            entries += 1
        elif _DRC_BOX.fullmatch(line):
            boxes += 1
            if boxes != entries:
                raise ValueError(f"DRC report line {number}: a bbox without its violation")
        elif not _DRC_SOURCES.fullmatch(line):
            raise ValueError(f"DRC report line {number} is not a violation's: {line.strip()[:80]!r}")
    if entries != boxes:
        raise ValueError("DRC report ends inside a violation")
    return entries


_ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
_ANTENNA = re.compile(r"^\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.\s*$", re.M)


def route_violations(log):
    """Violations left after the detailed router's last iteration, from its log."""
    found = _ROUTE_COUNT.findall(log)
    if not found:
        raise ValueError("the routing log has no 'Number of violations' line")
    return int(found[-1])


def antenna_violations(log):
    """(nets, pins) that break the antenna rule at the last check_antennas of a routing log."""
    found = [(int(count), kind) for code, count, kind in _ANTENNA.findall(log)
             if (code, kind) in (("2", "net"), ("1", "pin"))]
    if len(found) < 2 or [kind for _, kind in found[-2:]] != ["net", "pin"]:
        raise ValueError("the routing log has no check_antennas result (net and pin violations)")
    return found[-2][0], found[-1][0]


_FIGURE = re.compile(r"^sta (\w+) (\w+) = (\S+)\s*$", re.M)
STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations", "max_cap_violations",
               "check_setup_warnings", "cells", "cell_area_um2", "die_area_um2")


def sta_figures(log, corner):
    """{name: value} of the lines 'sta CORNER NAME = VALUE' that flow/sta.tcl prints.

    Every name in STA_FIGURES must be there with a finite number, and the
    closing 'done' line too, so a session that stopped early is refused.
    """
    found = {}
    for name_corner, name, value in _FIGURE.findall(log):
        if name_corner != corner:
            continue
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{corner}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{corner}: {name} = {value} is not finite")
        found[name] = number
    if found.pop("done", None) != 1:
        raise ValueError(f"{corner}: the timing session did not finish")
    missing = [name for name in STA_FIGURES if name not in found]
    if missing:
        raise ValueError(f"{corner}: the timing session printed no {', '.join(missing)}")
    return found
