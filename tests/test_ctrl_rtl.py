"""Conversion logic against its self-checking testbench, in Icarus and Verilator."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar10_ctrl.sv"
COSIM_RTL = ROOT / "rtl" / "sar10_ctrl_cosim.sv"
BENCH = ROOT / "tests" / "cases" / "ctrl_tb.sv"

# 12 conversions from cycle 0, the reset case and its conversion
MIN_CHECKS = 300


def run(command, cwd, timeout=300):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


def run_icarus(rtl, work):
    code, log = run(["iverilog", "-g2012", "-o", str(work / "ctrl_tb.vvp"), str(rtl), str(BENCH)],
                    work)
    assert code == 0, log
    code, log = run(["vvp", "-n", str(work / "ctrl_tb.vvp")], work)
    assert code == 0, log
    return log


def run_verilator(rtl, work):
    code, log = run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps",
                     "--top-module", "ctrl_tb", "-Mdir", str(work / "obj_dir"), "-o", "ctrl_tb",
                     str(rtl), str(BENCH)], work, timeout=600)
    assert code == 0, log
    code, log = run([str(work / "obj_dir" / "ctrl_tb")], work)
    assert code == 0, log
    return log


def bench_result(log):
    match = re.search(r"ctrl_tb: (\d+) checks, (\d+) errors", log)
    assert match, f"no summary line in the bench output:\n{log}"
    return int(match.group(1)), int(match.group(2))


def planted(tmp_path, old, new):
    source = RTL.read_text()
    assert source.count(old) == 1, f"planted change no longer matches: {old}"
    copy = tmp_path / "sar10_ctrl.sv"
    copy.write_text(source.replace(old, new))
    return copy


def test_lint_clean(tmp_path):
    code, log = run(["verilator", "--lint-only", "-Wall", "--top-module", "sar10_ctrl_cosim",
                     str(RTL), str(COSIM_RTL)], tmp_path)
    assert code == 0, log
    assert "%Warning" not in log, log


def test_icarus_bench_passes(tmp_path):
    log = run_icarus(RTL, tmp_path)
    checks, errors = bench_result(log)
    assert errors == 0, log
    assert checks >= MIN_CHECKS, log
    assert "ctrl_tb: PASS" in log


def test_verilator_bench_passes(tmp_path):
    log = run_verilator(RTL, tmp_path)
    checks, errors = bench_result(log)
    assert errors == 0, log
    assert checks >= MIN_CHECKS, log
    assert "ctrl_tb: PASS" in log


@pytest.mark.parametrize("old, new", [
    # keep and clear swapped
    ("assign decided = cmp ? dac : (dac & ~trial);",
     "assign decided = cmp ? (dac & ~trial) : dac;"),
    # comparator evaluating in the high half of clk
    ("assign cmp_clk = evaluate_held & ~clk;", "assign cmp_clk = evaluate_held & clk;"),
    # sampling one cycle short
    ("smp      <= (cycle == LastCycle) || (cycle == 4'd0);", "smp      <= (cycle == LastCycle);"),
    # data loaded before the last decision
    ("data  <= started ? decided : data;", "data  <= started ? dac : data;"),
    # reset holding the top plate and the transmission gates closed, so the boost never charges
    ("smp      <= 1'b0;\n      top_rst  <= 1'b0;", "smp      <= 1'b1;\n      top_rst  <= 1'b1;"),
    # a result flagged at the first edge after reset
    ("valid <= started;", "valid <= 1'b1;"),
    # the array cleared as sampling starts, before the reset switch holds the top plate
    ("dac   <= decided;\n        data", "dac   <= 10'd0;\n        data"),
])
def test_bench_catches_planted_error(tmp_path, old, new):
    log = run_icarus(planted(tmp_path, old, new), tmp_path)
    _, errors = bench_result(log)
    assert errors > 0, log
    assert "ctrl_tb: FAIL" in log
