"""Model figures: SNDR, percentile, DNL and INL"""

import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import analysis  # noqa: E402


def quantised_sine(bits, amplitude, periods, count, noise=0.0, seed=3):
    phase = 2.0 * numpy.pi * periods * numpy.arange(count) / count
    levels = 2 ** bits
    ideal = levels / 2 * (1.0 + amplitude * numpy.sin(phase))
    ideal += numpy.random.default_rng(seed).normal(0.0, noise, count)
    codes = numpy.clip(numpy.floor(ideal), 0, levels - 1).astype(int)
    return codes * (1024 // levels)


def test_sndr_of_ideal_ten_bits():
    # 6.02 N + 1.76 dB at full scale, 1 dB less at -1 dBFS
    value = analysis.sndr_db(quantised_sine(10, 10 ** (-1 / 20), 53, 4096), 53)
    assert value == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.5)


def test_sndr_of_eight_bits_is_twelve_db_lower():
    value = analysis.sndr_db(quantised_sine(8, 10 ** (-1 / 20), 53, 4096), 53)
    assert value == pytest.approx(6.02 * 8 + 1.76 - 1.0, abs=0.5)


def test_sndr_with_known_noise():
    # one LSB rms of added noise: SNR of a -1 dBFS sine over sqrt(1 + 1/12) LSB rms
    amplitude = 10 ** (-1 / 20) * 512
    expected = 10 * math.log10((amplitude ** 2 / 2) / (1.0 + 1.0 / 12.0))
    value = analysis.sndr_db(quantised_sine(10, 10 ** (-1 / 20), 53, 4096, noise=1.0), 53)
    assert value == pytest.approx(expected, abs=0.5)


def test_sndr_takes_the_signal_bin_asked_for():
    codes = quantised_sine(10, 0.9, 53, 4096)
    assert analysis.sndr_db(codes, 59) < 0.0


@pytest.mark.parametrize("periods", [0, 64, 2048, 5000])
def test_sndr_refuses_a_record_that_is_not_coherent(periods):
    with pytest.raises(analysis.AnalysisError):
        analysis.sndr_db(quantised_sine(10, 0.9, 53, 4096), periods)


@pytest.mark.parametrize("codes", [[512] * 10, [1024] * 512, [-1] * 512, [0.5] * 512, [[1, 2]] * 100])
def test_sndr_refuses_garbled_codes(codes):
    with pytest.raises(analysis.AnalysisError):
        analysis.sndr_db(codes, 53)


def test_sndr_refuses_a_record_without_signal():
    with pytest.raises(analysis.AnalysisError):
        analysis.sndr_db([512] * 512, 53)


def test_exceeded_by_in_both_orders():
    values = list(range(1, 201))
    assert analysis.exceeded_by(values, 0.95) == 11
    assert analysis.exceeded_by(values[::-1], 0.95) == 11
    assert analysis.exceeded_by(values, 0.5) == 101
    assert analysis.exceeded_by([60.0, 55.0], 1.0) == 55.0
    assert analysis.exceeded_by([55.0, 60.0], 1.0) == 55.0
    assert analysis.exceeded_by([60.0, 55.0], 0.5) == 60.0


@pytest.mark.parametrize("values, share", [([], 0.95), ([1.0, math.nan], 0.95), ([1.0], 0.0), ([1.0], 1.5)])
def test_exceeded_by_refuses(values, share):
    with pytest.raises(analysis.AnalysisError):
        analysis.exceeded_by(values, share)


def ramp(widths, per_code=8):
    return numpy.repeat(numpy.arange(1024), (numpy.asarray(widths) * per_code).astype(int))


def test_linearity_of_an_ideal_ramp():
    dnl, inl = analysis.linearity(ramp(numpy.ones(1024)))
    assert numpy.max(numpy.abs(dnl)) < 1e-12
    assert numpy.max(numpy.abs(inl)) < 1e-9
    assert dnl.size == 1022


def test_linearity_of_a_wide_and_a_missing_code():
    widths = numpy.ones(1024)
    widths[511] = 2.0
    widths[512] = 0.0
    dnl, inl = analysis.linearity(ramp(widths))
    assert dnl[510] == pytest.approx(1.0)
    assert dnl[511] == pytest.approx(-1.0)
    assert analysis.missing_codes(dnl) == 1
    # the wide code delays the next transition by one LSB; the missing one takes it back
    assert inl[511] == pytest.approx(1.0)
    assert inl[510] == pytest.approx(0.0)
    assert inl[512] == pytest.approx(0.0)


def test_linearity_sign_of_a_narrow_code():
    widths = numpy.ones(1024)
    widths[300] = 0.5
    widths[301] = 1.5
    dnl, inl = analysis.linearity(ramp(widths))
    assert dnl[299] == pytest.approx(-0.5)
    assert dnl[300] == pytest.approx(0.5)
    assert inl[300] == pytest.approx(-0.5)


def test_linearity_refuses_a_short_ramp_or_missing_end_codes():
    with pytest.raises(analysis.AnalysisError):
        analysis.linearity(numpy.arange(1024))
    widths = numpy.ones(1024)
    widths[0] = 0.0
    with pytest.raises(analysis.AnalysisError):
        analysis.linearity(ramp(widths))
