#!/usr/bin/env python3
"""Trim reach, weights and steps at the comparator from the trim_range bench's readings."""

import sys

import array_reduction
import run_log
import simulation

WEIGHTS = 7
FULL_CODE = 2**WEIGHTS - 1
QUARTER_SCALE_LSB = 256


class ReadingError(ValueError):
    pass


def parse(text):
    """Return {(level, code, sign): difference_mv} from lines 'trim_reading LEVEL CODE SIGN MV'."""
    readings = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "trim_reading":
            continue
        if len(fields) != 5:
            raise ReadingError(f"line {number}: expected 4 values after trim_reading: {line!r}")
        try:
            level = float(fields[1])
            code = int(float(fields[2]))
            sign = int(float(fields[3]))
            difference = float(fields[4])
        except ValueError:
            raise ReadingError(f"line {number}: not a number: {line!r}") from None
        key = (round(level, 6), code, sign)
        if key in readings:
            raise ReadingError(f"line {number}: repeated reading {key}")
        readings[key] = difference
    return readings


def _reading(readings, level, code, sign):
    try:
        return readings[(round(level, 6), code, sign)]
    except KeyError:
        raise ReadingError(f"no reading at vin {level} V, trim code {code}, sign {sign}") from None


def trim_value(weights_up, weights_down, signed_code):
    """Top-plate step of a signed trim code; sign 1 (negative codes) moves the top plate down."""
    code = abs(signed_code)
    if signed_code >= 0:
        return sum(w for k, w in enumerate(weights_up) if code >> k & 1)
    return -sum(w for k, w in enumerate(weights_down) if code >> k & 1)


def analyse(readings):
    mid = _reading(readings, 0.5, 0, 0)
    quarter = _reading(readings, 0.25, 0, 0)
    lsb_mv = (quarter - mid) / QUARTER_SCALE_LSB
    if lsb_mv <= 0:
        raise ReadingError(f"the top plate did not rise for a lower input (LSB {lsb_mv:.4g} mV)")

    reach_up = _reading(readings, 0.5, FULL_CODE, 0) - mid
    reach_down = mid - _reading(readings, 0.5, FULL_CODE, 1)
    injection = abs(mid)

    weights_up = [_reading(readings, 0.5, 1 << k, 0) - mid for k in range(WEIGHTS)]
    weights_down = [mid - _reading(readings, 0.5, 1 << k, 1) for k in range(WEIGHTS)]

    # out of order: a weight not above the one below it, or the wrong polarity
    order_errors = 0
    for weights in (weights_up, weights_down):
        order_errors += weights[0] <= 0
        order_errors += sum(weights[k] <= weights[k - 1] for k in range(1, WEIGHTS))

    steps = [
        abs(trim_value(weights_up, weights_down, code + 1) - trim_value(weights_up, weights_down, code))
        for code in range(-FULL_CODE, FULL_CODE)
    ]

    figures = {
        "lsb_mv": lsb_mv,
        "injection_mv": injection,
        "reach_up_mv": reach_up,
        "reach_down_mv": reach_down,
        "covered_mv": min(reach_up, reach_down) - injection,
        "step_max_lsb": max(steps) / lsb_mv,
        "order_errors": order_errors,
    }
    for k in range(WEIGHTS):
        figures[f"weight{k}_up_lsb"] = weights_up[k] / lsb_mv
        figures[f"weight{k}_down_lsb"] = weights_down[k] / lsb_mv
    return figures


# readings: mid-scale at trim zero, a quarter-scale input for the gain at the comparator,
# both full codes, and each weight alone in both signs
RUNS = [(0.5, 0, 0), (0.25, 0, 0), (0.5, FULL_CODE, 0), (0.5, FULL_CODE, 1)]
RUNS += [(0.5, 1 << k, sign) for sign in (0, 1) for k in range(WEIGHTS)]


def run_readings(setup):
    """One ngspice process a reading, so no run inherits the logic's state from another.

    The array is reduced once, from the first reading's deck, and serves every reading.
    """
    lines, reduced = [], None
    for index, (level, code, sign) in enumerate(RUNS):
        parameters = {"trim_code": f".param trim_code={code} trim_sign={sign} vin_level={level}"}
        if reduced is None:
            _, reduced = array_reduction.reduced_deck(
                setup, simulation.bench_deck(setup, "bench/trim_range.spice", parameters),
                simulation.CORE_ARRAY, "trim_range")
        deck = simulation.bench_deck(reduced, "bench/trim_range.spice", parameters)
        output = simulation.run_ngspice(reduced, f"reading_{index}", deck)
        difference = simulation.parse_value(output, "difference_mv")
        lines.append(f"trim_reading {level} {code} {sign} {difference}")
    return "\n".join(lines)


def main(argv):
    if argv[1:] == ["run"]:
        try:
            text = run_readings(simulation.environment())
            figures = analyse(parse(text))
        except (simulation.BenchError, array_reduction.ReductionError, ReadingError, OSError) as error:
            print(f"trim_range.py: {error}", file=sys.stderr)
            return 1
        print(text)
        run_log.print_figures(figures)
        run_log.print_cpu()
        return 0
    return run_log.post_main(argv, lambda text: analyse(parse(text)), ReadingError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
