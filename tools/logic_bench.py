#!/usr/bin/env python3
"""Conversion logic around the real-number model (Verilator), and its reset test (Icarus)."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import model
import run_log

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar10_ctrl.sv"
MODEL = ROOT / "model" / "sar10_model.sv"
MODEL_BENCH = ROOT / "tests" / "cases" / "logic_model_tb.sv"
RESET_BENCH = ROOT / "tests" / "cases" / "logic_reset_tb.sv"

# 37 conversions and the reset cases; fewer means the bench stopped early
MIN_CHECKS = 900
OUTPUT_BITS = 24

UNIT_FF = 3.2
PARASITIC_FF = 500.0


class BenchError(RuntimeError):
    pass


def ideal_parameters():
    """Exact binary weights, no offset, kick or noise, so every code is floor(1024 vin / vref)."""
    parameters = {f"c_b{bit}_ff": UNIT_FF * 2**bit for bit in range(10)}
    parameters["c_bd_ff"] = UNIT_FF
    parameters.update({f"c_t{bit}_ff": UNIT_FF / 2 * 2**bit for bit in range(7)})
    parameters["c_top_ff"] = UNIT_FF * (1024 + 63.5) + PARASITIC_FF
    parameters.update(comparator_offset_mv=0.0, systematic_offset_mv=0.0, noise_uv_rms=0.0,
                      sampling_noise_uv_rms=0.0, kick_zero_mv=0.0, kick_slope_mv=0.0)
    return parameters


def parse_bench_output(text, min_checks=MIN_CHECKS):
    """Failure messages of logic_model_tb, checked against its own summary line."""
    summaries = re.findall(r"^logic_model_tb: checks (\d+) failures (\d+)\s*$", text, re.MULTILINE)
    if len(summaries) != 1:
        raise BenchError(f"expected one summary line from the bench, found {len(summaries)}")
    checks, failures = (int(value) for value in summaries[0])
    messages = [line[len("failure:"):].strip() for line in text.splitlines()
                if line.startswith("failure:")]
    if len(messages) != failures:
        raise BenchError(f"the bench counts {failures} failures but lists {len(messages)}")
    if checks < min_checks:
        raise BenchError(f"the bench made {checks} checks, fewer than {min_checks}")
    return checks, messages


def parse_reset_output(text):
    """Output bits that the reset test saw X or Z, checked against its count."""
    counts = re.findall(r"^unknown_output_bits (\d+)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"expected one unknown_output_bits line, found {len(counts)}")
    count = int(counts[0])
    names = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["unknown_output"]:
            if len(fields) < 3:
                raise BenchError(f"garbled unknown_output line: {line!r}")
            names.append(fields[-1])
    if len(names) != count or len(set(names)) != count or count > OUTPUT_BITS:
        raise BenchError(f"the reset test counts {count} unknown bits but lists {names}")
    return names


def run(command, cwd, timeout=600):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise BenchError(f"{Path(command[0]).name} failed ({result.returncode}):\n{tail}")
    return output


def model_bench(work, rtl=RTL):
    build = work / "verilator"
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps",
         "--top-module", "logic_model_tb", "--Mdir", str(build), "-o", "logic_model_tb",
         "-CFLAGS", "-O1", str(rtl), str(MODEL), str(MODEL_BENCH)], work)
    parameters = work / "ideal.par"
    parameters.write_text(model.parameter_text(ideal_parameters(), noise=False, seed=1))
    output = run([str(build / "logic_model_tb"), f"+model_parameters={parameters}"], work)
    (work / "logic_model_tb.log").write_text(output)
    return parse_bench_output(output)


def reset_unknowns(work, rtl=RTL):
    run(["iverilog", "-g2012", "-o", str(work / "logic_reset_tb.vvp"), str(rtl), str(RESET_BENCH)],
        work)
    output = run(["vvp", "-n", str(work / "logic_reset_tb.vvp")], work)
    (work / "logic_reset_tb.log").write_text(output)
    return parse_reset_output(output)


def main():
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "logic_bench"
    else:
        work = ROOT / "build" / "logic_bench"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    try:
        checks, failures = model_bench(work)
        unknown = reset_unknowns(work)
    except (OSError, subprocess.TimeoutExpired, BenchError, model.ModelError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for message in failures:
        print(f"logic_bench failure: {message}")
    for name in unknown:
        print(f"logic_bench unknown after reset: {name}")
    print(f"logic_bench: {checks} checks", file=sys.stderr)
    print(f"failures = {len(failures)}")
    print(f"reset_unknown_outputs = {len(unknown)}")
    run_log.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
