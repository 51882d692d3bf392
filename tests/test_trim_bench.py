"""The trim bench's deck writer, result parser and paused run, without the converter."""

import re

import pytest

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
    assert trim_bench.parse_value(output, "end") == pytest.approx(0.99, abs=1e-3)
