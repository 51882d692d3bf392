#!/usr/bin/env python3
"""Whole-converter decks on the reduced array, and the array_reduction bench that checks it."""

import math
import os
import sys
from pathlib import Path

import array_reduction
import run_log
import simulation
import trim_bench

ALONE_ARRAY = "xarray"
FREQUENCY_HZ = 1e6
CODES = 1024

# one device of each kind that draws mismatch ahead of the array in the core
DRAW_PROBES = [
    "@n.xcore.xcmp.xmin_a.nsg13_lv_pmos[delvto]",
    "@n.xcore.xb8.xsn.nsg13_lv_nmos[delvto]",
    "@n.xcore.xtrim3.xsp.nsg13_lv_pmos[delvto]",
]

# conversions on both arrays at tt: the centres of codes 307 and 716
CHECK_CODES = (307, 716)
TYPICAL = "tt_1p20V_25C"


def lsb_from_matrix(ports, matrix, vref):
    """One LSB at the comparator in volts: the share of the top plate's capacitance that the bit
    and dummy plates hold, times vref over 1024. The trim plates and the ring are left out."""
    try:
        top = ports.index("top")
        plates = [ports.index(plate) for plate in [f"b{bit}" for bit in range(10)] + ["bd"]]
    except ValueError as error:
        raise simulation.BenchError(f"the port matrix lacks a port: {error}") from None
    array = -sum(matrix[top][plate] for plate in plates)
    total = matrix[top][top]
    if not 0 < array < total:
        raise simulation.BenchError(f"the bit plates hold {array:g} of the top plate's {total:g}")
    return array / total * vref / CODES


def comparator_lsb(setup):
    ports, matrix = array_reduction.nominal_port_matrix(setup)
    return lsb_from_matrix(ports, matrix, setup["vref"])


def run_deck(setup, path):
    """A bench deck on the reduced array, its ngspice output printed for signoff to read.

    A deck with a .param comparator_lsb line gets the LSB at the comparator of this corner.
    """
    deck = simulation.bench_deck(setup, path, {"comparator_lsb": f".param comparator_lsb={comparator_lsb(setup):.6g}"})
    name = Path(path).stem
    deck, reduced = array_reduction.reduced_deck(setup, deck, simulation.CORE_ARRAY, name)
    return simulation.run_ngspice(reduced, name, deck)


def convert(setup, inputs):
    """One conversion of each DC input in turn at trim code zero, on the reduced array.

    The run pauses after each conversion, so each code is printed as soon as it lands.
    """
    deck = trim_bench.conversion_deck("conversion of given inputs", inputs, simulation.signoff_includes(setup),
                                      pause_after=0)
    deck, reduced = array_reduction.reduced_deck(setup, deck, simulation.CORE_ARRAY, "convert_inputs")
    run = simulation.PausedRun(reduced, "convert_inputs", deck)
    try:
        output = run.read_until(trim_bench.PAUSE_MARK)
        print(output, end="", flush=True)
        for index in range(1, len(inputs)):
            commands = ["delete all"]
            if index < len(inputs) - 1:
                commands.append(f"stop when time > {trim_bench.read_time_ns(index) + 10}n")
            commands += ["resume", *trim_bench.result_lines([index])]
            print(run.send(commands, "conversion read"), end="", flush=True)
    finally:
        run.close()


def ac_deck(setup, ports):
    """The extracted array alone, every port held by a source, each driven in turn at 1 MHz."""
    lines = ["sar10 array port matrix by .ac", *simulation.signoff_includes(setup), "",
             f"X{ALONE_ARRAY[1:]} {' '.join(ports)} {array_reduction.ARRAY}"]
    lines += [f"Vport_{port} {port} 0 dc 0 ac 0" for port in ports]
    lines += [".control", f"foreach port {' '.join(ports)}", "  alter vport_$port acmag = 1",
              f"  ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"]
    # the current into a port from its source, over j w, is its row of the nodal matrix
    for port in ports:
        lines += [f"  let femtofarads = -imag(vport_{port}#branch)/(2*pi*{FREQUENCY_HZ:g})*1e15",
                  f'  echo "port_matrix {port} $port $&femtofarads"']
    lines += ["  alter vport_$port acmag = 0", "  destroy all", "end", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_port_matrix(output, ports):
    index = {port: k for k, port in enumerate(ports)}
    matrix = [[math.nan] * len(ports) for _ in ports]
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "port_matrix":
            try:
                matrix[index[fields[1]]][index[fields[2]]] = float(fields[3])
            except (KeyError, ValueError):
                raise simulation.BenchError(f"garbled port_matrix line: {line!r}") from None
    if any(math.isnan(value) for row in matrix for value in row):
        raise simulation.BenchError("the .ac run left entries of the port matrix unread")
    return matrix


def relative_difference(reduced, measured):
    """Largest difference of an entry over the entry itself."""
    worst = 0.0
    for row_reduced, row_measured in zip(reduced, measured):
        for value, reference in zip(row_reduced, row_measured):
            if reference == 0:
                if value != 0:
                    return math.inf
                continue
            worst = max(worst, abs(value - reference) / abs(reference))
    return worst


def port_matrix_figures(setup):
    ports, _, _ = array_reduction.extracted_array(setup)
    deck = ac_deck(setup, ports)
    _, reduced = array_reduction.port_matrix(setup, deck, ALONE_ARRAY, "alone")
    measured = parse_port_matrix(simulation.run_ngspice(setup, "port_matrix_ac", deck), ports)
    top = ports.index("top")
    return {
        "matrix_error": relative_difference(reduced.tolist(), measured),
        "c_top_ff": reduced[top, top],
        "c_top_ac_ff": measured[top][top],
    }


def residues_deck(setup):
    inputs = [(code + 0.5) * setup["vref"] / CODES for code in CHECK_CODES]
    deck = trim_bench.conversion_deck("conversions on the extracted and the reduced array", inputs,
                                      simulation.signoff_includes(setup))
    lines = []
    for index in range(len(inputs)):
        for bit in range(10):
            at = trim_bench.FIRST_SAMPLE_NS + index * trim_bench.PERIOD_NS + 45 + 100 * (9 - bit)
            lines += [f"meas tran residue_now find difference at={at}n",
                      f'echo "residue {index} {bit} $&residue_now"']
    return deck.replace(".endc", "\n".join(lines) + "\n.endc")


def parse_residues(output):
    residues = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "residue":
            residues[(int(fields[1]), int(fields[2]))] = float(fields[3])
    if len(residues) != 10 * len(CHECK_CODES):
        raise simulation.BenchError(f"{len(residues)} residues printed, not {10 * len(CHECK_CODES)}")
    return residues


# The extracted array's 1,088 cap_cmim inner nodes on the top plate each carry rshunt. At the
# configuration's 5e11 ohm its top plate sat 0.54 LSB below the reduced array's by bit 0 and code
# 716.5 read 717, at 1e13 ohm 0.30 LSB. Both check conversions run at the higher shunt, which the
# typical corner's operating point takes.
CHECK_RSHUNT = ".option rshunt=1e13"


def conversion_figures(setup):
    """One conversion of each check input on the extracted array and on the reduced one."""
    deck = residues_deck(setup).replace("\n.control", f"\n{CHECK_RSHUNT}\n.control", 1)
    extracted = simulation.run_ngspice(setup, "conversions_extracted", deck)
    deck, reduced = array_reduction.reduced_deck(setup, deck, simulation.CORE_ARRAY, "conversions")
    reduced_output = simulation.run_ngspice(reduced, "conversions_reduced", deck)

    indices = range(len(CHECK_CODES))
    codes_extracted = trim_bench.parse_results(extracted, indices)
    codes_reduced = trim_bench.parse_results(reduced_output, indices)
    lsb_at_comparator = comparator_lsb(setup)

    figures = {"code_difference": max(abs(a - b) for a, b in zip(codes_extracted, codes_reduced))}
    for index, code in enumerate(CHECK_CODES):
        figures[f"code_{code}_extracted"] = codes_extracted[index]
        figures[f"code_{code}_reduced"] = codes_reduced[index]
    first, second = parse_residues(extracted), parse_residues(reduced_output)
    msb = 0.0
    for index, code in enumerate(CHECK_CODES):
        for bit in range(9, -1, -1):
            difference = (first[(index, bit)] - second[(index, bit)]) / lsb_at_comparator
            figures[f"residue_{code}_b{bit}_lsb"] = difference
            if bit == 9:
                msb = max(msb, abs(difference))
    figures["msb_residue_difference_lsb"] = msb
    return figures


def draw_figures(setup):
    """The same MOSFET draws in the converter with the extracted and with the reduced array."""
    deck = residues_deck(setup)
    _, capacitors, _ = array_reduction.extracted_array(setup)
    devices = array_reduction.drawn_devices(capacitors)
    full = simulation.run_ngspice(setup, "draws_extracted", array_reduction.draw_deck(
        deck, simulation.CORE_ARRAY, devices, DRAW_PROBES))
    reduced_text, reduced = array_reduction.reduced_deck(setup, deck, simulation.CORE_ARRAY, "draws")
    short = simulation.run_ngspice(reduced, "draws_reduced", array_reduction.draw_deck(
        reduced_text, simulation.CORE_ARRAY, [], DRAW_PROBES))
    names = [probe.lower() for probe in DRAW_PROBES]
    one = array_reduction.printed(full, names)
    other = array_reduction.printed(short, names)
    figures = {"draw_difference_mv": max(abs(one[name] - other[name]) for name in names) * 1e3}
    for label, name in zip(("comparator", "switch_b8", "trim3"), names):
        figures[f"delvto_{label}_extracted_mv"] = one[name] * 1e3
        figures[f"delvto_{label}_reduced_mv"] = other[name] * 1e3
    return figures


def check(setup):
    figures = port_matrix_figures(setup)
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed:
        figures.update(draw_figures(setup))
    elif os.environ.get("SIGNOFF_CORNER") == TYPICAL:
        figures.update(conversion_figures(setup))
    return figures


def main(argv):
    try:
        if argv[1:2] == ["run"] and len(argv) == 3:
            print(run_deck(simulation.environment(), argv[2]))
        elif argv[1:2] == ["convert"] and len(argv) > 2:
            convert(simulation.environment(), [float(level) for level in argv[2:]])
        elif argv[1:] == ["check"]:
            run_log.print_figures(check(simulation.environment()))
        else:
            print("usage: reduction_bench.py {run BENCH_DECK | convert VIN... | check}", file=sys.stderr)
            return 2
        run_log.print_cpu()
        return 0
    except (array_reduction.ReductionError, simulation.BenchError, OSError, ValueError) as error:
        print(f"reduction_bench.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
