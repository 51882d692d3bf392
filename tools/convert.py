#!/usr/bin/env python3
"""Convert DC inputs on the transistor-level converter at the typical corner and print the codes."""

import re
import subprocess
import sys
import time
import tomllib

from simulation import ROOT
from trim import ideal_code

CORNER = "tt_1p20V_25C"
VREF = 1.0
MOST_INPUTS = 8
USAGE = f"usage: convert.py VIN [VIN ...]   (1 to {MOST_INPUTS} input voltages, 0 to {VREF} V)"
CODE_LINE = re.compile(r"^code_(\d+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def checked_inputs(values):
    inputs = []
    for text in values:
        try:
            level = float(text)
        except ValueError:
            raise SystemExit(f"convert.py: input {text!r} is not a voltage") from None
        if not 0 <= level <= VREF:
            raise SystemExit(f"convert.py: input {level} V is outside the 0 to {VREF} V input range")
        inputs.append(level)
    if not 1 <= len(inputs) <= MOST_INPUTS:
        raise SystemExit(f"convert.py: give 1 to {MOST_INPUTS} input voltages")
    return inputs


def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return '"' + str(value) + '"'


def write_configuration(folder, inputs):
    """A configuration with the project's cells, their layouts and simulator options, and one bench."""
    project = tomllib.loads((ROOT / "signoff/sar10.toml").read_text())
    lines = ['include = "signoff/sar10.limits.toml"', 'name = "sar10_convert"']
    for table in ("library", "spice"):
        lines.append(f"[{table}]")
        lines += [f"{key} = {toml_value(value)}" for key, value in project[table].items()]
    for cell in project.get("cell", []):
        lines.append("[[cell]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in cell.items()]
    command = "python3 tools/reduction_bench.py convert " + " ".join(f"{level:.6g}" for level in inputs)
    lines += ["[[bench]]", 'name = "convert_inputs"', f'command = "{command}"',
              f"cell = {toml_value(project['library']['cells'])}"]
    configuration = folder / "convert.toml"
    configuration.write_text("\n".join(lines) + "\n")
    return configuration


def arguments(argv):
    """The input voltages; every argument is one, so -0.5 is an input out of range, not an option."""
    if argv in (["-h"], ["--help"]):
        print(__doc__ + "\n" + USAGE)
        raise SystemExit(0)
    return checked_inputs(argv)


def landed_codes(folder):
    """Codes printed so far in the bench's streamed log under folder, by conversion number."""
    codes = {}
    for log in folder.glob("**/command.log"):
        codes.update((int(number), float(code)) for number, code in CODE_LINE.findall(log.read_text()))
    return codes


def main(argv=None):
    inputs = arguments(sys.argv[1:] if argv is None else argv)

    folder = ROOT / "build/convert"
    folder.mkdir(parents=True, exist_ok=True)
    configuration = write_configuration(folder, inputs)
    runs = folder / "run"
    print(f"convert.py: extracting the array, then converting {len(inputs)} input(s) at {CORNER}, "
          "about 10 s of CPU a conversion", flush=True)
    print(f"{'vin (V)':>9} {'code':>5} {'ideal':>5}", flush=True)

    process = subprocess.Popen(
        ["signoff", "sim", str(configuration.relative_to(ROOT)), "convert_inputs", "--corner", CORNER,
         "--out", str(runs.relative_to(ROOT))],
        cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    shown = 0
    while True:
        finished = process.poll() is not None
        codes = landed_codes(runs)
        while shown < len(inputs) and shown + 1 in codes:
            level = inputs[shown]
            print(f"{level:9.4f} {int(codes[shown + 1]):5d} {ideal_code(level, VREF):5d}", flush=True)
            shown += 1
        if finished:
            break
        time.sleep(1)

    transcript = process.stdout.read()
    if process.returncode != 0 or shown != len(inputs):
        print(transcript, file=sys.stderr)
        print(f"convert.py: the simulation gave {shown} of {len(inputs)} codes; logs in {runs}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
