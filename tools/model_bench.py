#!/usr/bin/env python3
"""The model's command benches: linearity with kit capacitor mismatch, and the dynamic test."""

import os
import sys

import linearity
import model
import run_log
import spectrum
import simulation

CODES = 1024

# linearity limits of the specification's row 4
DNL_MAX_LSB = 0.5
INL_MAX_LSB = 1.0
SEARCH_RESOLUTION_LSB = 1e-3

# 23 periods in 1024 conversions at 833.33 kS/s, 18.717 kHz
RECORD = 1024
PERIODS = 23
AMPLITUDE_DBFS = -0.5


def linearity_figures(setup):
    parameters = model.array_parameters(model.array_readings(setup))
    vref = setup["vref"]
    lsb = vref / CODES

    def convert(inputs):
        return model.convert(parameters, inputs, noise=False, folder=setup["folder"])

    # A little past both ends, so that gain errors of the array keep codes 0 and 1023 inside.
    transitions = linearity.find_transitions(convert, CODES, -0.02 * vref, 1.02 * vref,
                                             SEARCH_RESOLUTION_LSB * lsb)
    result = linearity.analyse(transitions, resolution=SEARCH_RESOLUTION_LSB * lsb)

    # per-code record for the datasheet's plots
    rows = ["code,transition_v,dnl_lsb,inl_lsb"]
    for code, level in enumerate(transitions, 1):
        dnl = result["dnl"][code - 1] if code < len(transitions) else float("nan")
        rows.append(f"{code},{level:.9g},{dnl:.6g},{result['inl'][code - 1]:.6g}")
    (setup["folder"] / "linearity.csv").write_text("\n".join(rows) + "\n")

    passed = (result["dnl_max_lsb"] <= DNL_MAX_LSB and result["inl_max_lsb"] <= INL_MAX_LSB
              and result["missing_codes"] == 0)
    return {
        "pass": int(passed),
        "dnl_max_lsb": result["dnl_max_lsb"],
        "inl_max_lsb": result["inl_max_lsb"],
        "missing_codes": result["missing_codes"],
    }


def noise_seed():
    """The run's seed for the noise draws, so every sample of a row draws its own noise.

    A run with no mismatch sample has SIGNOFF_SEED empty and takes the fixed seed 1.
    """
    seed = os.environ.get("SIGNOFF_SEED")
    if seed is None:
        raise model.ModelError("SIGNOFF_SEED is not set; run this through signoff")
    if seed == "":
        return 1
    if not seed.isdigit() or int(seed) < 1:
        raise model.ModelError(f"SIGNOFF_SEED is {seed!r}, not a positive whole number")
    return int(seed)


def dynamic_figures(setup):
    parameters = model.block_parameters(setup)
    vref = setup["vref"]
    amplitude = vref / 2 * 10 ** (AMPLITUDE_DBFS / 20)
    levels = spectrum.coherent_sine(RECORD, PERIODS, amplitude, vref / 2)
    codes = model.convert(parameters, levels, noise=True, seed=noise_seed(), folder=setup["folder"])
    (setup["folder"] / "sine.csv").write_text(
        "vin_v,code\n" + "".join(f"{level:.9g},{code}\n" for level, code in zip(levels, codes)))
    figures = spectrum.analyse(codes, PERIODS)
    figures["thd_db"] = spectrum.thd(codes, PERIODS)

    # On 1,024 points the comparator's noise floor hides the harmonics, so we convert the same
    # levels again with noise off to see them.
    quiet = model.convert(parameters, levels, noise=False, folder=setup["folder"])
    figures["thd_noise_off_db"] = spectrum.thd(quiet, PERIODS)
    figures["sfdr_noise_off_db"] = spectrum.analyse(quiet, PERIODS)["sfdr_db"]

    figures["amplitude_dbfs"] = AMPLITUDE_DBFS
    figures["code_min"] = min(codes)
    figures["code_max"] = max(codes)
    lsb_at_comparator_mv = parameters["c_array_ff"] / parameters["c_top_ff"] * vref / CODES * 1e3
    figures["lsb_at_comparator_mv"] = lsb_at_comparator_mv
    for name in ("comparator_offset_mv", "systematic_offset_mv", "noise_uv_rms", "sampling_noise_uv_rms",
                 "kick_zero_mv", "kick_slope_mv", "c_top_ff", "c_array_ff"):
        figures[name] = parameters[name]
    figures["noise_lsb_rms"] = parameters["noise_uv_rms"] / 1e3 / lsb_at_comparator_mv
    return figures


def main(argv):
    return run_log.bench_main(argv, {"linearity": linearity_figures, "dynamic": dynamic_figures},
                              (model.ModelError, simulation.BenchError, linearity.LinearityError,
                               spectrum.SpectrumError, OSError), simulation.environment)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
