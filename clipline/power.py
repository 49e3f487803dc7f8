# ----------------------------------------------------------------------------
# power.py  converting and power-down current from the split power runs
# ----------------------------------------------------------------------------
"""Supply and reference current of the converter from four records.

The analog runs hold the converter with the logic through d_cosim, whose
logic draws nothing; the logic runs hold the synthesised cells alone, with
the logic-to-analog buffers on a supply of their own. The macro's current
is the analog runs' VDD and VREF current plus the logic runs' VDD current.
"""

from . import BITS, RecordError, levels

SUPPLY = "vdd_branch"
REFERENCE = "vref_branch"
POWERDOWN_WINDOW_S = (0.3e-6, 0.5e-6)
CONVERSION_CYCLES = 14
SAME_EDGE_S = 1e-9  # the clock pin is loaded differently in the two runs, so its edges differ by picoseconds
CODE_DELAY_S = 5e-9
EDGE_S = 100e-12

ANALOG_BITS = [f"d{bit}" for bit in range(BITS - 1, -1, -1)]
LOGIC_BITS = [f"code{bit}" for bit in range(BITS - 1, -1, -1)]
ANALOG_POWERDOWN = [SUPPLY, REFERENCE, "pd"]
LOGIC_POWERDOWN = [SUPPLY, "pd"]
ANALOG_CONVERTING = [SUPPLY, REFERENCE, "clk", "ready", "pd", "xadc.q", *ANALOG_BITS]
LOGIC_CONVERTING = [SUPPLY, "clk", "ready", "pd", *LOGIC_BITS]


def mean(times, values, start, stop):
    """Time average of a piecewise-linear record over [start, stop]."""
    if not stop > start:
        raise RecordError(f"empty window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    if len(times) < 2 or start < times[0] or stop > times[-1]:
        raise RecordError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record")
    inside = [index for index, when in enumerate(times) if start < when < stop]
    points = [(start, levels.value_at(times, values, start))] if start > times[0] else [(times[0], values[0])]
    points += [(times[index], values[index]) for index in inside]
    points += [(stop, levels.value_at(times, values, stop))] if stop < times[-1] else [(times[-1], values[-1])]
    area = sum((right[0] - left[0]) * (left[1] + right[1]) / 2 for left, right in zip(points, points[1:]))
    return area / (stop - start)


def drawn_ua(table, column, window):
    """Current drawn from a source in uA: ngspice's branch current is negative while the source delivers."""
    return -mean(table["time"], table[column], *window) * 1e6


def first_ready(table, vdd):
    """The first READY rise after PD falls; READY may follow the supply up while it rises, and that is no code."""
    half = vdd / 2
    releases = levels.falling_edges(table["time"], table["pd"], half)
    if not releases:
        raise RecordError("PD never falls")
    readies = [edge for edge in levels.rising_edges(table["time"], table["ready"], half) if edge > releases[0]]
    if not readies:
        raise RecordError("READY never rose after PD fell")
    return readies[0]


def conversion_window(table, vdd):
    """The 14 clock cycles of the first conversion: from the edge that takes START to the edge after READY."""
    ready = first_ready(table, vdd)
    edges = levels.rising_edges(table["time"], table["clk"], vdd / 2)
    after = [index for index, edge in enumerate(edges) if edge > ready]
    if not after:
        raise RecordError("the record ends before the clock edge that follows READY")
    last = after[0]
    if last < CONVERSION_CYCLES:
        raise RecordError(f"READY rose {last} clock edges into the record, before a whole conversion")
    return edges[last - CONVERSION_CYCLES], edges[last]


def code_after(table, columns, when, vdd):
    code = 0
    for column in columns:
        level = levels.value_at(table["time"], table[column], when + CODE_DELAY_S)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise RecordError(f"{column} is at {level:.3f} V, neither 0 nor 1, at {when * 1e9:.1f} ns")
        code = 2 * code + (level > vdd / 2)
    return code


def replay(table, vdd, start=0.0):
    """PWL points (seconds, volts) of the comparator output q of the analog run, with 100 ps edges at its crossings.

    q is held at its level at start until its first crossing after it.
    """
    times, level = table["time"], table["xadc.q"]
    rises = levels.rising_edges(times, level, vdd / 2)
    falls = levels.falling_edges(times, level, vdd / 2)
    high = (levels.value_at(times, level, start) if start > times[0] else level[0]) > vdd / 2
    points = [(0.0, vdd if high else 0.0)]
    for when in sorted(when for when in rises + falls if when > start):
        if when - EDGE_S / 2 <= points[-1][0]:
            raise RecordError(f"q crosses half supply twice within {EDGE_S * 1e12:.0f} ps at {when * 1e9:.3f} ns")
        points += [(when - EDGE_S / 2, points[-1][1]), (when + EDGE_S / 2, 0.0 if high else vdd)]
        high = not high
    return points


def _held_high(table, window, vdd):
    for when, level in zip(table["time"], table["pd"]):
        if window[0] <= when <= window[1] and level < 0.8 * vdd:
            raise RecordError(f"PD is at {level:.3f} V at {when * 1e9:.1f} ns, inside the power-down window")


def figures(analog_powerdown, logic_powerdown, analog_converting, logic_converting, vdd):
    """Converting and power-down current with their parts, in uA."""
    for table in (analog_powerdown, logic_powerdown):
        _held_high(table, POWERDOWN_WINDOW_S, vdd)
    window = conversion_window(analog_converting, vdd)
    logic_window = conversion_window(logic_converting, vdd)
    if any(abs(ours - theirs) > SAME_EDGE_S for ours, theirs in zip(window, logic_window)):
        raise RecordError(f"the analog run converts from {window[0] * 1e9:.2f} ns and the logic run from {logic_window[0] * 1e9:.2f} ns")
    analog_code = code_after(analog_converting, ANALOG_BITS, first_ready(analog_converting, vdd), vdd)
    logic_code = code_after(logic_converting, LOGIC_BITS, first_ready(logic_converting, vdd), vdd)
    if analog_code != logic_code:
        raise RecordError(f"the analog run converted {analog_code} and the logic run, replaying its comparator, {logic_code}")
    parts = {
        "powerdown_supply_ua": drawn_ua(analog_powerdown, SUPPLY, POWERDOWN_WINDOW_S),
        "powerdown_reference_ua": drawn_ua(analog_powerdown, REFERENCE, POWERDOWN_WINDOW_S),
        "powerdown_logic_ua": drawn_ua(logic_powerdown, SUPPLY, POWERDOWN_WINDOW_S),
        "converting_supply_ua": drawn_ua(analog_converting, SUPPLY, window),
        "converting_reference_ua": drawn_ua(analog_converting, REFERENCE, window),
        "converting_logic_ua": drawn_ua(logic_converting, SUPPLY, window),
    }
    totals = {
        "powerdown_ua": sum(value for name, value in parts.items() if name.startswith("powerdown")),
        "converting_ua": sum(value for name, value in parts.items() if name.startswith("converting")),
    }
    for name, value in totals.items():
        if not value > 0:
            raise RecordError(f"{name} is {value:.4g} uA: the macro would deliver current")
    return totals | parts | {"converting_code": analog_code, "window_start_ns": window[0] * 1e9, "window_ns": (window[1] - window[0]) * 1e9}
