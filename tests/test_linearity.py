import math

import pytest

import linearity

CODES = 1024
LSB = 1 / CODES


def ideal_levels(bits=10, lsb=LSB):
    return [code * lsb for code in range(1, 2**bits)]


def test_ideal_quantiser_is_linear():
    figures = linearity.analyse(ideal_levels())
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["missing_codes"] == 0


def test_gain_and_offset_drop_out():
    levels = [0.013 + 1.07 * level for level in ideal_levels()]
    figures = linearity.analyse(levels)
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_max_lsb"] == pytest.approx(0, abs=1e-9)


def test_one_code_widened_by_0p6_lsb():
    # code 300 gets 0.6 LSB more and code 301 0.6 LSB less, so the ends and the LSB stay put
    levels = ideal_levels()
    levels[300] += 0.6 * LSB
    figures = linearity.analyse(levels)
    assert figures["dnl"][299] == pytest.approx(0.6, abs=1e-9)
    assert figures["dnl"][300] == pytest.approx(-0.6, abs=1e-9)
    assert figures["dnl_max_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert figures["inl"][300] == pytest.approx(0.6, abs=1e-9)
    assert figures["inl_max_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert figures["missing_codes"] == 0


def test_worst_is_picked_in_both_orders():
    for first, second in ((0.3, -0.45), (-0.45, 0.3)):
        levels = ideal_levels()
        levels[100] += first * LSB
        levels[700] += second * LSB
        figures = linearity.analyse(levels)
        assert figures["dnl_max_lsb"] == pytest.approx(0.45, abs=1e-9)
        assert figures["inl_max_lsb"] == pytest.approx(0.45, abs=1e-9)


def test_missing_code_is_counted():
    levels = ideal_levels()
    levels[511] = levels[510]
    figures = linearity.analyse(levels, resolution=1e-3 * LSB)
    assert figures["missing"] == [511]
    assert figures["missing_codes"] == 1
    assert figures["dnl"][510] == pytest.approx(-1, abs=1e-3)


@pytest.mark.parametrize("levels", [
    [],
    ideal_levels()[:-1],
    ideal_levels()[:5] + [math.nan] + ideal_levels()[6:],
    ideal_levels()[:5] + ["x"] + ideal_levels()[6:],
    list(reversed(ideal_levels())),
    [0.5] * 1023,
])
def test_bad_levels_raise(levels):
    with pytest.raises((linearity.LinearityError, ValueError)):
        linearity.analyse(levels)


def quantiser(levels):
    """A converter with the given transition levels."""
    def convert(inputs):
        return [sum(1 for level in levels if vin >= level) for vin in inputs]
    return convert


def test_search_finds_the_transitions():
    levels = ideal_levels(bits=6, lsb=1 / 64)
    levels[20] += 0.3 / 64
    levels[40] = levels[39]
    found = linearity.find_transitions(quantiser(levels), 64, -0.1, 1.1, 1e-6)
    assert all(abs(a - b) <= 1e-6 for a, b in zip(found, levels))
    figures = linearity.analyse(found, resolution=1e-6)
    assert figures["missing"] == [40]


def test_search_calls_once_a_round():
    calls = []
    convert = quantiser(ideal_levels(bits=4, lsb=1 / 16))

    def counted(inputs):
        calls.append(len(inputs))
        return convert(inputs)

    linearity.find_transitions(counted, 16, 0.0, 1.0, 1 / 1024)
    assert calls == [2] + [15] * 10


def test_search_range_must_hold_every_code():
    with pytest.raises(linearity.LinearityError):
        linearity.find_transitions(quantiser(ideal_levels(bits=4, lsb=1 / 16)), 16, 0.1, 1.0, 1e-3)
