#!/usr/bin/env python3
"""Convert DC inputs on the transistor-level converter at the typical corner and print the codes."""

import argparse
import re
import subprocess
import sys
import tomllib

from simulation import ROOT
from trim import ideal_code

CORNER = "tt_1p20V_25C"
VREF = 1.0
MOST_INPUTS = 8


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vin", nargs="+", help="input voltages, 0 to 1 V")
    args = parser.parse_args(argv)
    inputs = checked_inputs(args.vin)

    folder = ROOT / "build/convert"
    folder.mkdir(parents=True, exist_ok=True)
    configuration = write_configuration(folder, inputs)
    print(f"convert.py: extracting the array and converting {len(inputs)} input(s) at {CORNER}, "
          "about 10 s of CPU a conversion", flush=True)

    result = subprocess.run(
        ["signoff", "sim", str(configuration.relative_to(ROOT)), "convert_inputs", "--corner", CORNER],
        cwd=ROOT, capture_output=True, text=True,
    )
    codes = {int(k): float(v) for k, v in re.findall(r"\bcode_(\d+)=([-+0-9.eE]+)", result.stdout)}
    if result.returncode != 0 or len(codes) != len(inputs):
        print(result.stdout + result.stderr, file=sys.stderr)
        print("convert.py: the simulation gave no code for every input", file=sys.stderr)
        return 1

    print(f"{'vin (V)':>9} {'code':>5} {'ideal':>5}")
    for index, level in enumerate(inputs, 1):
        print(f"{level:9.4f} {int(codes[index]):5d} {ideal_code(level, VREF):5d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
