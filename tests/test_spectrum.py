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


def tone(periods, level_dbc, points=POINTS):
    return spectrum.coherent_sine(points, periods, 10 ** (level_dbc / 20), 0.0)


def summed(*records):
    return [sum(values) for values in zip(*records)]


def test_thd_of_two_planted_harmonics():
    record = summed(tone(PERIODS, 0), tone(2 * PERIODS, -70), tone(3 * PERIODS, -76))
    expected = 10 * math.log10(1e-7 + 10**-7.6)
    assert spectrum.thd(record, PERIODS) == pytest.approx(expected, abs=1e-6)


def test_thd_ignores_dc_and_a_bin_that_is_no_harmonic():
    record = summed(tone(PERIODS, 0), tone(2 * PERIODS, -70), tone(2 * PERIODS + 1, -50))
    assert spectrum.thd([500 + value for value in record], PERIODS) == pytest.approx(-70, abs=1e-6)
    assert spectrum.analyse(record, PERIODS)["sfdr_db"] == pytest.approx(50, abs=1e-6)


def test_thd_counts_a_harmonic_at_its_folded_bin():
    # 3 x 201 = 603 periods alias to bin 1024 - 603 = 421
    assert 421 in spectrum.harmonic_bins(POINTS, 201)
    record = summed(tone(201, 0), tone(3 * 201, -70))
    assert spectrum.power_bins(record)[421] == pytest.approx(1e-7 / 2, rel=1e-6)
    assert spectrum.thd(record, 201) == pytest.approx(-70, abs=1e-6)


def test_thd_counts_a_shared_bin_once():
    # in 16 points harmonics 7 and 9 of bin 1 both fold to bin 7
    assert spectrum.harmonic_bins(16, 1) == [2, 3, 4, 5, 6, 7, 8]
    record = summed(tone(1, 0, 16), tone(7, -40, 16))
    assert spectrum.thd(record, 1) == pytest.approx(-40, abs=1e-6)


def test_thd_refuses_a_harmonic_on_the_sine():
    with pytest.raises(spectrum.SpectrumError, match="folds onto bin 1"):
        spectrum.harmonic_bins(8, 1)
    with pytest.raises(spectrum.SpectrumError, match="folds onto"):
        spectrum.thd(summed(tone(3, 0, 8), tone(6, -40, 8)), 3)


def test_thd_refuses_a_record_without_harmonics(monkeypatch):
    powers = [0.0] * (POINTS // 2 + 1)
    powers[PERIODS] = 0.5
    monkeypatch.setattr(spectrum, "power_bins", lambda record: powers)
    with pytest.raises(spectrum.SpectrumError, match="unbounded"):
        spectrum.thd(quantised(-0.5), PERIODS)


@pytest.mark.parametrize("record, periods", [
    ([], PERIODS),
    ([0.0] * 1000, PERIODS),
    (quantised(-0.5)[:-1] + [math.nan], PERIODS),
    (quantised(-0.5), 24),
    (quantised(-0.5), 0),
    ([0.0] * POINTS, PERIODS),
])
def test_thd_refuses_bad_records(record, periods):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.thd(record, periods)
