"""The transitions bench's search, paused run and figures, on converters with known transitions."""

import math
import re

import pytest

import trim_bench
import transitions
from simulation import BenchError

LSB = 1.0 / 1024


def converter(shift_lsb, calls=None):
    """A converter whose transition to every code k lies at k + shift_lsb."""
    def convert(level):
        if calls is not None:
            calls.append(level)
        return max(0, min(1023, math.floor(level / LSB - shift_lsb)))
    return convert


@pytest.mark.parametrize("code", transitions.TRANSITION_CODES)
@pytest.mark.parametrize("shift", [0.37, -0.37, 0.5, 0.97, -1.6, 2.6, -5.3])
def test_search_lands_on_a_known_transition(code, shift):
    found = transitions.find_transition(converter(shift), code, LSB, transitions.TRANSISTOR_RESOLUTION_LSB)
    assert abs(found - (code + shift)) <= transitions.TRANSISTOR_RESOLUTION_LSB


def test_model_resolution():
    found = transitions.find_transition(converter(0.1234), 563, LSB, transitions.MODEL_RESOLUTION_LSB)
    assert abs(found - 563.1234) <= transitions.MODEL_RESOLUTION_LSB


def test_a_transition_near_its_ideal_level_takes_six_conversions():
    calls = []
    transitions.find_transition(converter(0.2, calls), 563, LSB, 0.05)
    assert len(calls) == 6
    assert calls[0] == pytest.approx(563 * LSB)


def test_a_far_transition_widens_the_bracket():
    calls = []
    found = transitions.find_transition(converter(-3.3, calls), 51, LSB, 0.05)
    assert abs(found - 47.7) <= 0.05
    assert [round(level / LSB, 6) for level in calls[:4]] == [51, 50, 49, 47]


@pytest.mark.parametrize("code", [0, 1023])
def test_a_search_that_never_brackets_fails(code):
    with pytest.raises(transitions.SearchError, match="more than 8 LSB"):
        transitions.find_transition(lambda level: code, 563, LSB, 0.05)


def test_a_transition_beyond_the_widest_bracket_fails():
    with pytest.raises(transitions.SearchError, match="above its ideal level"):
        transitions.find_transition(converter(9.5), 563, LSB, 0.05)


# paused run
def result(index, code):
    return f"result {index} {code} 1.2 0.6\n"


class FakeRun:
    def __init__(self, outputs):
        self.outputs = list(outputs)
        self.sent = []
        self.closed = False

    def read_until(self, mark):
        return self.outputs.pop(0)

    def send(self, commands, mark):
        self.sent.append(commands)
        return self.outputs.pop(0)

    def close(self):
        self.closed = True


def test_paused_conversions_start_once_then_step():
    run = FakeRun([result(0, 562), result(1, 563), result(2, 563)])
    started = []

    def start(level):
        started.append(level)
        return run

    conversions = transitions.PausedConversions(start)
    assert [conversions(level) for level in (0.55, 0.551, 0.552)] == [562, 563, 563]
    assert started == [0.55]
    assert run.sent[0][0] == "alter vin dc=0.551000000"
    assert run.sent[1][0] == "alter vin dc=0.552000000"
    assert f"stop when time > {transitions.pause_time_ns(2)}n" in run.sent[1]
    conversions.close()
    assert run.closed


@pytest.mark.parametrize("second", [
    "",
    result(2, 563),
    "result 1 56x 1.2 0.6\n",
    "result 1 563 0.1 0.6\n",
    "result 1 1024 1.2 0.6\n",
])
def test_a_missing_or_garbled_result_fails(second):
    conversions = transitions.PausedConversions(lambda level: FakeRun([result(0, 562), second]))
    conversions(0.55)
    with pytest.raises((BenchError, ValueError)):
        conversions(0.551)


def test_conversions_beyond_the_limit_fail():
    run = FakeRun([result(0, 1), result(1, 1)])
    conversions = transitions.PausedConversions(lambda level: run, limit=2)
    conversions(0.1)
    conversions(0.1)
    with pytest.raises(BenchError, match="more than 2 conversions"):
        conversions(0.1)


@pytest.mark.parametrize("index", [1, 2, 17, transitions.MAX_CONVERSIONS - 1])
def test_each_step_lands_in_the_next_sampling_phase(index):
    # the run stops at the first time point past the pause, at most one 20 ns step later
    pause = transitions.pause_time_ns(index)
    next_sample = transitions.sampling_instant_ns(index + 1)
    assert pause > trim_bench.read_time_ns(index)
    assert next_sample - 200 < pause and pause + 20 < next_sample - 100


def test_the_transient_holds_vin_as_a_dc_source():
    setup = {"header": "header.spice", "netlist": "cells.spice"}
    deck = transitions.transient_deck(setup, 0.0498046875)
    sources = [line for line in deck.splitlines() if line.startswith("Vin ")]
    assert sources == ["Vin vin_src 0 dc 0.049804688"]
    assert f"stop when time > {transitions.pause_time_ns(0)}n" in deck
    assert 'echo "result 0 ' in deck and 'echo "result 1 ' not in deck
    stop = re.search(r"^tran 20n (\d+)n", deck, re.MULTILINE)
    assert int(stop.group(1)) >= trim_bench.read_time_ns(transitions.MAX_CONVERSIONS - 1)


# figures
@pytest.mark.parametrize("models, worst", [([51.0, 563.0, 972.5], 0.6), ([51.0, 563.6, 972.0], 0.7)])
def test_the_largest_difference_is_picked_whatever_its_sign(models, worst):
    figures = transitions.compare((51, 563, 972), [51.1, 562.9, 971.9], models)
    assert figures["model_difference_max_lsb"] == pytest.approx(worst)
    assert figures["difference_51_lsb"] == pytest.approx(0.1)
    assert figures["transistor_972_lsb"] == 971.9 and figures["model_972_lsb"] == models[2]
