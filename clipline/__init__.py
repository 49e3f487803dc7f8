# ----------------------------------------------------------------------------
# clipline  measurements of the clipline converter
# ----------------------------------------------------------------------------
"""Spectrum, histogram and DC-level measurements, and the benches' post-scripts."""

FULL_SCALE_V = 2.0
BITS = 10
CODES = 1 << BITS
LSB_V = FULL_SCALE_V / CODES


class RecordError(ValueError):
    """A record that is missing, truncated or garbled, so no figure can be taken from it."""
