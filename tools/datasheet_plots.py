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
import matplotlib.ticker  # noqa: E402

import spectrum  # noqa: E402

CODES = 1024
CORNERS = ["tt_1p20V_25C", "ss_1p08V_m20C", "ff_1p32V_85C"]
SAMPLE_RATE_HZ = 10e6 / 12
DPI = 80

# limits drawn on the plots
DNL_LIMIT_LSB = 0.5
INL_LIMIT_LSB = 1.0
OFFSET_LIMIT_LSB = 1.0
OFFSET_STRETCH_LSB = 0.5
HALF_LSB_MV = 0.42
DECISION_LIMIT_NS = 20
DECISION_BUDGET_NS = 10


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
    # the footer is 9 pt, which stays legible at the 560 px the plots are drawn at
    footer_height = 16 / (figure.get_figheight() * DPI)
    figure.text(0.99, 0.004, run, ha="right", va="bottom", fontsize=9, color="0.25")
    figure.tight_layout(rect=(0, footer_height, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def sample_number(folder):
    return int(folder.name.rsplit("_", 1)[1])


def linearity(spec, out, run):
    samples = sorted(spec.glob("model_linearity/tt_1p20V_25C_sample_*"), key=sample_number)
    if not samples:
        raise PlotError(f"no model_linearity runs in {spec}")

    seeds, dnl_curves, inl_curves, dnl_worst, inl_worst = [], [], [], [], []
    for folder in samples:
        rows = read_csv(folder / "linearity.csv")
        if [int(row["code"]) for row in rows] != list(range(1, CODES)):
            raise PlotError(f"{folder / 'linearity.csv'} does not hold codes 1 to {CODES - 1}")
        # the top code has no upper transition, so it has no width
        dnl = [float(row["dnl_lsb"]) for row in rows[:-1]]
        inl = [float(row["inl_lsb"]) for row in rows]
        if not all(math.isfinite(value) for value in dnl + inl):
            raise PlotError(f"{folder / 'linearity.csv'} holds a DNL or INL that is not a number")
        dnl_curves.append(dnl)
        inl_curves.append(inl)

        values = figures_of(folder / "command.log")
        if "dnl_max_lsb" not in values or "inl_max_lsb" not in values:
            raise PlotError(f"{folder / 'command.log'} gives no dnl_max_lsb or inl_max_lsb")
        seeds.append(sample_number(folder))
        dnl_worst.append(values["dnl_max_lsb"])
        inl_worst.append(values["inl_max_lsb"])

    figure, axes = plt.subplots(3, 1, figsize=(7, 7.2), gridspec_kw={"height_ratios": [1, 1, 1.2]})
    per_code = list(zip(*dnl_curves))
    axes[0].fill_between(range(1, CODES - 1), [min(values) for values in per_code],
                         [max(values) for values in per_code], step="mid", lw=0, color="C0")
    axes[0].set_ylabel("DNL (LSB)")
    per_code = list(zip(*inl_curves))
    axes[1].fill_between(range(1, CODES), [min(values) for values in per_code],
                         [max(values) for values in per_code], step="mid", lw=0, color="C0")
    axes[1].set_ylabel("INL (LSB)")
    for axis in axes[:2]:
        axis.set_xlim(0, CODES)
        axis.set_xlabel("code")
    axes[0].set_title(f"Model, tt_1p20V_25C, noise off: range over {len(samples)} kit mismatch seeds at each code",
                      fontsize=9)
    axes[2].set_title("Each seed's largest DNL and INL against row 4", fontsize=9)

    axes[2].plot(seeds, dnl_worst, "o", ms=2.5, label="DNL")
    axes[2].plot(seeds, inl_worst, "s", ms=2.5, label="INL")
    axes[2].axhline(DNL_LIMIT_LSB, color="C0", ls="--", lw=0.8, label=f"DNL limit, {DNL_LIMIT_LSB} LSB")
    axes[2].axhline(INL_LIMIT_LSB, color="C1", ls="--", lw=0.8, label=f"INL limit, {INL_LIMIT_LSB:.0f} LSB")
    axes[2].set_ylim(0, 1.1 * INL_LIMIT_LSB)
    axes[2].set_xlabel("mismatch seed")
    axes[2].set_ylabel("largest magnitude (LSB)")
    axes[2].legend(fontsize=7, ncol=4, loc="upper center", bbox_to_anchor=(0.5, -0.28), frameon=False,
                   markerscale=2)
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
    figure, axis = plt.subplots(figsize=(7, 4.0))
    missing = []
    for shift, corner in enumerate(CORNERS):
        samples = sorted(spec.glob(f"trim/{corner}_sample_*"), key=sample_number)
        if not samples:
            raise PlotError(f"no trim runs at {corner} in {spec}")
        seeds, before, after = [], [], []
        for folder in samples:
            values = figures_of(folder / "command.log")
            # a seed whose run failed has no figure; it is named on the plot, never dropped quietly
            if "offset_before_lsb" not in values or "offset_after_lsb" not in values:
                missing.append(folder.name)
                continue
            seeds.append(sample_number(folder) + (shift - 1) * 0.2)
            before.append(values["offset_before_lsb"])
            after.append(values["offset_after_lsb"])
        colour = f"C{shift}"
        axis.plot(seeds, before, "o", ms=3.5, mfc="none", color=colour, label=f"before trim, {corner}")
        axis.plot(seeds, after, "s", ms=3, color=colour, label=f"after trim, {corner}")
    axis.axhspan(-OFFSET_LIMIT_LSB, OFFSET_LIMIT_LSB, color="0.9", zorder=0,
                 label=f"limit after trim, {OFFSET_LIMIT_LSB:.0f} LSB")
    for sign in (1, -1):
        axis.axhline(sign * OFFSET_STRETCH_LSB, color="0.4", ls="--", lw=0.7, zorder=1,
                     label=f"stretch limit, {OFFSET_STRETCH_LSB} LSB" if sign > 0 else None)
    axis.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("offset (LSB)")
    title = "Transistors, extracted array reduced to its ports: offset before and after the production trim"
    if missing:
        print(f"datasheet_plots.py: no trim figures in {', '.join(missing)}", file=sys.stderr)
        title += f"\n(no figure from {', '.join(missing)})"
    axis.set_title(title, fontsize=9)

    # below the axes, so that no seed is hidden whatever its offset
    axis.legend(fontsize=7, ncol=4, loc="upper center", bbox_to_anchor=(0.5, -0.17), frameon=False)
    axis.grid(True, lw=0.3)
    save(figure, out / "trim_offsets.png", run)


def decision_time(sweep, out, run):
    rows = read_csv(sweep / "values.csv")
    figure, axis = plt.subplots(figsize=(7, 3.7))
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
    axis.axvline(HALF_LSB_MV, color="0.5", lw=0.7, ls="--")
    axis.annotate(f"{HALF_LSB_MV} mV, half an LSB\nat the comparator (row 6)", (HALF_LSB_MV, 0.5),
                  xycoords=("data", "axes fraction"), xytext=(4, 0), textcoords="offset points",
                  fontsize=7, color="0.3", va="center")
    axis.axhline(DECISION_LIMIT_NS, color="tab:red", lw=0.9)
    axis.annotate(f"row 6 limit, {DECISION_LIMIT_NS} ns", (1, DECISION_LIMIT_NS), xycoords=("axes fraction", "data"),
                  xytext=(-4, -3), textcoords="offset points", ha="right", va="top", fontsize=7, color="tab:red")
    axis.axhline(DECISION_BUDGET_NS, color="0.5", lw=0.7, ls=":")
    axis.annotate(f"budget at ss, {DECISION_BUDGET_NS} ns", (1, DECISION_BUDGET_NS), xycoords=("axes fraction", "data"),
                  xytext=(-4, -3), textcoords="offset points", ha="right", va="top", fontsize=7, color="0.3")
    axis.set_ylim(0, DECISION_LIMIT_NS * 1.1)
    axis.set_xlabel("overdrive at the comparator (mV)")
    axis.set_ylabel("clock edge to cmp (ns)")
    axis.set_title("Schematic comparator with its load: decision time against overdrive", fontsize=9)
    axis.legend(fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.2), frameon=False)
    axis.grid(True, lw=0.3, which="both")
    save(figure, out / "decision_time.png", f"overdrive sweep of comparator_delay by make datasheet-plots, {run}")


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
