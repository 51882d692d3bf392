#!/usr/bin/env python3
"""sar10 production offset trim: trim code from the codes of a few DC inputs at trim code zero.

Tester data is one line per DC input: the input voltage, then the codes read at it, for example
"0.30029 307" or, with --repeats 3, "0.30029 307 308 307". Blank lines and lines starting with #
are ignored.
"""

import argparse
import math
import sys

CODES = 1024
TRIM_STEP_LSB = 0.5
TRIM_CODE_MAX = 127


class TesterDataError(ValueError):
    pass


def parse_readings(text, repeats):
    readings = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 1 + repeats:
            raise TesterDataError(
                f"line {number}: expected an input voltage and {repeats} code(s), got {len(fields)} field(s)"
            )
        try:
            vin = float(fields[0])
        except ValueError:
            raise TesterDataError(f"line {number}: input voltage {fields[0]!r} is not a number") from None
        codes = []
        for field in fields[1:]:
            try:
                codes.append(int(field))
            except ValueError:
                raise TesterDataError(f"line {number}: code {field!r} is not a whole number") from None
        readings.append((vin, codes))
    if not readings:
        raise TesterDataError("no tester readings")
    return readings


def ideal_code(vin, vref):
    """floor(1024 vin / vref), the code every error figure is counted against, held to the top code."""
    return min(int(CODES * vin / vref), CODES - 1)


def offset_lsb(readings, vref):
    """Mean of (code + 0.5 - 1024 vin / vref): the converter's offset, positive when codes read high."""
    if not (vref > 0 and math.isfinite(vref)):
        raise TesterDataError(f"reference {vref} V is not a positive voltage")
    total = 0.0
    count = 0
    for vin, codes in readings:
        if not (0 <= vin <= vref):
            raise TesterDataError(f"input {vin} V is outside 0 to {vref} V")
        if not codes:
            raise TesterDataError(f"no code read at {vin} V")
        for code in codes:
            if not 0 <= code < CODES:
                raise TesterDataError(f"code {code} at {vin} V is outside 0 to {CODES - 1}")
            # A code at either end may be clipped, so it tells nothing about the offset.
            if code in (0, CODES - 1):
                raise TesterDataError(f"code {code} at {vin} V is at the end of the range")
            total += code + 0.5 - CODES * vin / vref
            count += 1
    return total / count


def trim_code(offset):
    """(trim_sign, trim code) that cancels an offset in LSB. Sign 0 lowers the codes, sign 1 raises them."""
    steps = math.floor(abs(offset) / TRIM_STEP_LSB + 0.5)
    if steps > TRIM_CODE_MAX:
        raise TesterDataError(f"offset of {offset:.2f} LSB is beyond the trim range")
    sign = 0 if offset >= 0 else 1
    return sign, steps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("readings", help="tester data file, or - for standard input")
    parser.add_argument("--vref", type=float, default=1.0, help="reference voltage (default 1.0 V)")
    parser.add_argument("--repeats", type=int, default=1, help="codes read at each input (default 1)")
    args = parser.parse_args(argv)
    if args.repeats < 1:
        parser.error("--repeats must be 1 or more")

    try:
        if args.readings == "-":
            text = sys.stdin.read()
        else:
            with open(args.readings) as source:
                text = source.read()
        offset = offset_lsb(parse_readings(text, args.repeats), args.vref)
        sign, code = trim_code(offset)
    except (OSError, TesterDataError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1

    print(f"offset_lsb = {offset:.4f}")
    print(f"trim_sign = {sign}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
