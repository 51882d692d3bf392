"""ngspice runs of the command benches, with signoff's models and cells."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CORE_INSTANCE = """Xcore vin vref vcm vdda vssa smp top_rst cmp_clk cmp dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar10_core
"""

# the capacitor array inside CORE_INSTANCE, which the benches reduce to its ports
CORE_ARRAY = "xcore.xarray"


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this through signoff") from None


def source_text(path):
    return (ROOT / path).read_text().replace("$ROOT", str(ROOT))


def signoff_includes(setup):
    return [f".include {setup['header']}", f".include {setup['netlist']}"]


def bench_deck(setup, path, parameters=None):
    """A deck of bench/ with signoff's models and cells, the core and the bench files inlined.

    parameters replaces the deck's .param line that starts with the same name.
    """
    lines = []
    for line in source_text(path).splitlines():
        fields = line.split()
        if line.startswith(".include ../spice/sar10_core.spice"):
            lines += signoff_includes(setup)
            lines.append(source_text("spice/sar10_core.spice"))
        elif line.startswith(".include "):
            lines.append(source_text("bench/" + fields[1]))
        elif parameters and line.startswith(".param ") and fields[1].split("=")[0] in parameters:
            lines.append(parameters[fields[1].split("=")[0]])
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def prepare_run(setup, name, text):
    folder = setup["folder"]
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    return deck, dict(os.environ, PDK="ihp-sg13g2")


def check_output(deck, output):
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"ngspice reported an error on {deck}: {line.strip()}")


def run_ngspice(setup, name, text):
    deck, env = prepare_run(setup, name, text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=deck.parent, env=env, capture_output=True, text=True
    )
    (deck.parent / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}); see {name}.log")
    check_output(deck, result.stdout + result.stderr)
    return result.stdout


class PausedRun:
    """One ngspice process in pipe mode: a deck that stops part way, then commands that resume it.

    The trim code is set between the conversion at trim zero and the checks in the same transient,
    so a seed pays for one parse, one operating point and one reset.
    """

    def __init__(self, setup, name, text):
        self.deck, env = prepare_run(setup, name, text)
        self.log = self.deck.parent / f"{name}.log"
        self.transcript = []
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.deck.name], cwd=self.deck.parent, env=env, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1,
        )

    def read_until(self, mark):
        lines = []
        for line in self.process.stdout:
            lines.append(line)
            if line.strip() == mark:
                break
        else:
            self.close()
            raise BenchError(f"ngspice stopped before printing {mark!r} on {self.deck}; see {self.log.name}")
        output = "".join(lines)
        self.transcript.append(output)
        check_output(self.deck, output)
        return output

    def send(self, commands, mark):
        self.process.stdin.write("\n".join([*commands, f'echo "{mark}"']) + "\n")
        self.process.stdin.flush()
        return self.read_until(mark)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        rest = self.process.stdout.read()
        self.transcript.append(rest)
        self.process.wait()
        self.log.write_text("".join(self.transcript))
        check_output(self.deck, rest)


def parse_value(output, key):
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == key:
            return float(fields[1])
    raise BenchError(f"no {key} line in the ngspice output")
