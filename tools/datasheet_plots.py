#!/usr/bin/env python3
"""Plots of the datasheet from the runs of a sign-off folder and the comparator's overdrive sweep."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import spectrum  # noqa: E402

CODES = 1024
CORNERS = ["tt_1p20V_25C", "ss_1p08V_m20C", "ff_1p32V_85C"]
SAMPLE_RATE_HZ = 10e6 / 12


class PlotError(RuntimeError):
    pass


def read_csv(path):
    try:
        with open(path, newline="") as source:
            return list(csv.DictReader(source))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def figures_of(log):
    """name = number lines of a command log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {log}: {error.strerror}") from None
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def save(figure, path, run):
    figure.text(0.99, 0.005, run, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, dpi=80)
    plt.close(figure)


def linearity(spec, out, run):
    rows = read_csv(spec / "model_linearity/tt_1p20V_25C_sample_1/linearity.csv")
    codes = [int(row["code"]) for row in rows]
    levels = [float(row["transition_v"]) for row in rows]
    dnl = [float(row["dnl_lsb"]) for row in rows]
    inl = [float(row["inl_lsb"]) for row in rows]
    vref = 1.0

    figure, axes = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True)
    axes[0].plot(codes, [level * CODES / vref - code for code, level in zip(codes, levels)], lw=0.7)
    axes[0].set_ylabel("transition error (LSB)")
    axes[1].plot(codes, dnl, lw=0.7)
    axes[1].set_ylabel("DNL (LSB)")
    axes[2].plot(codes, inl, lw=0.7)
    axes[2].set_ylabel("INL (LSB)")
    axes[2].set_xlabel("code")
    axes[0].set_title("Model, kit capacitor mismatch, seed 1, tt_1p20V_25C, noise off", fontsize=9)
    for axis in axes:
        axis.grid(True, lw=0.3)
    save(figure, out / "model_linearity.png", run)


def sine_spectrum(spec, out, run):
    rows = read_csv(spec / "model_dynamic/tt_1p20V_25C/sine.csv")
    codes = [int(row["code"]) for row in rows]
    powers = spectrum.power_bins(codes)
    full_scale = (CODES / 2) ** 2 / 2
    frequencies = [k * SAMPLE_RATE_HZ / len(codes) / 1e3 for k in range(len(powers))]
    levels = [10 * math.log10(max(power, 1e-20) / full_scale) for power in powers]
    figures = spectrum.analyse(codes, 23)

    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.plot(frequencies[1:], levels[1:], lw=0.7)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-130, 5)
    axis.set_title(f"Model, 18.717 kHz at -0.5 dBFS, 1024 points, tt_1p20V_25C: "
                   f"SINAD {figures['sinad_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
    axis.grid(True, lw=0.3)
    save(figure, out / "model_spectrum.png", run)


def trim_offsets(spec, out, run):
    figure, axis = plt.subplots(figsize=(7, 3.6))
    missing = []
    for shift, corner in enumerate(CORNERS):
        samples = sorted(spec.glob(f"trim/{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if not samples:
            raise PlotError(f"no trim runs at {corner} in {spec}")
        seeds, before, after = [], [], []
        for folder in samples:
            values = figures_of(folder / "command.log")
            # a seed whose run failed has no figure; it is named on the plot, never dropped quietly
            if "offset_before_lsb" not in values or "offset_after_lsb" not in values:
                missing.append(folder.name)
                continue
            seeds.append(int(folder.name.rsplit("_", 1)[1]) + (shift - 1) * 0.2)
            before.append(values["offset_before_lsb"])
            after.append(values["offset_after_lsb"])
        axis.plot(seeds, before, "o", ms=3, label=f"before trim, {corner}")
        axis.plot(seeds, after, "s", ms=3, label=f"after trim, {corner}")
    axis.axhspan(-1, 1, color="0.9", zorder=0)
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("offset (LSB)")
    title = "Transistors, extracted array reduced to its ports: offset before and after the production trim"
    if missing:
        print(f"datasheet_plots.py: no trim figures in {', '.join(missing)}", file=sys.stderr)
        title += f"\n(no figure from {', '.join(missing)})"
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=6, ncol=3)
    axis.grid(True, lw=0.3)
    save(figure, out / "trim_offsets.png", run)


def decision_time(sweep, out, run):
    rows = read_csv(sweep / "values.csv")
    figure, axis = plt.subplots(figsize=(7, 3.4))
    for corner in CORNERS:
        points = []
        for row in rows:
            match = re.fullmatch(rf"{corner} overdrive=(\S+)m", row["where"])
            if row["row"] == "decision_time" and match:
                points.append((float(match.group(1)), float(row["value"])))
        if not points:
            raise PlotError(f"no decision times at {corner} in {sweep}")
        points.sort()
        axis.semilogx([p[0] for p in points], [p[1] for p in points], "o-", ms=3, label=corner)
    axis.axvline(0.42, color="0.5", lw=0.5)
    axis.set_xlabel("overdrive at the comparator (mV)")
    axis.set_ylabel("clock edge to cmp (ns)")
    axis.set_title("Schematic comparator with its load: decision time against overdrive", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, lw=0.3, which="both")
    save(figure, out / "decision_time.png", run)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="spec folder of a signoff run (build/signoff/sar10/spec)")
    parser.add_argument("sweep", type=Path, help="spec folder of the comparator_delay overdrive sweep")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--run", required=True, help="the run that made the figures, printed on each plot")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        linearity(args.spec, args.out, args.run)
        sine_spectrum(args.spec, args.out, args.run)
        trim_offsets(args.spec, args.out, args.run)
        decision_time(args.sweep, args.out, args.run)
    except (PlotError, KeyError, ValueError, spectrum.SpectrumError) as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
