#!/usr/bin/env python3
"""The transitions bench: three code transitions on transistors at trim zero, and on the model."""

import sys

import array_reduction
import model
import run_log
import simulation
import trim_bench
from simulation import BenchError

CODES = 1024

# a low, a middle and a high transition, none at a major carry
TRANSITION_CODES = (51, 563, 972)

TRANSISTOR_RESOLUTION_LSB = 0.05
MODEL_RESOLUTION_LSB = 0.001

# brackets of 1, 2, 4 and 8 LSB from the ideal level before the search gives up
WIDENINGS = 4

# enough for every search to widen fully and still halve down to its resolution
MAX_CONVERSIONS = 36

DECK_NAME = "transitions"


class SearchError(BenchError):
    pass


def find_transition(convert, code, lsb, resolution_lsb, widenings=WIDENINGS):
    """T(code), the lowest input giving code or more, in LSB, within resolution_lsb.

    convert takes an input in volts and returns its code. The first conversion at the ideal level
    tells which side the transition lies on. A bracket of 1 LSB on that side is doubled until its
    far end reads the other way, then halved until the middle is within resolution_lsb.
    """
    def reaches(position):
        return convert(position * lsb) >= code

    ideal = float(code)
    inner = ideal
    inner_reaches = reaches(ideal)
    direction = -1 if inner_reaches else 1
    distance = 1.0
    for _ in range(widenings):
        outer = ideal + direction * distance
        if reaches(outer) != inner_reaches:
            break
        inner = outer
        distance *= 2
    else:
        raise SearchError(f"the transition to code {code} lies more than {distance / 2:g} LSB "
                          f"{'below' if inner_reaches else 'above'} its ideal level")

    lower, upper = (outer, inner) if inner_reaches else (inner, outer)
    while upper - lower > 2 * resolution_lsb:
        middle = (lower + upper) / 2
        if reaches(middle):
            upper = middle
        else:
            lower = middle
    return (lower + upper) / 2


# paused transient
def sampling_instant_ns(index):
    return trim_bench.FIRST_SAMPLE_NS + index * trim_bench.PERIOD_NS


def pause_time_ns(index):
    return trim_bench.read_time_ns(index) + 10


def transient_deck(setup, level):
    """The trim bench's conversion deck with vin a DC source at level, paused after the first read."""
    deck = trim_bench.conversion_deck("code transitions at trim code zero", [level] * MAX_CONVERSIONS,
                                      simulation.signoff_includes(setup), pause_after=0)
    lines = deck.splitlines()
    sources = [number for number, line in enumerate(lines) if line.startswith("Vin vin_src 0 ")]
    if len(sources) != 1:
        raise BenchError(f"the conversion deck has {len(sources)} vin sources, not one")
    lines[sources[0]] = f"Vin vin_src 0 dc {level:.9f}"
    return "\n".join(lines) + "\n"


def step_commands(index, level):
    """Commands for a paused run: vin to level, then run to the read of conversion index.

    The run pauses just after each read, inside the next sampling phase, so the step settles
    before the next sampling instant.
    """
    return [
        f"alter vin dc={level:.9f}",
        "delete all",
        f"stop when time > {pause_time_ns(index)}n",
        "resume",
        *trim_bench.result_lines([index]),
    ]


class PausedConversions:
    """Conversions of one paused transient, each of its own DC level, in the order asked.

    start(level) opens the run with vin at level and returns an object like simulation.PausedRun.
    """

    def __init__(self, start, limit=MAX_CONVERSIONS):
        self.start = start
        self.limit = limit
        self.run = None
        self.count = 0

    def __call__(self, level):
        if self.count >= self.limit:
            raise BenchError(f"the searches need more than {self.limit} conversions")
        if self.run is None:
            self.run = self.start(level)
            output = self.run.read_until(trim_bench.PAUSE_MARK)
        else:
            output = self.run.send(step_commands(self.count, level), trim_bench.PAUSE_MARK)
        code = trim_bench.parse_results(output, [self.count])[0]
        self.count += 1
        return code

    def close(self):
        if self.run is not None:
            self.run.close()


def transistor_start(setup):
    def start(level):
        deck, reduced = array_reduction.reduced_deck(setup, transient_deck(setup, level),
                                                     simulation.CORE_ARRAY, DECK_NAME)
        return simulation.PausedRun(reduced, DECK_NAME, deck)
    return start


def transistor_transitions(setup, codes=TRANSITION_CODES):
    lsb = setup["vref"] / CODES
    conversions = PausedConversions(transistor_start(setup))
    try:
        levels = [find_transition(conversions, code, lsb, TRANSISTOR_RESOLUTION_LSB) for code in codes]
    finally:
        conversions.close()
    return levels, conversions.count


def model_transitions(setup, parameters, codes=TRANSITION_CODES):
    lsb = setup["vref"] / CODES

    def convert(level):
        return model.convert(parameters, [level], noise=False, folder=setup["folder"])[0]

    return [find_transition(convert, code, lsb, MODEL_RESOLUTION_LSB) for code in codes]


def compare(codes, transistors, models):
    figures = {}
    for code, ours, theirs in zip(codes, transistors, models):
        figures[f"transistor_{code}_lsb"] = ours
        figures[f"model_{code}_lsb"] = theirs
        figures[f"difference_{code}_lsb"] = ours - theirs
    figures["model_difference_max_lsb"] = max(abs(ours - theirs) for ours, theirs in zip(transistors, models))
    return figures


def transition_figures(setup):
    transistors, count = transistor_transitions(setup)
    try:
        parameters = model.block_parameters(setup, noise=False)
        models = model_transitions(setup, parameters)
    except model.ModelError as error:
        raise BenchError(f"model: {error}") from None
    figures = compare(TRANSITION_CODES, transistors, models)
    figures["conversions"] = count
    figures["kick_zero_mv"] = parameters["kick_zero_mv"]
    figures["kick_slope_mv"] = parameters["kick_slope_mv"]
    figures["lsb_at_comparator_mv"] = parameters["c_array_ff"] / parameters["c_top_ff"] * setup["vref"] / CODES * 1e3
    return figures


def main(argv):
    return run_log.bench_main(argv, {"run": transition_figures},
                              (BenchError, array_reduction.ReductionError, OSError),
                              simulation.environment)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
