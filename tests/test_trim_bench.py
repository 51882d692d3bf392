"""The trim bench's deck writer, result parser and paused run, without the converter."""

import re

import pytest

import array_reduction
import comparator_offset
import simulation
import trim_bench


def result(index, code, valid=1.2, half=0.6):
    return f"result {index} {code} {valid} {half}"


def test_results_are_read_by_index():
    output = "\n".join(["noise", result(3, 512), result(1, 17), result(2, 1023)])
    assert trim_bench.parse_results(output, range(1, 4)) == [17, 1023, 512]


@pytest.mark.parametrize("output, words", [
    (result(1, 17), "no result printed for conversion(s) [2]"),
    (result(1, 17) + "\n" + result(2, 18, valid=0.1), "valid is low where result 2"),
    (result(1, 17) + "\n" + result(2, 1024), "result 2 is not a code"),
    (result(1, 17) + "\n" + result(2, 17.5), "result 2 is not a code"),
])
def test_missing_or_bad_results_fail(output, words):
    with pytest.raises(trim_bench.BenchError, match=re.escape(words)):
        trim_bench.parse_results(output, [1, 2])


def test_trim_commands_set_each_bit_and_the_sign():
    commands = trim_bench.trim_commands(1, 0b1000101, 1.2)
    assert commands[0] == "alter vtrim_sign dc=1.2"
    levels = {line.split()[1]: line.split()[2] for line in commands if line.startswith("alter vtrim")}
    assert levels == {"vtrim_sign": "dc=1.2", "vtrim0": "dc=1.2", "vtrim1": "dc=0", "vtrim2": "dc=1.2",
                      "vtrim3": "dc=0", "vtrim4": "dc=0", "vtrim5": "dc=0", "vtrim6": "dc=1.2"}
    assert commands[-2:] == ["delete all", "resume"]


def test_paused_deck_reads_only_up_to_the_pause():
    deck = trim_bench.conversion_deck("test", [0.3, 0.31, 0.32], [], pause_after=0)
    first_read = trim_bench.read_time_ns(0)
    assert f"stop when time > {first_read + 10}n" in deck
    assert 'echo "result 0 ' in deck and 'echo "result 1 ' not in deck
    assert deck.index(trim_bench.PAUSE_MARK) > deck.index('echo "result 0 ')


def test_plain_deck_reads_every_conversion_and_never_pauses():
    deck = trim_bench.conversion_deck("test", [0.3, 0.7], [])
    assert "stop when" not in deck and trim_bench.PAUSE_MARK not in deck
    assert 'echo "result 1 ' in deck


def test_paused_run_fails_when_ngspice_quits_before_the_mark(tmp_path):
    deck = "\n".join(["early quit", "R1 a 0 1k", "V1 a 0 1", ".control", "op", "quit", ".endc", ".end", ""])
    run = trim_bench.PausedRun({"folder": tmp_path}, "early_quit", deck)
    with pytest.raises(trim_bench.BenchError, match="stopped before printing"):
        run.read_until(trim_bench.PAUSE_MARK)
    assert (tmp_path / "early_quit.log").is_file()


def test_paused_run_resumes_and_reads_after_the_pause(tmp_path):
    deck = "\n".join(["pause and resume", "V1 a 0 pwl(0 0 100n 1)", "R1 a 0 1k", ".control",
                      "stop when time > 40n", "tran 1n 100n", f'echo "{trim_bench.PAUSE_MARK}"',
                      ".endc", ".end", ""])
    run = trim_bench.PausedRun({"folder": tmp_path}, "pause", deck)
    run.read_until(trim_bench.PAUSE_MARK)
    output = run.send(["delete all", "resume", "meas tran end_level find v(a) at=99n",
                       'echo "end $&end_level"'], "done")
    run.close()
    assert simulation.parse_value(output, "end") == pytest.approx(0.99, abs=1e-3)


def test_two_trim_inputs_come_first_and_the_run_pauses_after_both():
    deck = trim_bench.conversion_deck("test", [0.2996, 0.3, 0.31, 0.32], [], pause_after=1)
    assert f"stop when time > {trim_bench.read_time_ns(1) + 10}n" in deck
    assert 'echo "result 1 ' in deck and 'echo "result 2 ' not in deck


class IdealRun:
    """Stands in for PausedRun: a converter with codes floor(1024 vin / vref + offset - trim)."""

    runs = []

    def __init__(self, setup, name, text, offset=0.0, gain=0.84):
        self.text, self.offset, self.gain, self.vref = text, offset, gain, setup["vref"]
        (source,) = [line for line in text.splitlines() if line.startswith("Vin ")]
        levels = [float(value) for value in source.split("pwl(")[1].rstrip(")").split()[1::2]]
        self.inputs = [levels[0], *levels[2::2]]
        self.trim_lsb = 0.0
        self.sent = []
        IdealRun.runs.append(self)

    def codes(self, indices):
        return [f"result {index} {int(1024 * self.inputs[index] / self.vref + self.offset - self.trim_lsb) // 1} 1.2 0.6"
                for index in indices]

    def read_until(self, mark):
        first = self.inputs[0]
        msb = self.gain * (self.vref / 2 - first) * 1000
        return "\n".join([f"msb_difference {msb}", *self.codes([0, 1]), mark])

    def send(self, commands, mark):
        self.sent = commands
        levels = {line.split()[1]: float(line.split("=")[1]) for line in commands if line.startswith("alter")}
        code = sum(1 << bit for bit in range(7) if levels[f"vtrim{bit}"] > 0)
        self.trim_lsb = 0.5 * code * (-1 if levels["vtrim_sign"] > 0 else 1)
        return "\n".join(self.codes(range(2, len(self.inputs))) + [mark])

    def close(self):
        pass


@pytest.fixture
def ideal_run(monkeypatch):
    def make(offset):
        IdealRun.runs = []
        monkeypatch.setattr(trim_bench, "PausedRun",
                            lambda setup, name, text: IdealRun(setup, name, text, offset=offset))
        monkeypatch.setattr(comparator_offset, "offset_mv", lambda setup: -1.9)
        monkeypatch.setattr(array_reduction, "reduced_deck", lambda setup, deck, instance, name: (deck, setup))
    return make


SETUP = {"vref": 1.0, "vdd": 1.2, "header": "models.lib", "netlist": "cells.spice"}


def test_trim_bench_known_answer(ideal_run):
    # +2.3 LSB reads 309 at both inputs, so the estimate is 2.5 LSB, five steps down
    ideal_run(2.3)
    figures = trim_bench.trim_figures(SETUP)
    (run,) = IdealRun.runs
    assert len(run.inputs) == 6
    assert f"stop when time > {trim_bench.read_time_ns(1) + 10}n" in run.text
    assert run.inputs[:2] == [pytest.approx(value / 1024, abs=1e-6) for value in (306.75, 307.25)]
    assert figures["trim_sign"] == 0 and figures["trim_code"] == 5
    assert figures["offset_before_lsb"] == pytest.approx(2.5)
    assert figures["lsb_at_comparator_mv"] == pytest.approx(0.84 * 1000 / 1024, rel=1e-3)
    assert figures["converter_offset_mv"] == pytest.approx(-2.5 * 0.84 * 1000 / 1024, rel=1e-3)
    assert figures["offset_tracking_mv"] == pytest.approx(abs(-2.5 * 0.84 * 1000 / 1024 + 1.9), rel=1e-3)
    # 0.2 LSB low after trim reads 306, 307, 307, 307 at the four checks
    assert figures["offset_after_lsb"] == pytest.approx(-0.25)
    assert figures["offset_after_abs_lsb"] == pytest.approx(0.25)


def test_trim_bench_raises_a_low_offset(ideal_run):
    ideal_run(-3.1)
    figures = trim_bench.trim_figures(SETUP)
    assert (figures["trim_sign"], figures["trim_code"]) == (1, 6)
    assert figures["offset_before_lsb"] == pytest.approx(-3.0)
    assert figures["offset_after_lsb"] == pytest.approx(0.0)


@pytest.fixture
def model_codes(monkeypatch):
    """The model's codes: ideal codes at the trimmed offset, one input moved by the given shift."""
    import model

    shift = {}

    def trimmed_codes(setup, inputs, trim_sign, trim_code):
        codes = [trim_bench.trim.ideal_code(vin, 1.0) for vin in inputs]
        for index, amount in shift.items():
            codes[index] += amount
        return codes

    monkeypatch.setattr(model, "trimmed_codes", trimmed_codes)
    return shift


def test_dc_trimmed_converts_sixteen_inputs_after_two(ideal_run, model_codes):
    ideal_run(1.6)
    figures = trim_bench.dc_trimmed_figures(SETUP)
    (run,) = IdealRun.runs
    assert len(run.inputs) == 18
    assert sorted(run.inputs[2:]) == pytest.approx(trim_bench.DC_INPUTS, abs=1e-6)
    assert (figures["trim_sign"], figures["trim_code"]) == (0, 3)
    assert figures["error_max_lsb"] == 1
    assert figures["model_error_max_lsb"] == 1


@pytest.mark.parametrize("shift", [{5: 3}, {5: -3}, {0: 1, 5: -3}, {0: -3, 5: 1}])
def test_dc_trimmed_model_agreement_takes_the_largest_difference(ideal_run, model_codes, shift):
    ideal_run(0.0)
    model_codes.update(shift)
    figures = trim_bench.dc_trimmed_figures(SETUP)
    assert figures["error_max_lsb"] == 0
    assert figures["model_error_max_lsb"] == 3


def test_dc_trimmed_fails_when_the_model_fails(ideal_run, monkeypatch):
    import model

    def broken(*arguments):
        raise model.ModelError("no model binary")

    monkeypatch.setattr(model, "trimmed_codes", broken)
    ideal_run(0.0)
    with pytest.raises(trim_bench.BenchError, match="no model binary"):
        trim_bench.dc_trimmed_figures(SETUP)


def test_trim_bench_refuses_codes_that_disagree(monkeypatch, ideal_run):
    ideal_run(0.0)
    monkeypatch.setattr(IdealRun, "read_until",
                        lambda self, mark: f"msb_difference 100\n{result(0, 0)}\n{result(1, 310)}\n{result(2, 306)}\n{mark}")
    with pytest.raises(trim_bench.trim.TesterDataError, match=r"differ by \+310\.000"):
        trim_bench.trim_figures(SETUP)


def test_trim_bench_tells_the_procedure_which_code_came_from_which_input(monkeypatch, ideal_run):
    # one reading an input: the upper input may read 3 codes above the lower one, never 3 below it
    ideal_run(0.0)
    monkeypatch.setattr(IdealRun, "read_until",
                        lambda self, mark: f"msb_difference 100\n{result(0, 306)}\n{result(1, 309)}\n{mark}")
    figures = trim_bench.trim_figures(SETUP)
    assert (figures["trim_sign"], figures["trim_code"]) == (0, 2)
