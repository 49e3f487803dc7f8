# ----------------------------------------------------------------------------
# supply.py  rail bounce at the comparator from two levels runs
# ----------------------------------------------------------------------------
"""The logic's replayed supply current, and the comparator input moved by the rails."""

import bisect
import math

from . import LSB_V, RecordError, levels

SUPPLY = "vdd_branch"
START_CYCLE = 31          # the edge that takes the first START, in clock periods
CONVERSION_CYCLES = 14
COMPARISONS = 10


def binned(times, values, start, stop, step):
    """Mean of a piecewise-linear record over each step from start to stop, so that its charge is kept."""
    if not stop > start or step <= 0:
        raise RecordError("empty window")
    if start < times[0] or stop > times[-1]:
        raise RecordError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record")

    def at(when):
        return values[0] if when == times[0] else levels.value_at(times, values, when)

    count = round((stop - start) / step)
    means = []
    for index in range(count):
        left, right = start + index * step, start + (index + 1) * step
        first, last = bisect.bisect_right(times, left), bisect.bisect_left(times, right)
        points = [(left, at(left)), *zip(times[first:last], values[first:last]), (right, at(right))]
        area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
        means.append(area / step)
    return means


def simplified(points, tolerance):
    """Fewer PWL points that stay within tolerance of every given point.

    Each segment starts at a kept point and grows while one slope still
    passes within tolerance of all its points, so that the flat stretches
    between clock edges shrink to two points and the simulator takes long
    steps there.
    """
    if len(points) < 3:
        return list(points)
    kept = [points[0]]
    anchor_time, anchor_value = points[0]
    low, high = -math.inf, math.inf
    last = points[1]
    for when, value in points[1:]:
        span = when - anchor_time
        new_low = max(low, (value - tolerance - anchor_value) / span)
        new_high = min(high, (value + tolerance - anchor_value) / span)
        if new_low > new_high:
            slope = (low + high) / 2
            anchor_time, anchor_value = last[0], anchor_value + slope * (last[0] - anchor_time)
            kept.append((anchor_time, anchor_value))
            span = when - anchor_time
            new_low = (value - tolerance - anchor_value) / span
            new_high = (value + tolerance - anchor_value) / span
        low, high, last = new_low, new_high, (when, value)
    slope = (low + high) / 2
    kept.append((last[0], anchor_value + slope * (last[0] - anchor_time)))
    return kept


def replay(table, tclk, stop, step=50e-12):
    """PWL points (seconds, amperes) of the logic's supply current until stop.

    The record runs from the supply's rise through the first conversion.
    Its part up to the edge that takes START is kept as it is, and its first
    conversion is repeated back to back after that.
    """
    times = table["time"]
    current = [-value for value in table[SUPPLY]]
    first = START_CYCLE * tclk
    period = CONVERSION_CYCLES * tclk
    if times[-1] < first + period:
        raise RecordError(f"the logic's record ends at {times[-1] * 1e9:.1f} ns, before its first conversion does")
    lead = binned(times, current, times[0], first, step)
    conversion = binned(times, current, first, first + period, step)
    points = [(times[0] + (index + 0.5) * step, value) for index, value in enumerate(lead)]
    base = first
    while base < stop:
        points += [(base + (index + 0.5) * step, value) for index, value in enumerate(conversion)]
        base += period
    return [(when, value) for when, value in points if when <= stop]


def decision_shifts(ideal, rails, vdd):
    """Codes of both runs and the largest change of the comparator's differential input at a decision, in LSB.

    Decisions are compared only in conversions whose codes agree, since a
    different decision moves every later comparison.
    """
    half = vdd / 2
    ideal_codes = levels.timed_conversions(ideal, vdd)
    rails_codes = levels.timed_conversions(rails, vdd)
    if len(ideal_codes) != len(rails_codes):
        raise RecordError(f"{len(ideal_codes)} conversions without the rails' impedance, {len(rails_codes)} with it")
    worst = 0.0
    for (edge, _, code), (other_edge, _, other_code) in zip(ideal_codes, rails_codes):
        if abs(edge - other_edge) > 1e-9:
            raise RecordError(f"READY rose at {edge * 1e9:.1f} and {other_edge * 1e9:.1f} ns")
        if code != other_code:
            continue
        for run_shift in _decisions(ideal, rails, edge, half):
            worst = max(worst, abs(run_shift) / LSB_V)
    return [code for _, _, code in ideal_codes], [code for _, _, code in rails_codes], worst


def _decisions(ideal, rails, ready_edge, half):
    """Differences of topp - topn between the runs at the comparator clock edges from the switches' opening to READY."""
    times = ideal["time"]
    opened = [when for when in levels.falling_edges(times, ideal["xadc.xcore.sample"], half) if when < ready_edge]
    if not opened:
        raise RecordError(f"the switches never opened before READY at {ready_edge * 1e9:.1f} ns")
    edges = [when for when in levels.rising_edges(times, ideal["xadc.xcore.comp_clk"], half)
             if opened[-1] < when < ready_edge]
    if len(edges) != COMPARISONS:
        raise RecordError(f"{len(edges)} comparisons before READY at {ready_edge * 1e9:.1f} ns, not {COMPARISONS}")
    shifts = []
    for when in edges:
        held = [levels.value_at(run["time"], run["xadc.xcore.topp"], when)
                - levels.value_at(run["time"], run["xadc.xcore.topn"], when) for run in (ideal, rails)]
        shifts.append(held[1] - held[0])
    return shifts
