"""Conversion logic built for d_cosim and run in ngspice against an ideal comparator."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/ctrl_cosim.toml"
BENCH = "ctrl_cosim_check"
CORNERS = ["tt_1p20V_25C", "ss_1p08V_m20C", "ff_1p32V_85C"]

# the logic's path from clk to an output, at most a few ns
EDGE_SLACK_NS = 2.0


@pytest.fixture(scope="module")
def library():
    result = subprocess.run(["make", "cosim"], cwd=ROOT, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    path = ROOT / "build" / "cosim" / "sar10_ctrl_cosim.so"
    assert path.is_file()
    return path


def simulate(config, corner):
    result = subprocess.run(["signoff", "sim", config, BENCH, "--corner", corner], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def figures(log):
    line = next((text for text in log.splitlines() if text.startswith(f"{BENCH} ")), "")
    return {name: float(value)
            for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)(?=,|$)", line)}


def near(value, expected):
    return expected <= value <= expected + EDGE_SLACK_NS


@pytest.mark.parametrize("corner", CORNERS)
def test_two_conversions(library, corner):
    code, log = simulate(CONFIG, corner)
    assert code == 0, log
    result = figures(log)

    # codes
    assert result["data_code_before"] == 0, log
    assert result["data_code_first"] == 677, log
    assert result["data_code_second"] == 346, log

    # reset state before the first clk edge
    assert result["smp_in_reset"] < 0.1, log
    assert result["top_rst_in_reset"] < 0.1, log
    assert result["cmp_clk_in_reset"] < 0.1, log

    # cycle timing, clk rising at 50 ns + k 100 ns and reset released at 20 ns
    assert near(result["top_rst_fall_ns"], 250), log
    assert near(result["smp_fall_ns"], 250), log
    assert near(result["cmp_clk_first_ns"], 300), log
    assert near(result["cmp_clk_eleventh_ns"], 1500), log
    assert near(result["valid_first_ns"], 1250), log
    assert near(result["valid_second_ns"], 2450), log
    assert abs(result["valid_width_ns"] - 100) < EDGE_SLACK_NS, log


def test_missing_library_fails(library):
    # the run folder and config must sit in the project, so they go under build/
    work = ROOT / "build" / "test_ctrl_cosim"
    work.mkdir(parents=True, exist_ok=True)
    subckt = (ROOT / "bench" / "ctrl_xspice.spice").read_text()
    (work / "ctrl_xspice.spice").write_text(subckt.replace("sar10_ctrl_cosim.so", "missing.so"))
    deck = (ROOT / "bench" / "ctrl_cosim_check.spice").read_text()
    (work / "deck.spice").write_text(deck.replace("$ROOT/bench/ctrl_xspice.spice",
                                                  "$ROOT/build/test_ctrl_cosim/ctrl_xspice.spice"))
    config = (ROOT / CONFIG).read_text()
    config = config.replace('name = "ctrl_cosim"', 'name = "ctrl_cosim_missing"')
    config = config.replace("bench/ctrl_cosim_check.spice", "build/test_ctrl_cosim/deck.spice")
    (work / "config.toml").write_text(config)

    code, log = simulate("build/test_ctrl_cosim/config.toml", CORNERS[0])
    assert code != 0, log
    assert "data_code_first" not in figures(log), log
