import pytest

import run_log


def benches():
    return {"good": lambda setup: {"b": 2.0, "a": 1}, "nan": lambda setup: {"a": float("nan")},
            "broken": lambda setup: (_ for _ in ()).throw(ValueError("no netlist"))}


def test_bench_main_prints_figures_and_cpu(capsys):
    assert run_log.bench_main(["bench.py", "good"], benches(), ValueError, dict) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["b = 2", "a = 1"]
    assert lines[2].startswith("cpu_seconds = ")


@pytest.mark.parametrize("argv, code, words", [
    (["bench.py"], 2, "usage: bench.py {good|nan|broken}"),
    (["bench.py", "other"], 2, "usage"),
    (["bench.py", "nan"], 1, "not a number"),
    (["bench.py", "broken"], 1, "bench.py: no netlist"),
])
def test_bench_main_fails_plainly(capsys, argv, code, words):
    assert run_log.bench_main(argv, benches(), ValueError, dict) == code
    captured = capsys.readouterr()
    assert words in captured.err and "cpu_seconds" not in captured.out
