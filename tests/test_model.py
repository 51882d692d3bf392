import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

import linearity
import model

ROOT = Path(__file__).resolve().parents[1]
UNIT = 3.2

def ideal(**changes):
    parameters = {}
    for line in (ROOT / "tests/cases/model_ideal.par").read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            parameters[name] = float(value)
    del parameters["seed"]
    parameters.update(changes)
    return parameters


def lsb_at_comparator_mv(parameters):
    return UNIT / parameters["c_top_ff"] * 1e3


def centres(codes):
    return [(code + 0.5) / 1024 for code in codes]


CODES = [0, 1, 51, 306, 307, 511, 512, 700, 972, 1022, 1023]


def test_ideal_core_gives_the_ideal_code():
    assert model.convert(ideal(), centres(CODES), noise=False) == CODES


def test_top_plate_parasitic_moves_no_code():
    parameters = ideal(c_top_ff=2 * ideal()["c_top_ff"])
    assert model.convert(parameters, centres(CODES), noise=False) == CODES


@pytest.mark.parametrize("sign, shift", [(0, -1), (1, 1)])
def test_trim_sign(sign, shift):
    # code 2 is one unit of trim capacitance, one LSB; sign 0 lowers the codes
    codes = model.convert(ideal(), centres([307, 600]), trim_sign=sign, trim_code=2, noise=False)
    assert codes == [307 + shift, 600 + shift]


def test_trim_code_weights():
    # code 64 is the 32-unit weight, 32 LSB
    assert model.convert(ideal(), centres([307]), trim_sign=1, trim_code=64, noise=False) == [339]
    assert model.convert(ideal(), centres([307]), trim_sign=0, trim_code=65, noise=False) == [307 - 32]


def test_comparator_offset_lowers_the_codes():
    parameters = ideal()
    offset = 2 * lsb_at_comparator_mv(parameters)
    assert model.convert(ideal(comparator_offset_mv=offset), centres([307]), noise=False) == [305]
    assert model.convert(ideal(comparator_offset_mv=-offset), centres([307]), noise=False) == [309]


def test_systematic_offset_acts_on_the_top_plate():
    offset = 3 * lsb_at_comparator_mv(ideal())
    assert model.convert(ideal(systematic_offset_mv=offset), centres([307]), noise=False) == [304]


def test_noise_is_repeatable_and_follows_the_seed():
    parameters = ideal(noise_uv_rms=lsb_at_comparator_mv(ideal()) * 1e3)
    inputs = [307 / 1024] * 200
    first = model.convert(parameters, inputs, seed=3)
    assert model.convert(parameters, inputs, seed=3) == first
    assert model.convert(parameters, inputs, seed=4) != first
    assert model.convert(parameters, inputs, noise=False) == [307] * 200
    # one LSB rms at a transition: both codes come up often, and none is far out
    assert 60 < first.count(307) < 140
    assert all(abs(code - 307) <= 5 for code in first)


def test_msb_unit_too_many_gives_its_dnl():
    parameters = ideal(c_b9_ff=513 * UNIT, c_top_ff=ideal()["c_top_ff"] + UNIT)
    transitions = linearity.find_transitions(
        lambda inputs: model.convert(parameters, inputs, noise=False), 1024, -0.02, 1.02, 1e-4 / 1024)
    figures = linearity.analyse(transitions, resolution=1e-4 / 1024)
    assert figures["dnl"][510] == pytest.approx(1, abs=0.01)
    assert figures["missing_codes"] == 0


def test_missing_parameter_stops_the_model():
    parameters = ideal()
    del parameters["c_b3_ff"]
    with pytest.raises(model.ModelError):
        model.convert(parameters, [0.5])


def test_missing_line_in_the_file_stops_the_binary(tmp_path):
    text = model.parameter_text(ideal(), noise=False, seed=1)
    (tmp_path / "model.par").write_text("\n".join(line for line in text.splitlines() if "c_t4_ff" not in line))
    (tmp_path / "inputs.txt").write_text("0.5\n")
    result = subprocess.run([str(model.BINARY), f"+model_parameters={tmp_path / 'model.par'}",
                             f"+inputs={tmp_path / 'inputs.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "code" not in result.stdout.split()


@pytest.mark.parametrize("inputs", [[], [math.nan], [0.5, math.inf]])
def test_bad_inputs_raise(inputs):
    with pytest.raises(model.ModelError):
        model.convert(ideal(), inputs)


@pytest.mark.parametrize("output", [
    "code 0 12\n",
    "code 0 12\ncode 0 13\n",
    "code 0 12\ncode 1 x\n",
    "code 0 12\ncode 1 1024\n",
    "code 0 12\ncode 2 5\n",
])
def test_garbled_codes_raise(output):
    with pytest.raises(model.ModelError):
        model.parse_codes(output, 2)


def test_codes_are_read_in_order():
    assert model.parse_codes("- note\ncode 1 7\ncode 0 900\n", 2) == [900, 7]


@pytest.mark.parametrize("output", ["", "noise_uv_rms = \n", "noise_uv_rms = nan\n", "noise_uv_rms = abc\n"])
def test_block_figure_must_be_a_number(output):
    with pytest.raises(model.ModelError):
        model.figure(output, "noise_uv_rms", "bench")


def test_block_figure_is_read():
    assert model.figure("x\nnoise_uv_rms = 202.6\n", "noise_uv_rms", "bench") == 202.6


@pytest.mark.parametrize("bench", ["linearity", "dynamic"])
def test_bench_outside_signoff_fails(bench):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "tools/model_bench.py"), bench], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert " = " not in result.stdout
