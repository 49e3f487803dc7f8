# ----------------------------------------------------------------------------
# held.py  droop and idle error of held top-plate samples
# ----------------------------------------------------------------------------
import math
import pathlib

from . import LSB_V, RecordError

# The top-plate parasitic shrinks every step, by up to the specification's
# 2 % gain-error limit, so a converged plate may keep 2 % of its input plus
# a few LSB. A wrong move of pair 4 or above leaves more than that.
CONVERGED_V = 0.008
CONVERGED_SHARE = 0.02


def read_readings(path, header, count):
    """Read a table of exactly count rows under the given header words, all finite."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(header):
        raise RecordError(f"{path} does not start with the header '{' '.join(header)}'")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise RecordError(f"{path} line {number} has {len(words)} fields, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path} line {number} is not finite")
        rows.append(values)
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
