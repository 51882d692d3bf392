"""Reading of the logic bench's output, its ideal model parameters and its reset count."""

import subprocess
from pathlib import Path

import pytest

import logic_bench

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "logic_comparator_clock_in_sampling.patch"


def bench_text(checks, failures, listed=None):
    listed = failures if listed is None else listed
    lines = ["- Verilator: start"]
    lines += [f"failure: {100 * k} ns: cycle {k} low: cmp_clk 1" for k in range(listed)]
    lines.append(f"logic_model_tb: checks {checks} failures {failures}")
    return "\n".join(lines) + "\n"


def test_bench_output_known_answer():
    checks, messages = logic_bench.parse_bench_output(bench_text(950, 2))
    assert checks == 950
    assert messages == ["0 ns: cycle 0 low: cmp_clk 1", "100 ns: cycle 1 low: cmp_clk 1"]


def test_bench_output_clean():
    assert logic_bench.parse_bench_output(bench_text(911, 0)) == (911, [])


@pytest.mark.parametrize("text", [
    bench_text(950, 3, listed=2),
    bench_text(950, 0, listed=1),
    bench_text(120, 0),
    bench_text(950, 0) + "logic_model_tb: checks 950 failures 0\n",
    "failure: 5 ns: something\n",
    "",
    "logic_model_tb: checks many failures 0\n",
])
def test_bench_output_garbled_or_short_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_bench_output(text)


def test_reset_output_known_answer():
    text = ("unknown_output at reset data[0]\nunknown_output in reset, clocked smp\n"
            "unknown_output_bits 2\n")
    assert logic_bench.parse_reset_output(text) == ["data[0]", "smp"]
    assert logic_bench.parse_reset_output("unknown_output_bits 0\n") == []


@pytest.mark.parametrize("text", [
    "unknown_output at reset data[0]\nunknown_output_bits 2\n",
    "unknown_output at reset data[0]\nunknown_output_bits 0\n",
    "unknown_output at reset data[0]\nunknown_output at reset data[0]\nunknown_output_bits 2\n",
    "unknown_output data[0]\nunknown_output_bits 1\n",
    "unknown_output_bits\n",
    "",
])
def test_reset_output_garbled_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset_output(text)


def test_ideal_parameters_are_binary():
    parameters = logic_bench.ideal_parameters()
    unit = parameters["c_b0_ff"]
    assert parameters["c_b9_ff"] == pytest.approx(512 * unit)
    assert parameters["c_b1_ff"] == pytest.approx(2 * unit)
    assert parameters["c_bd_ff"] == pytest.approx(unit)
    assert parameters["c_t0_ff"] == pytest.approx(unit / 2)
    assert parameters["c_t6_ff"] == pytest.approx(32 * unit)
    assert parameters["c_top_ff"] > 1087.5 * unit
    assert all(parameters[name] == 0 for name in
               ("comparator_offset_mv", "systematic_offset_mv", "noise_uv_rms",
                "sampling_noise_uv_rms"))


def planted(tmp_path, old, new):
    source = logic_bench.RTL.read_text()
    assert source.count(old) == 1, f"planted change no longer matches: {old}"
    copy = tmp_path / "sar10_ctrl.sv"
    copy.write_text(source.replace(old, new))
    return copy


def test_reset_test_passes_the_rtl(tmp_path):
    assert logic_bench.reset_unknowns(tmp_path) == []


def test_reset_test_counts_data_left_out_of_reset(tmp_path):
    rtl = planted(tmp_path, "      data  <= 10'd0;\n", "")
    unknown = logic_bench.reset_unknowns(tmp_path, rtl)
    assert sorted(unknown) == sorted(f"data[{bit}]" for bit in range(10))


def test_reset_test_counts_one_output_bit(tmp_path):
    rtl = planted(tmp_path, "      smp      <= 1'b0;\n", "")
    assert logic_bench.reset_unknowns(tmp_path, rtl) == ["smp"]


def test_model_bench_passes_the_rtl(tmp_path):
    checks, failures = logic_bench.model_bench(tmp_path)
    assert failures == []
    assert checks >= logic_bench.MIN_CHECKS


def test_model_bench_catches_the_planted_fault(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "sar10_ctrl.sv").write_text(logic_bench.RTL.read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    _, failures = logic_bench.model_bench(tmp_path, tmp_path / "rtl" / "sar10_ctrl.sv")
    assert failures
    assert any("cycle 0 low" in message and "cmp_clk 1" in message for message in failures)
