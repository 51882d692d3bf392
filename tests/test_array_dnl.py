import pytest

import array_dnl

UNIT = 3.5


def readings(bits, dummy=UNIT, trims=None, top=None):
    """Bench lines for bit capacitances b0 first, in fF."""
    trims = trims or [UNIT / 2] + [UNIT * 2 ** (k - 1) for k in range(1, 7)]
    lines = [f"array_reading b{k} {value}" for k, value in enumerate(bits)]
    lines.append(f"array_reading bd {dummy}")
    lines += [f"array_reading t{k} {value}" for k, value in enumerate(trims)]
    total = sum(bits) + dummy + sum(trims)
    lines.append(f"array_reading top {total if top is None else top}")
    return "\n".join(lines)


def binary(**changes):
    """Binary weights in units of UNIT, with b<k>=units in place of 2^k."""
    return [UNIT * changes.get(f"b{k}", 2 ** k) for k in range(10)]


def code_by_code(bits):
    """DNL over the inner codes, from the transition levels of every code."""
    levels = [sum(bits[k] for k in range(10) if code >> k & 1) for code in range(1024)]
    widths = [levels[code + 1] - levels[code] for code in range(1, 1023)]
    mean = sum(widths) / len(widths)
    return max(abs(width / mean - 1) for width in widths)


def analyse(text):
    return array_dnl.analyse(array_dnl.parse(text))


def test_binary_weights_give_no_dnl():
    assert analyse(readings(binary()))["dnl_max_lsb"] == pytest.approx(0, abs=1e-12)


def test_one_unit_too_many_on_the_msb():
    figures = analyse(readings(binary(b9=513)))
    # the mid-scale code is two units wide, and the mean width grows by 1/1022
    assert figures["dnl_b9_lsb"] == pytest.approx(2 / (1 + 1 / 1022) - 1)
    assert figures["dnl_max_lsb"] == pytest.approx(0.998045, abs=1e-6)


def test_one_unit_missing_on_the_msb():
    figures = analyse(readings(binary(b9=511)))
    assert figures["dnl_b9_lsb"] == pytest.approx(-1)
    assert figures["dnl_max_lsb"] == pytest.approx(1)


def test_the_worst_is_picked_in_both_orders():
    high_first = binary(b9=512.3, b4=15.6)
    low_first = binary(b9=511.6, b4=16.3)
    for bits in (high_first, low_first):
        assert analyse(readings(bits))["dnl_max_lsb"] == pytest.approx(code_by_code(bits), rel=1e-9)
    assert analyse(readings(high_first))["dnl_max_lsb"] == pytest.approx(0.7, abs=0.01)
    assert analyse(readings(low_first))["dnl_max_lsb"] == pytest.approx(0.7, abs=0.01)


def test_swapped_weights():
    figures = analyse(readings(binary(b9=256, b8=512)))
    assert figures["dnl_b9_lsb"] == pytest.approx(-512)
    assert figures["dnl_b8_lsb"] == pytest.approx(256)
    assert figures["dnl_max_lsb"] == pytest.approx(512)


def test_agrees_with_every_code():
    bits = [UNIT * (2 ** k) * (1 + 0.003 * ((-1) ** k) * (k + 1)) for k in range(10)]
    assert analyse(readings(bits))["dnl_max_lsb"] == pytest.approx(code_by_code(bits), rel=1e-9)


def test_top_plate_figures():
    bits = binary()
    figures = analyse(readings(bits, top=4000.0))
    array = sum(bits) + UNIT
    plates = array + UNIT / 2 + UNIT * 63
    assert figures["c_array_ff"] == pytest.approx(1024 * UNIT)
    assert figures["c_top_parasitic_ff"] == pytest.approx(4000.0 - plates)
    assert figures["top_over_array"] == pytest.approx(4000.0 / array)


@pytest.mark.parametrize("broken", [
    "array_reading b9",
    "array_reading b9 1.0 2.0",
    "array_reading b9 1,79e3",
    "array_reading b9 nan",
    "array_reading b9 -1790",
    "array_reading b9 0",
])
def test_garbled_line_fails(broken):
    text = readings(binary()).replace(f"array_reading b9 {UNIT * 512}", broken)
    with pytest.raises(array_dnl.ReadingError):
        array_dnl.parse(text)


def test_missing_plate_fails():
    text = "\n".join(line for line in readings(binary()).splitlines() if not line.startswith("array_reading t3 "))
    with pytest.raises(array_dnl.ReadingError, match="t3"):
        array_dnl.parse(text)


def test_repeated_plate_fails():
    with pytest.raises(array_dnl.ReadingError, match="repeated"):
        array_dnl.parse(readings(binary()) + "\narray_reading b0 3.5")


def test_empty_log_fails_the_script(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ngspice stopped before any reading\n")
    assert array_dnl.main(["array_dnl.py", str(log)]) == 1
