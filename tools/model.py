"""Block runs that give the real-number model its parameters, and conversions on the model."""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import array_dnl
import array_reduction
import comparator_offset
import simulation

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build/model/sar10_convert"
CODES = 1024
BOLTZMANN = 1.380649e-23

CAPACITANCES = [f"c_{plate}_ff" for plate in array_dnl.PLATES] + ["c_top_ff"]
FIGURES = CAPACITANCES + [
    "comparator_offset_mv",
    "systematic_offset_mv",
    "noise_uv_rms",
    "sampling_noise_uv_rms",
]

# the comparator's kick on top minus ref at a decision: zero plus slope times the share of the bit
# capacitance on vref
KICK = ["kick_zero_mv", "kick_slope_mv"]
KICK_DECK = "bench/comparator_kick.spice"


class ModelError(RuntimeError):
    pass


def figure(output, name, deck):
    """The number printed as 'name = number' by a block run."""
    match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    if not match:
        raise ModelError(f"{deck} printed no {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise ModelError(f"{deck} printed {name} = {match.group(1)}, not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{deck} printed {name} = {match.group(1)}")
    return value


def block_run(setup, name, deck, options=(), array=None):
    """Run one of the bench decks with signoff's models and cells in place of its title line.

    With array, the instance path of the deck's capacitor array, it runs on the array reduced to
    its ports with the deck's own draws.
    """
    lines = (ROOT / deck).read_text().splitlines()
    text = "\n".join([f"sar10 model parameters: {lines[0]}", *simulation.signoff_includes(setup), *options,
                      *lines[1:]])
    try:
        if array:
            text, setup = array_reduction.reduced_deck(setup, text, array, name)
        return simulation.run_ngspice(setup, name, text)
    except (simulation.BenchError, array_reduction.ReductionError) as error:
        raise ModelError(str(error)) from None


def array_readings(setup):
    """Transfer capacitance of every plate to the top plate and the whole of C(top), in fF.

    They come from the extracted array reduced to its ports, with the draws of the array bench's
    deck at this seed, which the array_reduction bench holds to an .ac run of the same deck. The
    top reading is the array's own C(top), without the comparator and reset pair.
    """
    deck = "\n".join(["sar10 array for the model", *simulation.signoff_includes(setup),
                      *(ROOT / "bench/array.spice").read_text().splitlines()[1:]])
    try:
        ports, matrix = array_reduction.port_matrix(setup, deck, "xarray", "model_array")
    except (array_reduction.ReductionError, simulation.BenchError) as error:
        raise ModelError(f"array reduction: {error}") from None
    top = ports.index("top")
    readings = {plate: -matrix[top, ports.index(plate)] for plate in array_dnl.PLATES}
    readings["top"] = matrix[top, top]
    return readings


def comparator_noise_uv(setup):
    output = block_run(setup, "model_comparator_noise", "bench/comparator_noise.spice")
    noise = figure(output, "noise_uv_rms", "bench/comparator_noise.spice")
    if noise <= 0:
        raise ModelError(f"bench/comparator_noise.spice printed noise_uv_rms = {noise}")
    return noise


def core_readings(setup):
    """The reset pair's offset and the array's capacitances, drawn as in the core.

    The deck instantiates the comparator and the reset pair in the core's order, so at a mismatch
    seed it draws the reset pair that the converter has at that seed. It runs on the array reduced
    to its ports. Returns the systematic offset (top minus ref before the first decision, mV) and
    the readings in fF, whose "top" is the whole of C(top) at the comparator.
    """
    deck = "bench/reset_offset.spice"
    output = block_run(setup, "model_reset_offset", deck, array="xarray")
    offset = figure(output, "systematic_offset_mv", deck)
    top = figure(output, "c_top_ff", deck)
    if top <= 0:
        raise ModelError(f"{deck} printed c_top_ff = {top}")
    try:
        readings = array_dnl.parse(output + f"\narray_reading top {top}\n")
    except array_dnl.ReadingError as error:
        raise ModelError(f"{deck}: {error}") from None
    return offset, readings


def kick_mv(setup):
    """The kick with every bit plate on ground and with every one on vref, in mV.

    The deck runs the core on the array reduced to its ports.
    """
    try:
        text = simulation.bench_deck(setup, KICK_DECK)
        text, reduced = array_reduction.reduced_deck(setup, text, simulation.CORE_ARRAY, "model_kick")
        output = simulation.run_ngspice(reduced, "model_kick", text)
    except (simulation.BenchError, array_reduction.ReductionError) as error:
        raise ModelError(str(error)) from None
    return figure(output, "kick_low_mv", KICK_DECK), figure(output, "kick_high_mv", KICK_DECK)


def comparator_offset_mv(setup):
    try:
        return comparator_offset.offset_mv(setup)
    except (simulation.BenchError, array_reduction.ReductionError) as error:
        raise ModelError(str(error)) from None


def temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except KeyError:
        raise ModelError("SIGNOFF_TEMP is not set; run this through signoff") from None


def array_parameters(readings):
    """The capacitances alone, with no offset, kick or noise, as model_linearity needs them."""
    parameters = {f"c_{plate}_ff": readings[plate] for plate in array_dnl.PLATES}
    parameters["c_top_ff"] = readings["top"]
    parameters["c_array_ff"] = sum(readings[plate] for plate in array_dnl.BITS + ["bd"])
    parameters.update(comparator_offset_mv=0.0, systematic_offset_mv=0.0, noise_uv_rms=0.0,
                      sampling_noise_uv_rms=0.0, kick_zero_mv=0.0, kick_slope_mv=0.0)
    return parameters


def block_parameters(setup, noise=True):
    """Every block figure of the model at the bench's corner and seed.

    With noise off, the comparator's noise run is left out and both noise figures are zero.
    """
    offset, readings = core_readings(setup)
    parameters = array_parameters(readings)
    parameters["systematic_offset_mv"] = offset
    parameters["comparator_offset_mv"] = comparator_offset_mv(setup)
    low, high = kick_mv(setup)
    parameters["kick_zero_mv"] = low
    parameters["kick_slope_mv"] = high - low
    if not noise:
        return parameters
    parameters["noise_uv_rms"] = comparator_noise_uv(setup)

    # kT/C of the top plate and of C(ref), both sampled at the release
    kelvin = temperature() + 273.15
    top = parameters["c_top_ff"] * 1e-15
    parameters["sampling_noise_uv_rms"] = math.sqrt(2 * BOLTZMANN * kelvin / top) * 1e6
    return parameters


def parameter_text(parameters, noise, seed):
    missing = [name for name in FIGURES + KICK if name not in parameters]
    if missing:
        raise ModelError(f"model parameters lack {', '.join(missing)}")
    lines = ["# sar10_model parameters, written by tools/model.py"]
    for name in FIGURES + KICK:
        value = parameters[name]
        if name.endswith("uv_rms") and not noise:
            value = 0.0
        lines.append(f"{name} {value:.9g}")
    lines.append(f"seed {int(seed)}")
    return "\n".join(lines) + "\n"


def convert(parameters, inputs, trim_sign=0, trim_code=0, noise=True, seed=1, folder=None):
    """Codes of the DC inputs (volts), one conversion each in order, on sar10_ctrl and sar10_model."""
    inputs = [float(level) for level in inputs]
    if not inputs or not all(math.isfinite(level) for level in inputs):
        raise ModelError("convert needs at least one finite input level")
    if trim_sign not in (0, 1) or not 0 <= int(trim_code) <= 127:
        raise ModelError(f"trim sign {trim_sign} and code {trim_code} are out of range")
    if seed < 1:
        raise ModelError("the noise seed must be a positive whole number")
    if not BINARY.exists():
        raise ModelError(f"{BINARY} is missing; run make model")

    with tempfile.TemporaryDirectory(dir=folder) as work:
        work = Path(work)
        (work / "model.par").write_text(parameter_text(parameters, noise, seed))
        (work / "inputs.txt").write_text("".join(f"{level:.12g}\n" for level in inputs))
        result = subprocess.run(
            [str(BINARY), f"+model_parameters={work / 'model.par'}", f"+inputs={work / 'inputs.txt'}",
             f"+trim_sign={trim_sign}", f"+trim_code={int(trim_code)}"],
            capture_output=True, text=True,
        )
    if result.returncode != 0:
        raise ModelError(f"the model failed (exit {result.returncode}): {result.stdout[-500:]}{result.stderr[-500:]}")
    return parse_codes(result.stdout, len(inputs))


def parse_codes(output, count):
    codes = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != ["code"]:
            continue
        if len(fields) != 3 or not fields[1].isdigit() or not fields[2].isdigit():
            raise ModelError(f"the model printed a garbled code line: {line!r}")
        index, code = int(fields[1]), int(fields[2])
        if index in codes or not 0 <= code < CODES:
            raise ModelError(f"the model printed a bad code line: {line!r}")
        codes[index] = code
    if sorted(codes) != list(range(count)):
        raise ModelError(f"the model printed {len(codes)} codes for {count} inputs")
    return [codes[index] for index in range(count)]


def trimmed_codes(setup, inputs, trim_sign, trim_code, parameters=None):
    """The model's codes for dc_trimmed: the same inputs and trim code as the transistors.

    Noise is off, because the transistor run has none, so the figure compares like with like and
    does not depend on a noise seed.
    """
    if parameters is None:
        parameters = block_parameters(setup, noise=False)
    return convert(parameters, inputs, trim_sign, trim_code, noise=False, folder=setup["folder"])
