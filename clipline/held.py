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
