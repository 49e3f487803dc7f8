# ----------------------------------------------------------------------------
# flow.py  figures of the routed logic from the flow
# ----------------------------------------------------------------------------
"""Slack, violations and size of the routed logic (benches/flow.py).

Each corner's report is what flow/corner_report.tcl prints with that
corner's Liberty alone; the router's log is the detailed-routing step's.
"""

import math
import re

from . import RecordError

CORNER_FIGURES = ["setup_slack_ns", "hold_slack_ns", "die_width_um", "die_height_um", "core_area_um2", "cell_count"]
SLACKS = ["setup_slack_ns", "hold_slack_ns"]

# OpenSTA's worst slack with no constrained path is its infinity, 1e30
LARGEST_SLACK_NS = 1.0e6

ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.", re.M)
ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", re.M)


def corner_report(text, corner):
    """{figure: value} from one corner's report; every figure exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if not match:
            continue
        name, value = match[1], match[2]
        if name == "corner":
            if value != corner:
                raise RecordError(f"the report for {corner} is for {value}")
            found[name] = value
            continue
        if name not in CORNER_FIGURES:
            continue
        if name in found:
            raise RecordError(f"{name} appears twice in the {corner} report")
        try:
            number = float(value)
        except ValueError:
            raise RecordError(f"{name} = {value} in the {corner} report is no number") from None
        if not math.isfinite(number):
            raise RecordError(f"{name} = {value} in the {corner} report is not finite")
        found[name] = number
    missing = [name for name in ["corner", *CORNER_FIGURES] if name not in found]
    if missing:
        raise RecordError(f"the {corner} report lacks {', '.join(missing)}")
    for name in SLACKS:
        if abs(found[name]) >= LARGEST_SLACK_NS:
            raise RecordError(f"{name} = {found[name]:g} at {corner}: no constrained path was timed")
    del found["corner"]
    return found


def route_violations(log):
    """Violations left by the detailed router and antenna-violating nets found after it."""
    if not ROUTED.search(log):
        raise RecordError("the router's log does not say that detailed routing completed")
    counts = list(ROUTE_VIOLATIONS.finditer(log))
    if not counts:
        raise RecordError("the router's log holds no violation count")
    antennas = [match for match in ANTENNA_NETS.finditer(log) if match.start() > counts[-1].start()]
    if not antennas:
        raise RecordError("the router's log holds no antenna check after detailed routing")
    return int(counts[-1][1]), int(antennas[-1][1])


def figures(reports, route_log):
    """The flow bench's figures from {corner: report text} and the router's log."""
    if not reports:
        raise RecordError("no corner was timed")
    corners = {corner: corner_report(text, corner) for corner, text in reports.items()}
    first = next(iter(corners.values()))
    for corner, found in corners.items():
        for name in CORNER_FIGURES:
            if name not in SLACKS and found[name] != first[name]:
                raise RecordError(f"{name} differs between corners: the reports come from different layouts")
    drc, antennas = route_violations(route_log)
    result = {
        "setup_slack_ns": min(found["setup_slack_ns"] for found in corners.values()),
        "hold_slack_ns": min(found["hold_slack_ns"] for found in corners.values()),
        "violations": drc + antennas,
        "drc_violations": drc,
        "antenna_violations": antennas,
    }
    for corner, found in corners.items():
        result[f"setup_slack_{corner}_ns"] = found["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = found["hold_slack_ns"]
    result |= {
        "area_um2": first["core_area_um2"],
        "cell_count": first["cell_count"],
        "die_width_um": first["die_width_um"],
        "die_height_um": first["die_height_um"],
    }
    return result
