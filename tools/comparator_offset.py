#!/usr/bin/env python3
"""The comparator_offset bench: the comparator alone, its inputs loaded as the array loads them."""

import re
import sys

import array_reduction
import run_log
import simulation

DECK = "bench/comparator_offset.spice"


def input_load_pf(setup):
    """The extracted array's C(top) at the corner, with no mismatch draw."""
    ports, matrix = array_reduction.nominal_port_matrix(setup)
    top = ports.index("top")
    return matrix[top, top] / 1e3


def offset_mv(setup, load_pf=None):
    """The comparator-alone offset at this seed, each input loaded with the array's C(top)."""
    if load_pf is None:
        load_pf = input_load_pf(setup)
    deck = simulation.source_text(DECK).splitlines()
    text = "\n".join(["sar10 comparator offset", *simulation.signoff_includes(setup)] + deck[1:])
    text, count = re.subn(r"^\.param c_top=\S+$", f".param c_top={load_pf:.6g}p", text, flags=re.MULTILINE)
    if count != 1:
        raise simulation.BenchError(f"{DECK} has no .param c_top line to set")
    output = simulation.run_ngspice(setup, "comparator_offset", text)
    match = re.search(r"^offset_mv\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise simulation.BenchError("the comparator offset run printed no offset_mv")
    return float(match.group(1))


def offset_figures(setup):
    load = input_load_pf(setup)
    return {"offset_mv": offset_mv(setup, load), "input_load_pf": load}


def main(argv):
    return run_log.bench_main(argv, {"offset": offset_figures},
                              (array_reduction.ReductionError, simulation.BenchError, OSError),
                              simulation.environment)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
