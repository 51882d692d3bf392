import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

import linearity
import model
import transitions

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


def transition(parameters, code):
    convert = lambda level: model.convert(parameters, [level], noise=False)[0]
    return transitions.find_transition(convert, code, 1 / 1024, 0.001)


@pytest.mark.parametrize("kick_lsb", [0.5, -0.5])
def test_kick_at_zero_share_shifts_every_transition(kick_lsb):
    # the top plate rising more than ref reads as a lower input, so the transitions move up
    parameters = ideal(kick_zero_mv=kick_lsb * lsb_at_comparator_mv(ideal()))
    for code in (51, 563):
        assert transition(parameters, code) == pytest.approx(code + kick_lsb, abs=0.002)


@pytest.mark.parametrize("code", [51, 563, 972])
def test_kick_slope_follows_the_share_on_vref(code):
    # at T(code) the decision that counts has the dac at code, so code/1023 of the bit capacitance on vref
    parameters = ideal(kick_slope_mv=lsb_at_comparator_mv(ideal()))
    assert transition(parameters, code) == pytest.approx(code + code / 1023, abs=0.002)


def test_kick_lowers_the_code():
    parameters = ideal(kick_zero_mv=0.2 * lsb_at_comparator_mv(ideal()), kick_slope_mv=0.5 * lsb_at_comparator_mv(ideal()))
    # 972 + 0.2 + 0.475 LSB is the transition, so 972.5 reads one code low and 972.8 does not
    assert model.convert(parameters, [972.5 / 1024, 972.8 / 1024], noise=False) == [971, 972]


def test_a_single_kick_figure_is_refused():
    parameters = ideal()
    del parameters["kick_slope_mv"]
    with pytest.raises(model.ModelError, match="kick_slope_mv"):
        model.parameter_text(parameters, noise=False, seed=1)


def test_a_core_without_a_kick_is_refused():
    parameters = ideal()
    del parameters["kick_zero_mv"], parameters["kick_slope_mv"]
    with pytest.raises(model.ModelError, match="kick_zero_mv, kick_slope_mv"):
        model.parameter_text(parameters, noise=False, seed=1)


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


@pytest.mark.parametrize("missing", ["c_t4_ff", "kick_zero_mv", "kick_slope_mv"])
def test_missing_line_in_the_file_stops_the_binary(tmp_path, missing):
    text = model.parameter_text(ideal(), noise=False, seed=1)
    (tmp_path / "model.par").write_text("\n".join(line for line in text.splitlines() if missing not in line))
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


def kick_run(monkeypatch, output):
    monkeypatch.setattr(model.simulation, "bench_deck", lambda setup, path: "deck")
    monkeypatch.setattr(model.array_reduction, "reduced_deck", lambda setup, text, instance, name: (text, setup))
    monkeypatch.setattr(model.simulation, "run_ngspice", lambda setup, name, text: output)
    return model.kick_mv({})


def test_kick_readings_are_read_by_name(monkeypatch):
    assert kick_run(monkeypatch, "kick_high_mv = 0.7\nkick_low_mv = 0.1\n") == (0.1, 0.7)


@pytest.mark.parametrize("output", ["kick_low_mv = 0.1\n", "kick_low_mv = 0.1\nkick_high_mv = nan\n", ""])
def test_missing_or_garbled_kick_fails(monkeypatch, output):
    with pytest.raises(model.ModelError):
        kick_run(monkeypatch, output)


def test_block_parameters_take_the_kick_slope_from_both_readings(monkeypatch):
    readings = {name[2:-3]: value for name, value in ideal().items() if name.startswith("c_")}
    monkeypatch.setattr(model, "core_readings", lambda setup: (0.0, readings))
    monkeypatch.setattr(model, "comparator_offset_mv", lambda setup: 0.0)
    monkeypatch.setattr(model, "kick_mv", lambda setup: (0.1, 0.7))
    parameters = model.block_parameters({}, noise=False)
    assert parameters["kick_zero_mv"] == pytest.approx(0.1)
    assert parameters["kick_slope_mv"] == pytest.approx(0.6)
