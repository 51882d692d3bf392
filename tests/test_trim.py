import subprocess
import sys
from pathlib import Path

import pytest

import trim

TOOL = Path(__file__).resolve().parents[1] / "tools" / "trim.py"


def centre(code, vref=1.0):
    return (code + 0.5) * vref / 1024


def test_offset_high_is_lowered():
    readings = [(centre(k), [k + 3]) for k in (100, 300, 700)]
    offset = trim.offset_lsb(readings, 1.0)
    assert offset == pytest.approx(3.0)
    assert trim.trim_code(offset) == (0, 6)


def test_offset_low_is_raised():
    readings = [(centre(k), [k - 5]) for k in (200, 600)]
    offset = trim.offset_lsb(readings, 1.0)
    assert offset == pytest.approx(-5.0)
    assert trim.trim_code(offset) == (1, 10)


def test_reference_scales_the_ideal_code():
    readings = [(centre(400, vref=0.9), [402])]
    assert trim.offset_lsb(readings, 0.9) == pytest.approx(2.0)
    assert trim.offset_lsb([(centre(400), [402])], 1.0) == pytest.approx(2.0)


def test_repeats_are_averaged():
    readings = trim.parse_readings(f"{centre(500)} 503 504\n", repeats=2)
    offset = trim.offset_lsb(readings, 1.0)
    assert offset == pytest.approx(3.5)
    assert trim.trim_code(offset) == (0, 7)


def test_rounding_to_nearest_step():
    assert trim.trim_code(0.24) == (0, 0)
    assert trim.trim_code(0.26) == (0, 1)
    assert trim.trim_code(-0.76) == (1, 2)


def test_beyond_range_fails():
    assert trim.trim_code(63.5) == (0, 127)
    with pytest.raises(trim.TesterDataError):
        trim.trim_code(64.0)
    with pytest.raises(trim.TesterDataError):
        trim.trim_code(-70.0)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "# nothing\n",
        "0.3\n",
        "0.3 307 308\n",
        "0.3 three\n",
        "zero 307\n",
        "0.3 307.5\n",
        "1.2 1000\n",
        "-0.1 10\n",
        "0.3 1024\n",
        "0.001 0\n",
    ],
)
def test_garbled_tester_data_fails(tmp_path, text):
    data = tmp_path / "readings.txt"
    data.write_text(text)
    result = subprocess.run(
        [sys.executable, str(TOOL), str(data)], capture_output=True, text=True
    )
    assert result.returncode != 0
    assert "trim.py:" in result.stderr
    assert "trim_code" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(TOOL), str(tmp_path / "absent.txt")], capture_output=True, text=True
    )
    assert result.returncode != 0


def test_command_line_known_answer(tmp_path):
    data = tmp_path / "readings.txt"
    data.write_text(f"{centre(307)} 311\n")
    result = subprocess.run(
        [sys.executable, str(TOOL), str(data)], capture_output=True, text=True, check=True
    )
    assert "trim_sign = 0" in result.stdout
    assert "trim_code = 8" in result.stdout


def test_ideal_code_is_floor_and_held_to_the_top_code():
    assert trim.ideal_code(0.30, 1.0) == 307
    assert trim.ideal_code(0.5, 1.0) == 512
    assert trim.ideal_code(0.5, 0.5) == 1023
    assert trim.ideal_code(0.0, 1.0) == 0
