"""Converter figures from model output

SNDR of a coherent sine, the percentile of a set of draws, and DNL and INL
from a ramp's code histogram.  Every function refuses input that it cannot
judge.
"""

import math

import numpy


class AnalysisError(Exception):
    """The input cannot give the figure asked for."""


CODES = 1024


def _codes(codes, least):
    values = numpy.asarray(codes)
    if values.ndim != 1 or values.size < least:
        raise AnalysisError(f"{values.size} codes, at least {least} needed")
    if not numpy.issubdtype(values.dtype, numpy.integer):
        raise AnalysisError("codes must be integers")
    if values.min() < 0 or values.max() >= CODES:
        raise AnalysisError(f"codes outside 0..{CODES - 1}")
    return values


def sndr_db(codes, periods):
    """SNDR of a coherent sine record that holds `periods` whole periods."""
    values = _codes(codes, 64).astype(float)
    count = values.size
    if not 0 < periods < count // 2 or math.gcd(periods, count) != 1:
        raise AnalysisError(f"{periods} periods in {count} samples is not a coherent record")
    spectrum = numpy.abs(numpy.fft.rfft(values - values.mean())) ** 2
    signal = spectrum[periods]
    rest = spectrum[1:].sum() - signal
    if signal <= 0.0:
        raise AnalysisError("the record holds no signal")
    if rest <= 0.0:
        raise AnalysisError("the record holds no noise or distortion, so it cannot be a conversion")
    return 10.0 * math.log10(signal / rest)


def exceeded_by(values, share):
    """The value that `share` of the values reach or exceed (0.95 gives the 5th percentile)."""
    ordered = sorted(float(value) for value in values)
    if not ordered or not all(math.isfinite(value) for value in ordered):
        raise AnalysisError("no values, or values that are not finite")
    if not 0.0 < share <= 1.0:
        raise AnalysisError(f"share {share} outside (0, 1]")
    return ordered[int(math.floor((1.0 - share) * len(ordered) + 1e-9))]


def linearity(codes):
    """DNL and INL in LSB of every inner code, from a uniform ramp's histogram.

    The end codes take the overrange and are left out. INL is taken against the
    line through the first and last inner transitions."""
    values = _codes(codes, 4 * CODES)
    counts = numpy.bincount(values, minlength=CODES).astype(float)
    inner = counts[1:-1]
    if inner.sum() <= 0.0:
        raise AnalysisError("no codes between the end codes")
    if counts[0] == 0 or counts[-1] == 0:
        raise AnalysisError("the ramp does not reach both end codes")
    dnl = inner / inner.mean() - 1.0
    edges = numpy.concatenate(([0.0], numpy.cumsum(inner / inner.mean())))
    line = numpy.linspace(0.0, edges[-1], edges.size)
    inl = (edges - line)[:-1]
    return dnl, inl


def missing_codes(dnl):
    """Inner codes that the ramp never gave."""
    return int(numpy.sum(numpy.asarray(dnl) <= -1.0 + 1e-12))
