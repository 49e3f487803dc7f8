# ----------------------------------------------------------------------------
# spectrum.py  SNDR and SFDR of coherent records
# ----------------------------------------------------------------------------
import math

import numpy

from . import RecordError


def _bins(samples, cycles=None):
    record = numpy.asarray(samples, dtype=float)
    if record.ndim != 1 or len(record) < 16:
        raise RecordError(f"a spectrum needs at least 16 samples, not {record.size}")
    if not numpy.all(numpy.isfinite(record)):
        raise RecordError("the record holds a value that is not finite")
    power = numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2
    power[0] = 0.0
    if cycles is None:
        cycles = int(numpy.argmax(power))
    if not 0 < cycles < len(record) / 2:
        raise RecordError(f"the tone at bin {cycles} is not between DC and Nyquist")
    if math.gcd(cycles, len(record)) != 1:
        raise RecordError(f"{cycles} cycles in {len(record)} samples repeat the same codes")
    return power, cycles


def sndr_db(samples, cycles=None):
    """Signal over noise plus distortion of a coherent single-tone record, in dB."""
    power, cycles = _bins(samples, cycles)
    signal = power[cycles]
    rest = power.sum() - signal
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def sfdr_db(samples, cycles=None):
    """Signal over the largest other bin of a coherent single-tone record, in dB."""
    power, cycles = _bins(samples, cycles)
    others = numpy.delete(power[1:], cycles - 1)
    spur = others.max()
    if spur <= 0:
        return math.inf
    return 10 * math.log10(power[cycles] / spur)
