#!/usr/bin/env python3
"""Whole-converter runs of the trim and dc_trimmed benches: the production trim, then the check."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import trim

ROOT = Path(__file__).resolve().parents[1]
CODES = 1024

FIRST_SAMPLE_NS = 250
PERIOD_NS = 1200
READ_AFTER_NS = 1050
STEP_AFTER_NS = 1002

# tester inputs: the centre of code 307 before trim, four points 0.25 LSB apart after it
TRIM_CODE_CENTRE = 307
CHECK_OFFSETS_LSB = (-0.375, -0.125, 0.125, 0.375)
DC_INPUTS = [0.05 + 0.06 * k for k in range(16)]

CORE_INSTANCE = """Xcore vin vref vcm vdda vssa smp top_rst cmp_clk cmp dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar10_core
"""


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this through signoff") from None


def alternate(values):
    """Low and high inputs in turn, so each conversion follows a large step."""
    ordered = sorted(values)
    result = []
    while ordered:
        result.append(ordered.pop(0))
        if ordered:
            result.append(ordered.pop())
    return result


def source_text(path):
    return (ROOT / path).read_text().replace("$ROOT", str(ROOT))


def conversion_deck(title, inputs, header_lines, trim_sign=0, trim_code=0):
    """A deck converting each input once, in order, and printing one 'result' line per conversion."""
    points = [f"0 {inputs[0]:.6f}"]
    for index, level in enumerate(inputs[1:]):
        step = FIRST_SAMPLE_NS + index * PERIOD_NS + STEP_AFTER_NS
        points.append(f"{step}n {inputs[index]:.6f} {step + 1}n {level:.6f}")
    read_times = [FIRST_SAMPLE_NS + index * PERIOD_NS + READ_AFTER_NS for index in range(len(inputs))]
    stop = read_times[-1] + 10

    lines = [f"sar10 {title}", *header_lines, "", CORE_INSTANCE,
        source_text("spice/sar10_core.spice"),
        source_text("bench/fixture.spice"),
        source_text("bench/ctrl_xspice.spice"),
        f".param trim_code={trim_code} trim_sign={trim_sign}",
        "Vin vin_src 0 pwl(" + " ".join(points) + ")",
        "",
        ".control",
        "* keep the analog trtol of 7 under the d_cosim instance (doc/notes/whole-converter-run-time.md)",
        "set xtrtol=7",
        "save v(vdda) v(valid) v(xcore.top) v(xcore.ref) "
        + " ".join(f"v(data{bit})" for bit in range(10)),
        f"tran 2n {stop}n",
        "let half = v(vdda)[0]/2",
        "let code = " + " + ".join(f"(v(data{bit}) gt half)*{1 << bit}" for bit in range(10)),
        "let difference = v(xcore.top) - v(xcore.ref)",
        f"meas tran msb_difference find difference at={FIRST_SAMPLE_NS + 45}n",
        "let msb_difference_mv = msb_difference*1000",
        'echo "msb_difference $&msb_difference_mv"',
    ]
    for index, at in enumerate(read_times):
        lines += [
            f"meas tran code_now find code at={at}n",
            # the measure interpolates between time points; a code is a whole number
            "let code_now = floor(code_now + 0.5)",
            f"meas tran valid_now find v(valid) at={at}n",
            f'echo "result {index} $&code_now $&valid_now $&half"',
            f'echo "code_{index + 1} = $&code_now"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def signoff_includes(setup):
    return [f".include {setup['header']}", f".include {setup['netlist']}"]


def run_ngspice(setup, name, text):
    folder = setup["folder"]
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True
    )
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}); see {name}.log")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"ngspice reported an error on {deck}: {line.strip()}")
    return result.stdout


def parse_results(output, count):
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
    missing = [index for index in range(count) if index not in codes]
    if missing:
        raise BenchError(f"no result printed for conversion(s) {missing}")
    return [codes[index] for index in range(count)]


def parse_value(output, key):
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == key:
            return float(fields[1])
    raise BenchError(f"no {key} line in the ngspice output")


def comparator_offset_mv(setup):
    deck = (ROOT / "bench/comparator_offset.spice").read_text().splitlines()
    text = "\n".join(
        ["sar10 comparator offset, same seed", *signoff_includes(setup)] + deck[1:]
    )
    output = run_ngspice(setup, "comparator_offset", text)
    match = re.search(r"^offset_mv\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise BenchError("the comparator offset run printed no offset_mv")
    return float(match.group(1))


def production_trim(setup, figures):
    """One conversion at trim code zero, then the trim code from tools/trim.py."""
    vref = setup["vref"]
    vin = (TRIM_CODE_CENTRE + 0.5) * vref / CODES
    output = run_ngspice(setup, "trim_zero", conversion_deck("conversion at trim code zero", [vin], signoff_includes(setup)))
    (code,) = parse_results(output, 1)

    offset = trim.offset_lsb([(vin, [code])], vref)
    sign, steps = trim.trim_code(offset)

    # gain from the input to the comparator, from the MSB trial of the same run
    gain = parse_value(output, "msb_difference") / 1000 / (vref / 2 - vin)
    lsb_at_comparator_mv = gain * vref / CODES * 1000

    figures["offset_before_lsb"] = offset
    figures["converter_offset_mv"] = -offset * lsb_at_comparator_mv
    figures["lsb_at_comparator_mv"] = lsb_at_comparator_mv
    figures["trim_sign"] = sign
    figures["trim_code"] = steps
    return sign, steps


def trim_figures(setup):
    figures = {"comparator_offset_mv": comparator_offset_mv(setup)}
    sign, steps = production_trim(setup, figures)
    figures["offset_tracking_mv"] = abs(figures["converter_offset_mv"] - figures["comparator_offset_mv"])

    vref = setup["vref"]
    inputs = [(TRIM_CODE_CENTRE + 0.5 + shift) * vref / CODES for shift in CHECK_OFFSETS_LSB]
    output = run_ngspice(
        setup, "trimmed", conversion_deck("conversions after trim", inputs, signoff_includes(setup), sign, steps)
    )
    codes = parse_results(output, len(inputs))
    after = trim.offset_lsb([(vin, [code]) for vin, code in zip(inputs, codes)], vref)
    figures["offset_after_lsb"] = after
    figures["offset_after_abs_lsb"] = abs(after)
    return figures


def dc_trimmed_figures(setup):
    figures = {}
    sign, steps = production_trim(setup, figures)

    vref = setup["vref"]
    inputs = alternate(DC_INPUTS)
    output = run_ngspice(
        setup, "dc_trimmed", conversion_deck("16 DC inputs after trim", inputs, signoff_includes(setup), sign, steps)
    )
    codes = parse_results(output, len(inputs))
    errors = [abs(code - trim.ideal_code(vin, vref)) for vin, code in zip(inputs, codes)]
    figures["error_max_lsb"] = max(errors)
    return figures


def main(argv):
    benches = {"trim": trim_figures, "dc_trimmed": dc_trimmed_figures}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: trim_bench.py {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[1]](environment())
    except (BenchError, trim.TesterDataError, OSError) as error:
        print(f"trim_bench.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
