import math
import subprocess
import sys
from pathlib import Path

import pytest

import trim

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "trim.py"
CASES = ROOT / "tests" / "cases"

LOWER, UPPER = trim.tester_inputs()


def run_tool(*arguments, stdin=None):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], input=stdin,
                          capture_output=True, text=True)


def readings(lower, upper, vref=1.0):
    low, high = trim.tester_inputs(vref)
    return [(low, code) for code in lower] + [(high, code) for code in upper]


def ideal_codes(offset, repeats=1, vref=1.0):
    """Noise-free codes floor(1024 vin / vref + offset) at the two inputs."""
    return [(vin, math.floor(trim.CODES * vin / vref + offset))
            for vin in trim.tester_inputs(vref) for _ in range(repeats)]


# inputs

def test_inputs_straddle_the_transition_by_a_quarter_lsb():
    assert LOWER == pytest.approx(306.75 / 1024, abs=1e-12)
    assert UPPER == pytest.approx(307.25 / 1024, abs=1e-12)
    low, high = trim.tester_inputs(0.9)
    assert high - low == pytest.approx(0.5 * 0.9 / 1024)


# arithmetic

def test_offset_high_is_lowered():
    offset = trim.estimate_offset([310] * 4, [311] * 4)
    assert offset == pytest.approx(4.0)
    assert trim.trim_code(offset) == (0, 8)


def test_offset_low_is_raised():
    offset = trim.estimate_offset([301, 301], [302, 302])
    assert offset == pytest.approx(-5.0)
    assert trim.trim_code(offset) == (1, 10)


def test_both_inputs_count_equally():
    # with one input alone the answer would be 3.5 or 4.5 LSB
    assert trim.estimate_offset([310], [311]) == pytest.approx(4.0)
    assert trim.estimate_offset([311], [311]) == pytest.approx(4.5)
    assert trim.estimate_offset([310], [310]) == pytest.approx(3.5)


def test_mean_codes_are_used():
    offset = trim.estimate_offset([300, 301, 301, 302], [301, 301, 302, 302])
    assert offset == pytest.approx((301.0 + 301.5) / 2 - 307 + 0.5)
    assert trim.trim_code(offset) == (1, 11)


@pytest.mark.parametrize("offset", [x / 16 for x in range(-160, 161, 3)])
def test_noise_free_part_trims_within_a_quarter_lsb(offset):
    estimate, sign, steps = trim.procedure(ideal_codes(offset), repeats=1)
    applied = steps * trim.TRIM_STEP_LSB * (1 if sign == 0 else -1)
    assert abs(offset - applied) <= 0.25
    assert estimate == pytest.approx(applied)


def test_noise_free_part_with_another_reference():
    estimate, sign, steps = trim.procedure(ideal_codes(-2.6, repeats=3, vref=0.9), vref=0.9, repeats=3)
    assert (estimate, sign, steps) == (pytest.approx(-2.5), 1, 5)


def test_rounding_to_nearest_step():
    assert trim.trim_code(0.24) == (0, 0)
    assert trim.trim_code(0.26) == (0, 1)
    assert trim.trim_code(-0.76) == (1, 2)
    assert trim.trim_code(-0.2) == (0, 0)


def test_trim_reach():
    assert trim.trim_code(63.5) == (0, 127)
    assert trim.trim_code(-63.5) == (1, 127)
    with pytest.raises(trim.TesterDataError, match="beyond the trim reach"):
        trim.trim_code(63.75)
    with pytest.raises(trim.TesterDataError, match="beyond the trim reach"):
        trim.trim_code(-64.0)


# readings that disagree

def test_spread_of_two_codes_passes_and_three_fails_at_either_input():
    trim.estimate_offset([309, 311], [310, 311])
    trim.estimate_offset([310, 311], [309, 311])
    with pytest.raises(trim.TesterDataError, match="lower input span 308 to 311"):
        trim.estimate_offset([308, 311], [310, 311])
    with pytest.raises(trim.TesterDataError, match="upper input span 308 to 311"):
        trim.estimate_offset([310, 311], [311, 308])


def test_step_allowance_follows_the_noise_of_a_mean():
    # three standard deviations of the difference of two means of readings that toggle
    assert trim.step_allowance(16, 16) == pytest.approx(3 * 0.5 * math.sqrt(2 / 16))
    assert trim.step_allowance(1, 1) == pytest.approx(3 * 0.5 * math.sqrt(2))
    assert trim.step_allowance(4, 16) == pytest.approx(3 * 0.5 * math.sqrt(1 / 4 + 1 / 16))


def test_step_window_edges_at_sixteen_readings():
    # 0 to 1 code, widened by 0.53 codes
    trim.estimate_offset([310] * 16, [309] * 8 + [310] * 8)
    trim.estimate_offset([310] * 16, [311] * 8 + [312] * 8)
    with pytest.raises(trim.TesterDataError, match=r"differ by -0\.562"):
        trim.estimate_offset([310] * 16, [309] * 9 + [310] * 7)
    with pytest.raises(trim.TesterDataError, match=r"differ by \+1\.562"):
        trim.estimate_offset([310] * 16, [311] * 7 + [312] * 9)


def test_upper_input_reading_lower_is_refused():
    # 16 readings of 311 at the lower input and 16 of 310 at the upper one
    with pytest.raises(trim.TesterDataError, match=r"differ by -1\.000, outside -0\.53 to 1\.53"):
        trim.estimate_offset([311] * 16, [310] * 16)
    assert trim.estimate_offset([310] * 16, [311] * 16) == pytest.approx(4.0)


def test_single_readings_take_the_wider_window():
    assert trim.estimate_offset([311], [310]) == pytest.approx(4.0)
    assert trim.estimate_offset([310], [312]) == pytest.approx(4.5)
    with pytest.raises(trim.TesterDataError, match="differ by -3.000"):
        trim.estimate_offset([312], [309])


def noisy_readings(offset, noise_lsb, repeats, generator):
    return [(vin, math.floor(trim.CODES * vin + offset + generator.gauss(0, noise_lsb)))
            for vin in trim.tester_inputs() for _ in range(repeats)]


@pytest.mark.parametrize("noise_lsb", [0.1, 0.2, 0.3])
def test_good_parts_across_a_whole_lsb_are_accepted(noise_lsb):
    import random
    generator = random.Random(20261225)
    for tenth in range(-50, 51):
        offset = tenth / 10 + generator.uniform(0, 0.1)
        estimate, sign, steps = trim.procedure(noisy_readings(offset, noise_lsb, trim.REPEATS, generator))
        applied = steps * trim.TRIM_STEP_LSB * (1 if sign == 0 else -1)
        assert abs(offset - applied) <= 0.25 + 4 * noise_lsb / math.sqrt(trim.REPEATS)


# command line, with the case files

KNOWN_ANSWERS = {
    "trim_high_offset.csv": ("4.0000", 0, 8),
    "trim_low_offset_noisy.csv": ("-5.3750", 1, 11),
    "trim_no_offset.csv": ("0.0000", 0, 0),
    "trim_full_reach.csv": ("63.5000", 0, 127),
}

REFUSED = {
    "trim_beyond_reach.csv": "beyond the trim reach",
    "trim_flipped_bit.csv": "lower input span 302 to 310",
    "trim_inputs_apart.csv": "differ by +3.000",
    "trim_upper_below.csv": "differ by -2.000",
    "trim_upper_above.csv": "differ by +2.000, outside -0.75 to 1.75",
    "trim_one_input.csv": "no readings at the upper input",
    "trim_header_only.csv": "no readings after the header line",
    "trim_no_header.csv": "line 1: header is not vin_v,code",
    "trim_short_count.csv": "7 readings at the upper input, expected 8",
    "trim_garbled_code.csv": "line 13: code '3l1' is not a whole number",
    "trim_garbled_voltage.csv": "line 14: input voltage '0.3OOO49' is not a number",
    "trim_extra_field.csv": "line 17: expected 2 fields",
    "trim_voltage_range.csv": "input 1.2 V is outside 0 to 1.0 V",
    "trim_wrong_level.csv": "input 0.3002 V is at neither trim input",
    "trim_code_range.csv": "code 1310 at 0.299561 V is outside 0 to 1023",
}


@pytest.mark.parametrize("name", sorted(KNOWN_ANSWERS))
def test_case_file_known_answer(name):
    result = run_tool(CASES / name, "--repeats", 8)
    assert result.returncode == 0, result.stderr
    offset, sign, code = KNOWN_ANSWERS[name]
    assert result.stdout.splitlines() == [f"offset_lsb = {offset}", f"trim_sign = {sign}", f"trim_code = {code}"]


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_case_file_refused(name):
    result = run_tool(CASES / name, "--repeats", 8)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("trim.py: ")
    assert REFUSED[name] in result.stderr


def test_contradicting_readings_file_is_refused():
    result = run_tool(CASES / "trim_upper_reads_lower.csv")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "differ by -1.000" in result.stderr and "0 to 1 code higher" in result.stderr


def test_every_case_file_is_listed():
    listed = set(KNOWN_ANSWERS) | set(REFUSED) | {"trim_upper_reads_lower.csv"}
    assert {path.name for path in CASES.glob("trim_*.csv")} == listed


def test_default_repeat_count_is_the_production_one():
    pairs = ideal_codes(-1.3, repeats=trim.REPEATS)
    text = "vin_v,code\n" + "".join(f"{vin:.6f},{code}\n" for vin, code in pairs)
    result = run_tool("-", stdin=text)
    assert result.returncode == 0, result.stderr
    assert "trim_sign = 1\ntrim_code = 3" in result.stdout
    result = run_tool("-", stdin=text.rsplit("\n", 2)[0] + "\n")
    assert f"expected {trim.REPEATS}" in result.stderr


def test_standard_input_and_blank_and_comment_lines():
    text = f"# part 17\nvin_v,code\n\n{UPPER:.6f},311\n{LOWER:.6f},310\n"
    result = run_tool("-", "--repeats", 1, stdin=text)
    assert result.returncode == 0, result.stderr
    assert "trim_code = 8" in result.stdout


@pytest.mark.parametrize("text, words", [
    ("", "no header line"),
    ("vin_v,code\n0.299561,-3\n", "code -3 at 0.299561 V is outside"),
    ("vin_v,code\n-0.1,306\n", "input -0.1 V is outside"),
    ("vin_v,code\nnan,306\n", "input voltage 'nan' is not a number"),
    ("vin_v,code\n0.299561,306.0\n", "code '306.0' is not a whole number"),
    ("vin_v,code\n0.299561\n", "expected 2 fields"),
    ("vin_v;code\n0.299561;306\n", "header is not"),
])
def test_garbled_standard_input_fails(text, words):
    result = run_tool("-", "--repeats", 1, stdin=text)
    assert result.returncode == 1
    assert result.stdout == ""
    assert words in result.stderr


def test_byte_order_mark_is_named(tmp_path):
    path = tmp_path / "readings.csv"
    path.write_bytes(b"\xef\xbb\xbf" + (CASES / "trim_high_offset.csv").read_bytes())
    result = run_tool(path, "--repeats", 8)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "byte-order mark" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_tool(tmp_path / "absent.csv")
    assert result.returncode == 1
    assert result.stdout == ""


def test_repeat_count_below_one_fails():
    result = run_tool(CASES / "trim_high_offset.csv", "--repeats", 0)
    assert result.returncode != 0
    assert "trim_code" not in result.stdout


# the check after trim and the ideal code

def test_check_offset_is_the_mean_error_against_the_code_centre():
    centre = lambda code: (code + 0.5) / 1024
    assert trim.offset_lsb([(centre(100), 103), (centre(700), 103 + 600)]) == pytest.approx(3.0)
    assert trim.offset_lsb([(centre(400) * 0.9, 398)], 0.9) == pytest.approx(-2.0)
    checks = [(307.5 + shift) / 1024 for shift in (-0.375, -0.125, 0.125, 0.375)]
    assert trim.offset_lsb(list(zip(checks, [306, 307, 307, 307]))) == pytest.approx(-0.25)


@pytest.mark.parametrize("pairs", [[], [(0.3, 0)], [(0.3, 1023)], [(1.1, 500)]])
def test_check_refuses_clipped_or_missing_readings(pairs):
    with pytest.raises(trim.TesterDataError):
        trim.offset_lsb(pairs)


def test_ideal_code_is_floor_and_held_to_the_top_code():
    assert trim.ideal_code(0.30, 1.0) == 307
    assert trim.ideal_code(0.5, 1.0) == 512
    assert trim.ideal_code(0.5, 0.5) == 1023
    assert trim.ideal_code(0.0, 1.0) == 0


# repeat study, on an ideal quantiser in place of the model

import random

import trim_repeat_study as study


def quantiser(offset, step_lsb=0.5, sigma=0.0):
    """convert(inputs, sign, code, noise, seed) of floor(1024 vin + offset - trim + noise)."""
    def convert(inputs, sign, code, noise, seed):
        rng = random.Random(seed)
        shift = offset - step_lsb * code * (1 if sign == 0 else -1)
        return [math.floor(1024 * vin + shift + (rng.gauss(0, sigma) if noise else 0)) for vin in inputs]
    return convert


@pytest.mark.parametrize("offset, sign, code, after", [(0.3, 0, 0, 0.3), (2.3, 0, 5, -0.2), (-1.1, 1, 2, -0.1)])
def test_offset_after_trim_is_found_to_a_fine_step(offset, sign, code, after):
    found = study.offset_after_trim(quantiser(offset), sign, code, 1.0)
    assert found == pytest.approx(after, abs=study.SEARCH_STEP_LSB)


def test_offset_after_trim_outside_the_search_fails():
    with pytest.raises(study.StudyError, match="no transition"):
        study.offset_after_trim(quantiser(4.5), 0, 0, 1.0)
    with pytest.raises(study.StudyError, match="no transition"):
        study.offset_after_trim(quantiser(-4.5), 0, 0, 1.0)


def test_percentile_is_nearest_rank_in_either_order():
    values = [float(value) for value in range(1, 1001)]
    assert study.percentile(values, 99.9) == 999.0
    assert study.percentile(values[::-1], 99.9) == 999.0
    assert study.percentile([0.2, 0.7], 50) == 0.2
    with pytest.raises(study.StudyError):
        study.percentile([], 99.9)


def test_noise_free_study_stays_within_a_quarter_lsb():
    draws = lambda draw: quantiser(random.Random(draw).uniform(-20, 20))
    (row,) = study.study(draws, 200, [1])
    assert row["refused"] == 0
    assert 0.22 < row["worst_lsb"] <= 0.25 + study.SEARCH_STEP_LSB


def test_noise_is_averaged_by_the_repeats():
    draws = lambda draw: quantiser(random.Random(draw).uniform(-20, 20), sigma=0.3)
    one, sixteen = study.study(draws, 300, [1, 16])
    assert one["worst_lsb"] > 0.6
    assert sixteen["worst_lsb"] < 0.5
    assert one["over_half_lsb"] > sixteen["over_half_lsb"] == 0


def test_trim_step_error_shows_in_the_study():
    # a trim step 20% long leaves more than a quarter LSB at large codes
    draws = lambda draw: quantiser(random.Random(draw).uniform(-20, 20), step_lsb=0.6)
    (row,) = study.study(draws, 100, [1])
    assert row["worst_lsb"] > 1.0


def test_parameter_file_is_read_and_garbled_lines_fail():
    parameters = study.read_parameters("# written by tools/model.py\nc_b9_ff 1638.4\nnoise_uv_rms 250\nseed 3\n")
    assert parameters == {"c_b9_ff": 1638.4, "noise_uv_rms": 250.0}
    for text in ["c_b9_ff\n", "c_b9_ff 1.0 2.0\n", "c_b9_ff one\n", "c_b9_ff nan\n"]:
        with pytest.raises(study.StudyError):
            study.read_parameters(text)
