#!/usr/bin/env python3
"""Offset after the production trim on the real-number model, with comparator noise, per repeat count."""

import argparse
import math
import random
import sys

import model
import trim

REPEAT_COUNTS = (1, 2, 4, 8, 16)
DRAWS = 10000
OFFSET_SPAN_MV = 24.0
PERCENTILE = 99.9

# noise-free search for the 306 to 307 transition after trim
SEARCH_SPAN_LSB = 4.0
SEARCH_STEP_LSB = 1 / 64


class StudyError(RuntimeError):
    pass


def read_parameters(text):
    """Model parameters from 'name value' lines, as tools/model.py writes them."""
    parameters = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise StudyError(f"parameter line {number} is not 'name value': {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise StudyError(f"parameter line {number}: {fields[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"parameter line {number}: {fields[1]!r} is not a number")
        parameters[fields[0]] = value
    parameters.pop("seed", None)
    return parameters


def offset_after_trim(convert, sign, steps, vref, transition=trim.TRANSITION):
    """Offset in LSB left at a trim code, from where the codes first reach the transition, noise off."""
    points = round(2 * SEARCH_SPAN_LSB / SEARCH_STEP_LSB) + 1
    levels = [transition - SEARCH_SPAN_LSB + index * SEARCH_STEP_LSB for index in range(points)]
    codes = convert([level * vref / trim.CODES for level in levels], sign, steps, False, 1)
    if len(codes) != len(levels):
        raise StudyError(f"{len(codes)} codes for {len(levels)} inputs")
    for index, code in enumerate(codes):
        if code >= transition:
            if index == 0:
                break
            return transition - (levels[index - 1] + levels[index]) / 2
    raise StudyError(
        f"no transition to code {transition} within {SEARCH_SPAN_LSB} LSB at trim sign {sign}, code {steps}"
    )


def percentile(values, share):
    """Nearest-rank percentile of a list of numbers."""
    if not values:
        raise StudyError("no values")
    ordered = sorted(values)
    rank = math.ceil(round(share * len(ordered) / 100, 9))
    return ordered[max(0, rank - 1)]


def study(convert_for_draw, draws, repeat_counts, vref=1.0):
    """Per repeat count: draws, refused readings, worst and percentile |offset after trim|.

    convert_for_draw(draw) gives convert(inputs, trim_sign, trim_code, noise, seed) for that draw's part.
    """
    lower, upper = trim.tester_inputs(vref)
    residuals = {count: [] for count in repeat_counts}
    refused = {count: 0 for count in repeat_counts}
    for draw in range(1, draws + 1):
        convert = convert_for_draw(draw)
        after = {}
        for count in repeat_counts:
            # one noise seed per draw and count, so counts never share a noise sample
            seed = draw * 64 + count
            inputs = [lower] * count + [upper] * count
            codes = convert(inputs, 0, 0, True, seed)
            try:
                _, sign, steps = trim.procedure(list(zip(inputs, codes)), vref, repeats=count)
            except trim.TesterDataError:
                refused[count] += 1
                continue
            if (sign, steps) not in after:
                after[(sign, steps)] = offset_after_trim(convert, sign, steps, vref)
            residuals[count].append(abs(after[(sign, steps)]))

    rows = []
    for count in repeat_counts:
        values = residuals[count]
        if not values:
            raise StudyError(f"every draw was refused at {count} repeats")
        rows.append({
            "repeats": count,
            "draws": draws,
            "refused": refused[count],
            "worst_lsb": max(values),
            "percentile_lsb": percentile(values, PERCENTILE),
            "over_half_lsb": sum(value > 0.5 for value in values),
            "over_one_lsb": sum(value > 1.0 for value in values),
        })
    return rows


def model_draws(parameters, span_mv, folder=None):
    """A converter per draw: the block parameters with the comparator offset drawn uniformly."""
    def convert_for_draw(draw):
        drawn = dict(parameters)
        drawn["comparator_offset_mv"] = random.Random(draw).uniform(-span_mv, span_mv)

        def convert(inputs, sign, steps, noise, seed):
            try:
                return model.convert(drawn, inputs, sign, steps, noise=noise, seed=seed, folder=folder)
            except model.ModelError as error:
                raise StudyError(str(error)) from None
        return convert
    return convert_for_draw


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="model parameter file ('name value' lines from tools/model.py)")
    parser.add_argument("--draws", type=int, default=DRAWS, help=f"parts drawn (default {DRAWS})")
    parser.add_argument("--repeats", type=int, nargs="+", default=list(REPEAT_COUNTS),
                        help="repeat counts to study")
    parser.add_argument("--span-mv", type=float, default=OFFSET_SPAN_MV,
                        help=f"comparator offsets drawn within +-this (default {OFFSET_SPAN_MV} mV)")
    parser.add_argument("--vref", type=float, default=1.0, help="reference voltage (default 1.0 V)")
    args = parser.parse_args(argv)
    if args.draws < 1 or min(args.repeats) < 1:
        parser.error("--draws and every repeat count must be 1 or more")

    try:
        with open(args.parameters) as source:
            parameters = read_parameters(source.read())
        needed = [f"c_b{bit}_ff" for bit in range(10)] + ["c_bd_ff", "c_top_ff", "noise_uv_rms"]
        missing = [name for name in needed if name not in parameters]
        if missing:
            raise StudyError(f"parameters lack {', '.join(missing)}")
        rows = study(model_draws(parameters, args.span_mv), args.draws, args.repeats, args.vref)
    except (OSError, StudyError) as error:
        print(f"trim_repeat_study.py: {error}", file=sys.stderr)
        return 1

    array_ff = sum(parameters[f"c_b{bit}_ff"] for bit in range(10)) + parameters["c_bd_ff"]
    lsb_at_comparator_uv = array_ff / parameters["c_top_ff"] * args.vref / trim.CODES * 1e6
    print(f"comparator noise {parameters['noise_uv_rms']:.1f} uV rms, "
          f"{parameters['noise_uv_rms'] / lsb_at_comparator_uv:.3f} LSB rms at the input, "
          f"offsets within +-{args.span_mv} mV at the comparator")
    print(f"| repeats | draws | refused | worst (LSB) | {PERCENTILE}th percentile (LSB) | over 0.5 LSB | over 1 LSB |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['repeats']} | {row['draws']} | {row['refused']} | {row['worst_lsb']:.3f} "
              f"| {row['percentile_lsb']:.3f} | {row['over_half_lsb']} | {row['over_one_lsb']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
