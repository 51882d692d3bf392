#!/usr/bin/env python3
"""sar10 production offset trim: the trim sign and code from a tester's readings at two DC inputs."""

import argparse
import csv
import math
import re
import sys

CODES = 1024
# nominal weight of trim bit 0; the drawn weights differ (doc/trim_procedure.md, Drawn trim weights)
TRIM_STEP_LSB = 0.5
TRIM_CODE_MAX = 127

# two inputs a quarter LSB either side of the transition from code 306 to 307
TRANSITION = 307
INPUT_SHIFTS_LSB = (-0.25, 0.25)
REPEATS = 16

# tester data checks
HEADER = ["vin_v", "code"]
INPUT_TOLERANCE_LSB = 0.05
SPREAD_MAX_CODES = 2

# The mean code at the upper input must sit 0 to 1 code above the lower one, give or take this
# many standard deviations of the difference of the two means.
STEP_RANGE_CODES = (0.0, 1.0)
STEP_ALLOWANCE_SIGMAS = 3


class TesterDataError(ValueError):
    pass


def tester_inputs(vref=1.0, transition=TRANSITION):
    """The two DC input levels in volts, lower first."""
    return tuple((transition + shift) * vref / CODES for shift in INPUT_SHIFTS_LSB)


def parse_readings(text):
    """(vin, code) pairs from the tester's CSV text, header line first."""
    if text.startswith("\ufeff"):
        raise TesterDataError("line 1 starts with a UTF-8 byte-order mark, which the readings must not carry "
                              "(save them as plain ASCII)")
    rows = [
        (number, row)
        for number, row in enumerate(csv.reader(text.splitlines()), 1)
        if row and "".join(row).strip() and not row[0].lstrip().startswith("#")
    ]
    if not rows:
        raise TesterDataError("no header line and no readings")
    number, header = rows[0]
    if [field.strip() for field in header] != HEADER:
        raise TesterDataError(f"line {number}: header is not {','.join(HEADER)}")

    readings = []
    for number, row in rows[1:]:
        if len(row) != 2:
            raise TesterDataError(f"line {number}: expected 2 fields (vin_v,code), got {len(row)}")
        vin_text, code_text = (field.strip() for field in row)
        try:
            vin = float(vin_text)
        except ValueError:
            raise TesterDataError(f"line {number}: input voltage {vin_text!r} is not a number") from None
        if not math.isfinite(vin):
            raise TesterDataError(f"line {number}: input voltage {vin_text!r} is not a number")
        if not re.fullmatch(r"[+-]?[0-9]+", code_text):
            raise TesterDataError(f"line {number}: code {code_text!r} is not a whole number")
        readings.append((vin, int(code_text)))
    if not readings:
        raise TesterDataError("no readings after the header line")
    return readings


def split_by_input(readings, vref=1.0, transition=TRANSITION):
    """Codes read at the lower and at the upper input; any other level is refused."""
    if not (vref > 0 and math.isfinite(vref)):
        raise TesterDataError(f"reference {vref} V is not a positive voltage")
    levels = tester_inputs(vref, transition)
    tolerance = INPUT_TOLERANCE_LSB * vref / CODES
    groups = ([], [])
    for vin, code in readings:
        if not 0 <= vin <= vref:
            raise TesterDataError(f"input {vin} V is outside 0 to {vref} V")
        if not 0 <= code < CODES:
            raise TesterDataError(f"code {code} at {vin} V is outside 0 to {CODES - 1}")
        matches = [index for index, level in enumerate(levels) if abs(vin - level) <= tolerance]
        if not matches:
            raise TesterDataError(
                f"input {vin} V is at neither trim input ({levels[0]:.6f} V, {levels[1]:.6f} V) "
                f"within {INPUT_TOLERANCE_LSB} LSB"
            )
        groups[matches[0]].append(code)
    return groups


def estimate_offset(lower, upper, transition=TRANSITION, repeats=None):
    """Offset in LSB (positive when codes read high) from the codes at the lower and upper input."""
    for name, codes in (("lower", lower), ("upper", upper)):
        if not codes:
            raise TesterDataError(f"no readings at the {name} input")
        if repeats is not None and len(codes) != repeats:
            raise TesterDataError(f"{len(codes)} readings at the {name} input, expected {repeats}")
        if max(codes) - min(codes) > SPREAD_MAX_CODES:
            raise TesterDataError(
                f"readings at the {name} input span {min(codes)} to {max(codes)}, "
                f"more than the {SPREAD_MAX_CODES} codes noise allows"
            )

    lower_mean = sum(lower) / len(lower)
    upper_mean = sum(upper) / len(upper)

    # Half an LSB apart, a noise-free part reads the same code at both inputs or the next one up,
    # so the step between the means lies in 0 to 1 whatever the offset. A reading that toggles
    # between two codes has at most 0.5 LSB rms, which sets the allowance for means of n readings.
    step = upper_mean - lower_mean
    allowance = step_allowance(len(lower), len(upper))
    low, high = STEP_RANGE_CODES
    if not low - allowance <= step <= high + allowance:
        raise TesterDataError(
            f"mean codes {lower_mean:.3f} (lower input) and {upper_mean:.3f} (upper input) differ by "
            f"{step:+.3f}, outside {low - allowance:.2f} to {high + allowance:.2f}: the upper input is half "
            f"an LSB above the lower one, so its mean must read 0 to 1 code higher, give or take noise"
        )

    return (lower_mean + upper_mean) / 2 - transition + 0.5


def step_allowance(lower_count, upper_count):
    """Allowance in codes on the step between the two mean codes, for these reading counts."""
    return STEP_ALLOWANCE_SIGMAS * 0.5 * math.sqrt(1 / lower_count + 1 / upper_count)


def trim_code(offset):
    """(trim_sign, trim code) that cancels an offset in LSB. Sign 0 lowers the codes, sign 1 raises them."""
    steps = math.floor(abs(offset) / TRIM_STEP_LSB + 0.5)
    if steps > TRIM_CODE_MAX:
        raise TesterDataError(
            f"offset of {offset:.2f} LSB is beyond the trim reach of {TRIM_CODE_MAX * TRIM_STEP_LSB} LSB"
        )
    sign = 1 if offset < 0 and steps else 0
    return sign, steps


def procedure(readings, vref=1.0, repeats=REPEATS, transition=TRANSITION):
    """(offset in LSB, trim_sign, trim code) from (vin, code) readings at the two trim inputs."""
    lower, upper = split_by_input(readings, vref, transition)
    offset = estimate_offset(lower, upper, transition, repeats)
    sign, steps = trim_code(offset)
    return offset, sign, steps


def offset_lsb(readings, vref=1.0):
    """Mean of (code + 0.5 - 1024 vin / vref) over (vin, code) readings; the check after trim."""
    if not (vref > 0 and math.isfinite(vref)):
        raise TesterDataError(f"reference {vref} V is not a positive voltage")
    if not readings:
        raise TesterDataError("no readings")
    total = 0.0
    for vin, code in readings:
        if not 0 <= vin <= vref:
            raise TesterDataError(f"input {vin} V is outside 0 to {vref} V")
        if not 0 < code < CODES - 1:
            raise TesterDataError(f"code {code} at {vin} V is clipped or outside 0 to {CODES - 1}")
        total += code + 0.5 - CODES * vin / vref
    return total / len(readings)


def ideal_code(vin, vref):
    """floor(1024 vin / vref), the code every error figure is counted against, held to the top code."""
    return min(int(CODES * vin / vref), CODES - 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("readings", help="tester CSV file, or - for standard input")
    parser.add_argument("--vref", type=float, default=1.0, help="reference voltage (default 1.0 V)")
    parser.add_argument("--repeats", type=int, default=REPEATS,
                        help=f"readings expected at each input (default {REPEATS})")
    args = parser.parse_args(argv)
    if args.repeats < 1:
        parser.error("--repeats must be 1 or more")

    try:
        if args.readings == "-":
            data = sys.stdin.buffer.read()
        else:
            with open(args.readings, "rb") as source:
                data = source.read()
        text = data.decode("utf-8")
        offset, sign, steps = procedure(parse_readings(text), args.vref, args.repeats)
    except (OSError, UnicodeDecodeError, csv.Error, TesterDataError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1

    print(f"offset_lsb = {offset:.4f}")
    print(f"trim_sign = {sign}")
    print(f"trim_code = {steps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
