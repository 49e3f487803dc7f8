# ----------------------------------------------------------------------------
# records.py  strict readers of ngspice output tables
# ----------------------------------------------------------------------------
import math
import pathlib

from . import RecordError


def read_table(path, columns):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns {name: list of floats}, with 'time' for the first column. Every
    name in columns must be present and every row complete and finite.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path} holds no data rows")
    names = [_bare(name) for name in lines[0]]
    missing = [name for name in columns if name not in names]
    if missing:
        raise RecordError(f"{path} lacks the columns {', '.join(missing)}")
    table = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise RecordError(f"{path} line {number} has {len(words)} fields, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path} line {number} is not finite")
        for name, value in zip(names, values):
            table[name].append(value)
    return table


def _bare(name):
    """v(xadc.xcore.sample) -> xadc.xcore.sample; time stays time."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_samples(path, count):
    """Read 'index value' lines; exactly count samples with indices 0 .. count-1."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise RecordError(f"{path} line {number} is not 'index value'")
        try:
            index, value = int(float(words[0])), float(words[1])
        except ValueError:
            raise RecordError(f"{path} line {number} is not numeric") from None
        if not math.isfinite(value) or index in values:
            raise RecordError(f"{path} line {number} is not finite or repeats index {index}")
        values[index] = value
    if sorted(values) != list(range(count)):
        raise RecordError(f"{path} holds {len(values)} samples, not indices 0 to {count - 1}")
    return [values[index] for index in range(count)]
