import math

import pytest

import spectrum

POINTS = 1024
PERIODS = 23


def quantised(amplitude_dbfs, bits=10):
    codes = 2**bits
    amplitude = codes / 2 * 10 ** (amplitude_dbfs / 20)
    levels = spectrum.coherent_sine(POINTS, PERIODS, amplitude, codes / 2)
    return [min(codes - 1, max(0, math.floor(level))) for level in levels]


def test_ideal_quantiser_sinad():
    # 6.02 N + 1.76 dB at full scale, less the 0.5 dB below it
    figures = spectrum.analyse(quantised(-0.5), PERIODS)
    assert figures["sinad_db"] == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.5)
    assert figures["enob"] == pytest.approx(10 - 0.5 / 6.02, abs=0.1)


def test_eight_bits_are_twelve_db_worse():
    ten = spectrum.analyse(quantised(-0.5), PERIODS)["sinad_db"]
    eight = spectrum.analyse(quantised(-0.5, bits=8), PERIODS)["sinad_db"]
    assert ten - eight == pytest.approx(12.04, abs=1.0)


def test_planted_harmonic_sets_sfdr():
    fundamental = spectrum.coherent_sine(POINTS, PERIODS, 1.0, 0.0)
    third = spectrum.coherent_sine(POINTS, 3 * PERIODS, 10 ** (-70 / 20), 0.0)
    figures = spectrum.analyse([a + b for a, b in zip(fundamental, third)], PERIODS)
    assert figures["sfdr_db"] == pytest.approx(70, abs=1e-6)
    assert figures["sinad_db"] == pytest.approx(70, abs=1e-6)


def test_largest_spur_is_picked_in_both_orders():
    fundamental = spectrum.coherent_sine(POINTS, PERIODS, 1.0, 0.0)
    for low, high in ((-70, -80), (-80, -70)):
        second = spectrum.coherent_sine(POINTS, 2 * PERIODS, 10 ** (low / 20), 0.0)
        third = spectrum.coherent_sine(POINTS, 3 * PERIODS, 10 ** (high / 20), 0.0)
        record = [a + b + c for a, b, c in zip(fundamental, second, third)]
        figures = spectrum.analyse(record, PERIODS)
        assert figures["sfdr_db"] == pytest.approx(70, abs=1e-6)
        assert figures["sinad_db"] == pytest.approx(-10 * math.log10(1e-7 + 1e-8), abs=1e-6)


def test_dc_is_not_noise():
    fundamental = spectrum.coherent_sine(POINTS, PERIODS, 1.0, 0.0)
    third = spectrum.coherent_sine(POINTS, 3 * PERIODS, 10 ** (-70 / 20), 0.0)
    record = [500 + a + b for a, b in zip(fundamental, third)]
    assert spectrum.analyse(record, PERIODS)["sinad_db"] == pytest.approx(70, abs=1e-6)


def test_fft_matches_a_plain_dft():
    record = [math.sin(0.3 * k) + 0.1 * k for k in range(16)]
    fast = spectrum.fft(record)
    for bin_index in range(16):
        plain = sum(value * complex(math.cos(-2 * math.pi * bin_index * k / 16),
                                    math.sin(-2 * math.pi * bin_index * k / 16))
                    for k, value in enumerate(record))
        assert abs(fast[bin_index] - plain) < 1e-9


@pytest.mark.parametrize("record, periods", [
    ([], PERIODS),
    ([0.0] * 1000, PERIODS),
    (quantised(-0.5)[:-1] + [math.nan], PERIODS),
    (quantised(-0.5)[:-1] + ["x"], PERIODS),
    (quantised(-0.5), 24),
    (quantised(-0.5), 0),
    (spectrum.coherent_sine(POINTS, 25, 1.0, 0.0), PERIODS),
    ([0.0] * POINTS, PERIODS),
])
def test_bad_records_raise(record, periods):
    with pytest.raises((spectrum.SpectrumError, ValueError)):
        spectrum.analyse(record, periods)
