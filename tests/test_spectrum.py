# ----------------------------------------------------------------------------
# test_spectrum.py  SNDR and SFDR on records with known answers
# ----------------------------------------------------------------------------
import math

import numpy
import pytest

from clipline import RecordError, spectrum

N = 4096
CYCLES = 2047


def tone(amplitude=0.891, cycles=CYCLES, count=N):
    return amplitude * numpy.sin(2 * numpy.pi * cycles * numpy.arange(count) / count)


def test_sndr_of_known_noise():
    noise_rms = 0.891 / math.sqrt(2) / 10 ** (50 / 20)
    noise = numpy.random.default_rng(7).normal(0.0, noise_rms, N)
    assert spectrum.sndr_db(tone() + noise) == pytest.approx(50.0, abs=0.3)


def test_sndr_of_ideal_quantiser():
    lsb = 2.0 / 1024
    codes = numpy.floor(tone() / lsb) + 0.5
    # 6.02 N + 1.76 less the 1 dB back-off
    assert spectrum.sndr_db(codes * lsb) == pytest.approx(60.98, abs=0.5)


def test_sndr_halves_with_doubled_noise_power():
    noise = numpy.random.default_rng(3).normal(0.0, 1e-3, N)
    once = spectrum.sndr_db(tone() + noise)
    twice = spectrum.sndr_db(tone() + math.sqrt(2) * noise)
    assert once - twice == pytest.approx(3.01, abs=0.05)


def test_sfdr_of_third_harmonic():
    spur = 0.891 * 10 ** (-70 / 20) * numpy.sin(2 * numpy.pi * 3 * 31 * numpy.arange(64) / 64)
    assert spectrum.sfdr_db(tone(cycles=31, count=64) + spur, 31) == pytest.approx(70.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(-65.0, -72.0), (-72.0, -65.0)])
def test_sfdr_takes_the_larger_spur_in_either_order(first, second):
    index = numpy.arange(64)
    record = tone(cycles=31, count=64)
    record += 0.891 * 10 ** (first / 20) * numpy.sin(2 * numpy.pi * 3 * 31 * index / 64)
    record += 0.891 * 10 ** (second / 20) * numpy.sin(2 * numpy.pi * 5 * 31 * index / 64)
    assert spectrum.sfdr_db(record, 31) == pytest.approx(65.0, abs=0.05)


def test_tone_bin_is_checked():
    with pytest.raises(RecordError):
        spectrum.sfdr_db(tone(cycles=31, count=64), 32)
    with pytest.raises(RecordError):
        spectrum.sfdr_db(tone(cycles=16, count=64), 16)


def test_short_or_broken_record_fails():
    with pytest.raises(RecordError):
        spectrum.sndr_db(tone()[:8])
    broken = tone()
    broken[100] = math.nan
    with pytest.raises(RecordError):
        spectrum.sndr_db(broken)
