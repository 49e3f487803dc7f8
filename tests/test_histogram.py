# ----------------------------------------------------------------------------
# test_histogram.py  code-density INL and DNL on known ramps
# ----------------------------------------------------------------------------
import numpy
import pytest

from clipline import RecordError, histogram


def ramp(widths, hits=100):
    """Codes of a slow ramp across transitions spaced by widths (LSB)."""
    edges = numpy.concatenate([[0.0], numpy.cumsum(widths)])
    levels = numpy.linspace(-2.0, edges[-1] + 2.0, int((edges[-1] + 4.0) * hits))
    return numpy.searchsorted(edges, levels, side="right").astype(int)


def test_ideal_ramp_is_flat():
    dnl, inl = histogram.linearity(ramp(numpy.ones(62)), bits=6)
    assert numpy.abs(dnl).max() < 0.03
    assert numpy.abs(inl).max() < 0.03


def test_missing_code_reads_minus_one():
    widths = numpy.ones(62)
    widths[20] = 0.0
    widths[21] = 2.0
    codes = ramp(widths)
    dnl, _ = histogram.linearity(codes, bits=6)
    assert histogram.missing_codes(codes, bits=6) == [21]
    assert dnl[20] == pytest.approx(-1.0, abs=0.03)
    assert dnl[21] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("wide, narrow", [(10, 30), (30, 10)])
def test_worst_dnl_in_either_order(wide, narrow):
    widths = numpy.ones(62)
    widths[wide] = 1.3
    widths[narrow] = 0.55
    dnl, inl = histogram.linearity(ramp(widths), bits=6)
    assert histogram.worst(dnl) == pytest.approx(-0.45, abs=0.04)
    assert abs(histogram.worst(inl)) > 0.1


@pytest.mark.parametrize("values, expected", [([0.3, -0.45], -0.45), ([-0.45, 0.3], -0.45), ([0.5, -0.2], 0.5)])
def test_worst_keeps_sign(values, expected):
    assert histogram.worst(values) == expected


def test_sparse_or_garbled_codes_fail():
    with pytest.raises(RecordError):
        histogram.linearity(ramp(numpy.ones(62), hits=10), bits=6)
    with pytest.raises(RecordError):
        histogram.linearity(numpy.array([1.5, 2.5]), bits=6)
    with pytest.raises(RecordError):
        histogram.linearity(numpy.array([70, 3, 2]), bits=6)
    with pytest.raises(RecordError):
        histogram.worst([])
