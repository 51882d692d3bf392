import pytest

import simulation
import trim_range


def readings_from(mid, lsb_mv, up, down):
    """Readings of an ideal array with the given weights (mV) in each direction."""
    lines = [f"trim_reading 0.5 0 0 {mid}", f"trim_reading 0.25 0 0 {mid + 256 * lsb_mv}"]
    lines.append(f"trim_reading 0.5 127 0 {mid + sum(up)}")
    lines.append(f"trim_reading 0.5 127 1 {mid - sum(down)}")
    for k in range(7):
        lines.append(f"trim_reading 0.5 {1 << k} 0 {mid + up[k]}")
        lines.append(f"trim_reading 0.5 {1 << k} 1 {mid - down[k]}")
    return "\n".join(lines)


BINARY = [0.4 * 2**k for k in range(7)]


def test_ideal_array():
    figures = trim_range.analyse(trim_range.parse(readings_from(0.3, 0.8, BINARY, BINARY)))
    assert figures["lsb_mv"] == pytest.approx(0.8)
    assert figures["injection_mv"] == pytest.approx(0.3)
    assert figures["reach_up_mv"] == pytest.approx(50.8)
    assert figures["covered_mv"] == pytest.approx(50.5)
    assert figures["step_max_lsb"] == pytest.approx(0.5)
    assert figures["order_errors"] == 0
    assert figures["weight6_down_lsb"] == pytest.approx(32)


def test_negative_injection_counts_as_magnitude():
    figures = trim_range.analyse(trim_range.parse(readings_from(-0.3, 0.8, BINARY, BINARY)))
    assert figures["covered_mv"] == pytest.approx(50.5)


def test_smaller_reach_is_taken_in_both_orders():
    half = [w / 2 for w in BINARY]
    one = trim_range.analyse(trim_range.parse(readings_from(0.0, 0.8, BINARY, half)))
    other = trim_range.analyse(trim_range.parse(readings_from(0.0, 0.8, half, BINARY)))
    assert one["covered_mv"] == pytest.approx(25.4)
    assert other["covered_mv"] == pytest.approx(25.4)


def test_swapped_top_weights_are_caught():
    swapped = BINARY[:5] + [BINARY[6], BINARY[5]]
    figures = trim_range.analyse(trim_range.parse(readings_from(0.0, 0.8, swapped, BINARY)))
    assert figures["order_errors"] == 1
    # code 63 to 64 now falls from 38.0 mV to 12.8 mV
    assert figures["step_max_lsb"] == pytest.approx((38.0 - 12.8) / 0.8)


def test_wrong_polarity_is_caught():
    flipped = [-BINARY[0]] + BINARY[1:]
    figures = trim_range.analyse(trim_range.parse(readings_from(0.0, 0.8, BINARY, flipped)))
    assert figures["order_errors"] == 1


def test_missing_reading_fails():
    text = "\n".join(readings_from(0.0, 0.8, BINARY, BINARY).splitlines()[:-1])
    with pytest.raises(trim_range.ReadingError):
        trim_range.analyse(trim_range.parse(text))


@pytest.mark.parametrize("line", ["trim_reading 0.5 0 0", "trim_reading 0.5 zero 0 1.0"])
def test_garbled_line_fails(line):
    with pytest.raises(trim_range.ReadingError):
        trim_range.parse(line)


def test_repeated_reading_fails():
    with pytest.raises(trim_range.ReadingError):
        trim_range.parse("trim_reading 0.5 0 0 1.0\ntrim_reading 0.5 0 0 1.1")


def test_inverted_gain_fails():
    with pytest.raises(trim_range.ReadingError):
        trim_range.analyse(trim_range.parse(readings_from(0.0, -0.8, BINARY, BINARY)))


def test_bench_deck_sets_one_reading(tmp_path):
    setup = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    deck = simulation.bench_deck(setup, "bench/trim_range.spice",
                                 {"trim_code": ".param trim_code=64 trim_sign=1 vin_level=0.5"})
    assert ".param trim_code=64 trim_sign=1 vin_level=0.5" in deck
    assert f".include {setup['header']}" in deck
    assert ".include ../" not in deck and ".include fixture" not in deck
    assert ".subckt sar10_core" in deck and "d_cosim" in deck


def test_runs_cover_every_reading_once():
    assert len(set(trim_range.RUNS)) == len(trim_range.RUNS) == 18
    trim_range.analyse(trim_range.parse(
        "\n".join(f"trim_reading {l} {c} {s} {0.4 * c * (1 - 2 * s) + (0.25 - l) * 800}"
                  for l, c, s in trim_range.RUNS)))
