#!/usr/bin/env python3
"""CPU of each bench of a signoff run, from the times its runs printed."""

import json
import re
import sys
from pathlib import Path

COMMAND_CPU = re.compile(r"^cpu_seconds\s*=\s*(\S+)\s*$", re.MULTILINE)
DECK_ELAPSED = re.compile(r"^Total elapsed time \(seconds\)\s*=\s*(\S+)\s*$", re.MULTILINE)

# signoff's own checks, whose seconds report.json gives
CHECKS = ("drc", "lvs", "pex")


class TableError(ValueError):
    pass


def run_seconds(folder):
    """Seconds of one run: a command bench's cpu_seconds, or a deck's last rusage line."""
    for name, pattern in (("command.log", COMMAND_CPU), ("run.log", DECK_ELAPSED)):
        log = folder / name
        if log.is_file():
            found = pattern.findall(log.read_text(errors="replace"))
            if not found:
                raise TableError(f"{log} gives no run time")
            try:
                return float(found[-1])
            except ValueError:
                raise TableError(f"{log} gives a run time that is not a number: {found[-1]!r}") from None
    raise TableError(f"{folder} holds neither command.log nor run.log")


def bench_seconds(run):
    """{bench: (runs, seconds)} over every corner and sample of run/spec."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise TableError(f"{spec} is missing; run signoff first")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TableError(f"{bench} holds no run")
        table[bench.name] = (len(runs), sum(run_seconds(folder) for folder in runs))
    return table


def check_seconds(run):
    """{check: seconds} of signoff's own drawn-layout checks, from report.json."""
    report = Path(run) / "report.json"
    try:
        checks = json.loads(report.read_text())["checks"]
    except (OSError, ValueError, KeyError) as error:
        raise TableError(f"{report}: {error}") from None
    return {name: float(checks[name]["seconds"]) for name in CHECKS if name in checks}


def table_text(runs):
    rows = ["| run | bench or check | runs | CPU-minutes |", "|---|---|---|---|"]
    total = 0.0
    for run in runs:
        name = Path(run).name
        for bench, (count, seconds) in bench_seconds(run).items():
            rows.append(f"| {name} | {bench} | {count} | {seconds / 60:.1f} |")
            total += seconds
        for check, seconds in check_seconds(run).items():
            rows.append(f"| {name} | {check} (signoff, wall) | 1 | {seconds / 60:.1f} |")
            total += seconds
    rows.append(f"| all | | | {total / 60:.1f} |")
    return "\n".join(rows) + "\n"


def main(argv):
    if len(argv) < 2:
        print("usage: cpu_table.py SIGNOFF_RUN_FOLDER...", file=sys.stderr)
        return 2
    try:
        print(table_text(argv[1:]), end="")
    except TableError as error:
        print(f"cpu_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
