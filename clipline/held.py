# ----------------------------------------------------------------------------
# held.py  droop and idle error of held top-plate samples
# ----------------------------------------------------------------------------
import math
import pathlib

from . import LSB_V, RecordError, records

# The top-plate parasitic shrinks every step, by up to the specification's
# 2 % gain-error limit, so a converged plate may keep 2 % of its input plus
# a few LSB. A wrong move of pair 4 or above leaves more than that.
CONVERGED_V = 0.008
CONVERGED_SHARE = 0.02


def read_readings(path, header, count):
    """Read a table of exactly count rows under the given header words, in that order, all finite."""
    table = records.read_table(path, header)
    if list(table) != list(header):
        raise RecordError(f"{path} does not start with the header '{' '.join(header)}'")
    rows = [list(row) for row in zip(*table.values())]
    if len(rows) != count:
        raise RecordError(f"{path} holds {len(rows)} rows, not {count}")
    return rows


def worst_change(rows):
    """Worst |later - earlier| of (volts, earlier, later, residue) rows, in LSB, and its input.

    Every conversion must have converged, or its plates did not move as the
    logic would move them.
    """
    if not rows:
        raise RecordError("no held samples")
    for volts, _, _, residue in rows:
        if abs(residue) > CONVERGED_V + CONVERGED_SHARE * abs(volts):
            raise RecordError(f"the conversion of {volts} V left {residue * 1e3:.2f} mV, so its plates did not converge")
    volts, earlier, later, _ = max(rows, key=lambda row: abs(row[2] - row[1]))
    return abs(later - earlier) / LSB_V, volts


# ----------------------------------------------------------------------------
# Droop against a reference run
# ----------------------------------------------------------------------------
DROOP_HEADER = ["volts", "first", "last", "reference_first", "reference_last", "after"]


def droop(rows):
    """Worst droop in LSB and its input, and the worst change up to the reading after the return, in LSB.

    Each row holds an input's held sample at the first and the last
    comparison, the same two of a reference run with the same moves and no
    leak, and the conversion's reading after its pairs returned to Vcm. The
    plates move by the conversion between the first and last comparison, so
    the droop is the conversion's change less the reference's. Both runs
    must have converged by the last comparison.
    """
    if not rows:
        raise RecordError("no held samples")
    for volts, first, last, reference_first, reference_last, _ in rows:
        for run, value in (("conversion", last), ("reference", reference_last)):
            if abs(value) > CONVERGED_V + CONVERGED_SHARE * abs(volts):
                raise RecordError(f"the {run} of {volts} V left {value * 1e3:.2f} mV, so its plates did not converge")
    changes = [((last - first) - (reference_last - reference_first), volts) for volts, first, last, reference_first, reference_last, _ in rows]
    worst_v, worst_input = max(changes, key=lambda change: abs(change[0]))
    returned_v = max(abs(after - first) for _, first, _, _, _, after in rows)
    return abs(worst_v) / LSB_V, worst_input, returned_v / LSB_V


def read_values(path, count):
    """Exactly count numbers, one a line, all finite (the model's held samples)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    text = path.read_text()
    if text and not text.endswith("\n"):
        raise RecordError(f"{path} ends in a partial line")
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        try:
            value = float(line)
        except ValueError:
            raise RecordError(f"{path} line {number} is not a number: '{line}'") from None
        if not math.isfinite(value):
            raise RecordError(f"{path} line {number} is not finite")
        values.append(value)
    if len(values) != count:
        raise RecordError(f"{path} holds {len(values)} values, not {count}")
    return values
