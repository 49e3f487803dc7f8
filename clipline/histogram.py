# ----------------------------------------------------------------------------
# histogram.py  code-density INL and DNL of a slow ramp
# ----------------------------------------------------------------------------
import numpy

from . import CODES, RecordError

MIN_HITS = 64


def linearity(codes, bits=None):
    """DNL and INL in LSB from the codes of a slow ramp that over-ranges both ends.

    The end codes hold the over-range and are left out. DNL of code k is its
    count over the mean count less one; INL is the running sum of DNL, with
    the line through its ends taken out.
    """
    size = CODES if bits is None else 1 << bits
    values = numpy.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise RecordError("no codes")
    if not numpy.issubdtype(values.dtype, numpy.integer):
        raise RecordError("codes must be integers")
    if values.min() < 0 or values.max() >= size:
        raise RecordError(f"a code lies outside 0 to {size - 1}")
    counts = numpy.bincount(values, minlength=size)[1:-1].astype(float)
    if counts.mean() < MIN_HITS:
        raise RecordError(f"{counts.mean():.1f} hits a code on average; a ramp needs at least {MIN_HITS}")
    dnl = counts / counts.mean() - 1.0
    inl = numpy.cumsum(dnl) - dnl / 2
    inl -= numpy.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0:
        raise RecordError("nothing to take the worst of")
    return float(values[numpy.argmax(numpy.abs(values))])


def missing_codes(codes, bits=None):
    size = CODES if bits is None else 1 << bits
    counts = numpy.bincount(numpy.asarray(codes), minlength=size)
    return [int(code) for code in numpy.flatnonzero(counts[1:-1] == 0) + 1]
