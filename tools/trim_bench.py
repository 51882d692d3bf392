#!/usr/bin/env python3
"""Whole-converter runs of the trim and dc_trimmed benches: the production trim, then the check."""

import sys

import array_reduction
import comparator_offset
import model
import run_log
import simulation
import trim
from simulation import CORE_INSTANCE, BenchError, PausedRun

CODES = 1024

FIRST_SAMPLE_NS = 250
PERIOD_NS = 1200
READ_AFTER_NS = 1050
STEP_AFTER_NS = 1002
PAUSE_MARK = "paused for the trim code"
DONE_MARK = "conversions after trim read"

# checks after trim: four points 0.25 LSB apart about the centre of code 307
CHECK_CODE_CENTRE = 307
CHECK_OFFSETS_LSB = (-0.375, -0.125, 0.125, 0.375)
DC_INPUTS = [0.05 + 0.06 * k for k in range(16)]

def alternate(values):
    """Low and high inputs in turn, so each conversion follows a large step."""
    ordered = sorted(values)
    result = []
    while ordered:
        result.append(ordered.pop(0))
        if ordered:
            result.append(ordered.pop())
    return result


def read_time_ns(index):
    return FIRST_SAMPLE_NS + index * PERIOD_NS + READ_AFTER_NS


def result_lines(indices):
    """Control lines printing one 'result' line for each conversion in indices."""
    lines = [
        "let half = v(vdda)[0]/2",
        "let code = " + " + ".join(f"(v(data{bit}) gt half)*{1 << bit}" for bit in range(10)),
    ]
    for index in indices:
        at = read_time_ns(index)
        lines += [
            f"meas tran code_now find code at={at}n",
            # the measure interpolates between time points; a code is a whole number
            "let code_now = floor(code_now + 0.5)",
            f"meas tran valid_now find v(valid) at={at}n",
            f'echo "result {index} $&code_now $&valid_now $&half"',
            f'echo "code_{index + 1} = $&code_now"',
        ]
    return lines


def conversion_deck(title, inputs, header_lines, pause_after=None):
    """A deck converting each input once, in order, and printing one 'result' line per conversion.

    With pause_after, the run stops once that conversion is read, prints its results and
    PAUSE_MARK, and waits in pipe mode for the rest (see PausedRun).
    """
    points = [f"0 {inputs[0]:.6f}"]
    for index, level in enumerate(inputs[1:]):
        step = FIRST_SAMPLE_NS + index * PERIOD_NS + STEP_AFTER_NS
        points.append(f"{step}n {inputs[index]:.6f} {step + 1}n {level:.6f}")
    stop = read_time_ns(len(inputs) - 1) + 10
    read_now = range(len(inputs)) if pause_after is None else range(pause_after + 1)

    lines = [f"sar10 {title}", *header_lines, "", CORE_INSTANCE,
        simulation.source_text("spice/sar10_core.spice"),
        simulation.source_text("bench/fixture.spice"),
        simulation.source_text("bench/ctrl_xspice.spice"),
        # trim code zero; a paused run sets the trim sources itself (trim_commands)
        ".param trim_code=0 trim_sign=0",
        "Vin vin_src 0 pwl(" + " ".join(points) + ")",
        "",
        ".control",
        "* keep the analog trtol of 7 under the d_cosim instance (doc/notes/whole-converter-run-time.md)",
        "set xtrtol=7",
        "save v(vdda) v(valid) v(xcore.top) v(xcore.ref) "
        + " ".join(f"v(data{bit})" for bit in range(10)),
    ]
    if pause_after is not None:
        lines.append(f"stop when time > {read_time_ns(pause_after) + 10}n")
    lines += [
        f"tran 20n {stop}n",
        "let difference = v(xcore.top) - v(xcore.ref)",
        f"meas tran msb_difference find difference at={FIRST_SAMPLE_NS + 45}n",
        "let msb_difference_mv = msb_difference*1000",
        'echo "msb_difference $&msb_difference_mv"',
        *result_lines(read_now),
    ]
    if pause_after is not None:
        lines.append(f'echo "{PAUSE_MARK}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trim_commands(sign, steps, vdd):
    """Set the fixture's static trim sources to a new code while the run is paused."""
    commands = [f"alter vtrim_sign dc={vdd * sign:g}"]
    commands += [f"alter vtrim{bit} dc={vdd * (steps >> bit & 1):g}" for bit in range(7)]
    return commands + ["delete all", "resume"]


def parse_results(output, indices):
    """Codes of the conversions in indices, from their 'result' lines."""
    codes = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "result":
            index, code, valid, half = int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])
            if valid < half:
                raise BenchError(f"valid is low where result {index} is due")
            if code != int(code) or not 0 <= code < CODES:
                raise BenchError(f"result {index} is not a code: {fields[2]}")
            codes[index] = int(code)
    missing = [index for index in indices if index not in codes]
    if missing:
        raise BenchError(f"no result printed for conversion(s) {missing}")
    return [codes[index] for index in indices]


def trimmed_conversions(setup, name, checks, figures):
    """The production trim on its two inputs at trim code zero, then the checks at the new code.

    All in one transient: the run pauses once the trim inputs are read, the trim sources take the
    new code during the next sampling phase, and the checks follow.
    """
    vref = setup["vref"]
    tester_inputs = list(trim.tester_inputs(vref))

    inputs = [*tester_inputs, *checks]
    trim_indices = range(len(tester_inputs))
    deck = conversion_deck("conversions at trim code zero, then after trim", inputs,
                           simulation.signoff_includes(setup), pause_after=trim_indices[-1])
    deck, reduced = array_reduction.reduced_deck(setup, deck, simulation.CORE_ARRAY, name)
    run = PausedRun(reduced, name, deck)
    try:
        output = run.read_until(PAUSE_MARK)
        trim_codes = parse_results(output, trim_indices)

        # one reading an input, because the transistor runs have no noise
        offset, sign, steps = trim.procedure(list(zip(tester_inputs, trim_codes)), vref, repeats=1)

        # gain from the input to the comparator, from the MSB trial of the first conversion
        gain = simulation.parse_value(output, "msb_difference") / 1000 / (vref / 2 - inputs[0])
        lsb_at_comparator_mv = gain * vref / CODES * 1000

        indices = range(trim_indices[-1] + 1, len(inputs))
        output = run.send(trim_commands(sign, steps, setup["vdd"]) + result_lines(indices), DONE_MARK)
        codes = parse_results(output, indices)
    finally:
        run.close()

    figures["offset_before_lsb"] = offset
    figures["converter_offset_mv"] = -offset * lsb_at_comparator_mv
    figures["lsb_at_comparator_mv"] = lsb_at_comparator_mv
    figures["trim_sign"] = sign
    figures["trim_code"] = steps
    return codes


def trim_figures(setup):
    figures = {"comparator_offset_mv": comparator_offset.offset_mv(setup)}
    vref = setup["vref"]
    checks = [(CHECK_CODE_CENTRE + 0.5 + shift) * vref / CODES for shift in CHECK_OFFSETS_LSB]
    codes = trimmed_conversions(setup, "trim", checks, figures)
    figures["offset_tracking_mv"] = abs(figures["converter_offset_mv"] - figures["comparator_offset_mv"])

    after = trim.offset_lsb(list(zip(checks, codes)), vref)
    figures["offset_after_lsb"] = after
    figures["offset_after_abs_lsb"] = abs(after)
    return figures


def dc_trimmed_figures(setup):
    figures = {}
    inputs = alternate(DC_INPUTS)
    codes = trimmed_conversions(setup, "dc_trimmed", inputs, figures)
    errors = [abs(code - trim.ideal_code(vin, setup["vref"])) for vin, code in zip(inputs, codes)]
    figures["error_max_lsb"] = max(errors)

    # the model on the same inputs and trim code, with its parameters from block runs here
    try:
        model_codes = model.trimmed_codes(setup, inputs, figures["trim_sign"], figures["trim_code"])
    except model.ModelError as error:
        raise BenchError(f"model: {error}") from None
    figures["model_error_max_lsb"] = max(abs(ours - theirs) for ours, theirs in zip(model_codes, codes))
    return figures


def main(argv):
    return run_log.bench_main(argv, {"trim": trim_figures, "dc_trimmed": dc_trimmed_figures},
                              (BenchError, array_reduction.ReductionError, trim.TesterDataError, OSError),
                              simulation.environment)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
