#!/usr/bin/env python3
"""DNL and top-plate figures of the drawn array from the array bench's capacitance readings."""

import math
import sys

import run_log

BITS = [f"b{bit}" for bit in range(10)]
PLATES = BITS + ["bd"] + [f"t{bit}" for bit in range(7)]


class ReadingError(ValueError):
    pass


def parse(text):
    """Return {plate: fF} from lines 'array_reading PLATE FEMTOFARADS'."""
    readings = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "array_reading":
            continue
        if len(fields) != 3:
            raise ReadingError(f"line {number}: expected a plate and a value: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReadingError(f"line {number}: not a number: {line!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise ReadingError(f"line {number}: capacitance must be positive: {line!r}")
        if fields[1] in readings:
            raise ReadingError(f"line {number}: repeated plate {fields[1]}")
        readings[fields[1]] = value
    missing = [plate for plate in PLATES + ["top"] if plate not in readings]
    if missing:
        raise ReadingError(f"no reading for {', '.join(missing)}")
    return readings


def code_widths(bits):
    """Widths of the inner codes 1 to 2^n - 2, by the lowest bit that the next code sets.

    Going from code n to n + 1 sets bit j and clears bits j-1 to 0, so the code is
    C(j) - (C(j-1) + ... + C(0)) wide, in the same unit as the capacitances.
    """
    return [bits[j] - sum(bits[:j]) for j in range(len(bits))]


def dnl(bits):
    """DNL of each kind of inner code in LSB, against the mean inner code width, by bit j."""
    codes = 2 ** len(bits)
    lsb = sum(bits[1:]) / (codes - 2)
    return [width / lsb - 1 for width in code_widths(bits)]


def analyse(readings):
    bits = [readings[name] for name in BITS]
    array = sum(bits) + readings["bd"]
    plates = sum(readings[name] for name in PLATES)
    errors = dnl(bits)
    figures = {"dnl_max_lsb": max(abs(error) for error in errors)}
    for bit, error in enumerate(errors):
        figures[f"dnl_b{bit}_lsb"] = error
    for name in PLATES:
        figures[f"c_{name}_ff"] = readings[name]
    figures["c_array_ff"] = array
    figures["c_top_ff"] = readings["top"]
    figures["c_top_parasitic_ff"] = readings["top"] - plates
    figures["top_over_array"] = readings["top"] / array
    return figures


def main(argv):
    return run_log.post_main(argv, lambda text: analyse(parse(text)), ReadingError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
