# ----------------------------------------------------------------------------
# levels.py  codes and endpoint-line errors of DC conversions
# ----------------------------------------------------------------------------
import bisect

from . import BITS, LSB_V, RecordError

CODE_DELAY_S = 5e-9
BIT_COLUMNS = [f"d{bit}" for bit in range(BITS - 1, -1, -1)]

# The held sample is read this long before the first comparison's clock
# edge, so that the record's 1 ns grid keeps the comparator's kickback out.
HELD_LEAD_S = 1e-9
HELD_COLUMNS = ["xadc.xcore.comp_clk", "xadc.xcore.topp", "xadc.xcore.topn"]


def rising_edges(times, values, threshold):
    edges = []
    for index in range(1, len(values)):
        if values[index - 1] < threshold <= values[index]:
            span = values[index] - values[index - 1]
            share = (threshold - values[index - 1]) / span
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def falling_edges(times, values, threshold):
    return rising_edges(times, [-value for value in values], -threshold)


def value_at(times, values, when):
    index = bisect.bisect_left(times, when)
    if index <= 0 or index >= len(times):
        raise RecordError(f"no sample near {when * 1e9:.1f} ns")
    left, right = times[index - 1], times[index]
    share = (when - left) / (right - left) if right > left else 0.0
    return values[index - 1] + share * (values[index] - values[index - 1])


def conversions(table, vdd, sample_column="xadc.xcore.sample"):
    """(input volts, code) for every READY rise, the input taken where the switches opened."""
    return [(held, code) for _, held, code in timed_conversions(table, vdd, sample_column)]


def timed_conversions(table, vdd, sample_column="xadc.xcore.sample"):
    """(READY rise in seconds, input volts, code) for every READY rise after the switches first opened."""
    times, half = table["time"], vdd / 2
    ready = table["ready"]
    if max(ready) < 0.8 * vdd:
        raise RecordError("READY never rose")
    openings = falling_edges(times, table[sample_column], half)
    if not openings:
        raise RecordError("the switches never opened")
    found = []
    # READY is defined only once the supply is up, and the first opening of
    # the switches comes later still, so an edge before it is not a code.
    for edge in rising_edges(times, ready, half):
        before = [when for when in openings if when < edge]
        if not before:
            continue
        held = value_at(times, table["inp_s"], before[-1]) - value_at(times, table["inn_s"], before[-1])
        code = 0
        for column in BIT_COLUMNS:
            level = value_at(times, table[column], edge + CODE_DELAY_S)
            if 0.2 * vdd < level < 0.8 * vdd:
                raise RecordError(f"{column} is at {level:.3f} V, neither 0 nor 1, at {edge * 1e9:.1f} ns")
            code = 2 * code + (level > half)
        found.append((edge, held, code))
    return found


def comparisons(table, vdd, sample_column):
    """(READY edge, input volts, code, comparator clock edges since the switches opened) for every conversion."""
    times, half = table["time"], vdd / 2
    openings = falling_edges(times, table[sample_column], half)
    clocks = rising_edges(times, table["xadc.xcore.comp_clk"], half)
    for edge, volts, code in timed_conversions(table, vdd, sample_column):
        opened = [when for when in openings if when < edge][-1]
        compared = [when for when in clocks if opened < when < edge]
        if not compared:
            raise RecordError(f"no comparison between the opening at {opened * 1e9:.1f} ns and READY")
        if compared[0] - HELD_LEAD_S <= opened:
            raise RecordError(f"the first comparison at {compared[0] * 1e9:.1f} ns follows the opening too closely")
        yield edge, volts, code, compared


def difference(table, at):
    return value_at(table["time"], table["xadc.xcore.topp"], at) - value_at(table["time"], table["xadc.xcore.topn"], at)


def held_samples(table, vdd, sample_column="xadc.xcore.sample"):
    """(input volts, held volts) for every READY rise, the held top-plate difference read just before the first comparison."""
    return [(volts, difference(table, compared[0] - HELD_LEAD_S))
            for _, volts, _, compared in comparisons(table, vdd, sample_column)]


def decision_inputs(table, vdd, count, sample_column="xadc.xcore.sample"):
    """(input volts, code, [top-plate difference before each of count comparisons]) for every conversion.

    Each difference is read HELD_LEAD_S before its comparator clock edge, as
    the held sample is.
    """
    found = []
    for _, volts, code, compared in comparisons(table, vdd, sample_column):
        if len(compared) != count:
            raise RecordError(f"{len(compared)} comparisons before READY, not {count}")
        found.append((volts, code, [difference(table, when - HELD_LEAD_S) for when in compared]))
    return found


def decision_table(volts, transistor_code, transistors, model_code, model, offset):
    """Lines comparing the comparator inputs of one conversion, transistors against model, in mV and LSB.

    The bit that each side took is its code's bit of that comparison.
    """
    if len(transistors) != BITS or len(model) != BITS:
        raise RecordError(f"{len(transistors)} and {len(model)} comparisons, not {BITS}")
    lines = [f"decisions at {volts:+.5f} V: transistors {transistor_code}, model {model_code}, "
             f"model offset {offset * 1e3:+.3f} mV",
             f"{'bit':>4} {'transistors_mv':>15} {'model_mv':>10} {'difference_lsb':>15} {'taken':>6}"]
    for index, (theirs, ours) in enumerate(zip(transistors, model)):
        bit = BITS - 1 - index
        taken = f"{(transistor_code >> bit) & 1}/{(model_code >> bit) & 1}"
        lines.append(f"{bit:>4} {theirs * 1e3:>15.4f} {ours * 1e3:>10.4f} {(theirs - ours) / LSB_V:>15.4f} {taken:>6}")
    return lines


def held_error_lsb(model, transistors):
    """Largest |model - transistors| of two equally long lists of held samples, in LSB."""
    if not transistors or len(model) != len(transistors):
        raise RecordError(f"{len(model)} held samples of the model against {len(transistors)} of the transistors")
    return max(abs(ours - theirs) for ours, theirs in zip(model, transistors)) / LSB_V


def endpoint_errors(points):
    """Worst distance from the endpoint line in LSB, and the gain error in % FS.

    points are (input volts, code) pairs in any order, with at least three
    distinct inputs.
    """
    ordered = sorted(points)
    if len(ordered) < 3 or ordered[0][0] == ordered[-1][0]:
        raise RecordError("an endpoint line needs three or more distinct levels")
    (first_v, first_code), (last_v, last_code) = ordered[0], ordered[-1]
    slope = (last_code - first_code) / (last_v - first_v)
    errors = [code - (first_code + slope * (volts - first_v)) for volts, code in ordered]
    worst = max(errors, key=abs)
    gain_error_pct = (slope * LSB_V - 1.0) * 100.0
    return abs(worst), abs(gain_error_pct)


def figures(table, vdd, count):
    """Codes of the count levels in input order, the worst endpoint-line error and the gain error.

    Returns ({name: value}, [(input volts, code)] in input order).
    """
    points = sorted(conversions(table, vdd))
    if len(points) != count:
        raise RecordError(f"{len(points)} conversions, not {count}")
    found = {f"level{index}_code": code for index, (_, code) in enumerate(points)}
    found["error_lsb"], found["gain_error_pct"] = endpoint_errors(points)
    return found, points
