import json

import pytest

import cpu_table


def write_run(root, runs, checks=None):
    for (bench, corner), (log, text) in runs.items():
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / log).write_text(text)
    (root / "report.json").write_text(json.dumps({"checks": checks or {}}))
    return root


def test_command_and_deck_runs_add_up_per_bench(tmp_path):
    run = write_run(tmp_path / "sar10", {
        ("trim", "tt_sample_1"): ("command.log", "offset = 1\ncpu_seconds = 60.0\n"),
        ("trim", "tt_sample_2"): ("command.log", "cpu_seconds = 120.0\n"),
        ("comparator_delay", "tt"): ("run.log", "Total elapsed time (seconds) = 1.0 \n"
                                                "Total elapsed time (seconds) = 30.0 \n"),
    }, {"drc": {"seconds": 12.0}, "spec": {"seconds": 999}})
    assert cpu_table.bench_seconds(run) == {"comparator_delay": (1, 30.0), "trim": (2, 180.0)}
    assert cpu_table.check_seconds(run) == {"drc": 12.0}
    text = cpu_table.table_text([run])
    assert "| sar10 | trim | 2 | 3.0 |" in text
    assert "| sar10 | comparator_delay | 1 | 0.5 |" in text
    assert text.splitlines()[-1] == "| all | | | 3.7 |"


@pytest.mark.parametrize("log, text, words", [
    ("command.log", "offset = 1\n", "gives no run time"),
    ("run.log", "tran done\n", "gives no run time"),
    ("command.log", "cpu_seconds = lots\n", "not a number"),
    ("other.log", "cpu_seconds = 3\n", "neither command.log nor run.log"),
])
def test_a_run_without_its_time_fails(tmp_path, log, text, words):
    run = write_run(tmp_path / "sar10", {("trim", "tt"): (log, text)})
    with pytest.raises(cpu_table.TableError, match=words):
        cpu_table.bench_seconds(run)


def test_a_missing_run_folder_or_report_fails(tmp_path):
    with pytest.raises(cpu_table.TableError, match="run signoff first"):
        cpu_table.bench_seconds(tmp_path / "nothing")
    with pytest.raises(cpu_table.TableError, match="report.json"):
        cpu_table.check_seconds(tmp_path)
