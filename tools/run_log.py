"""Entry point shared by the post scripts that read a bench's run log and print its figures."""

import math
import os
import resource
import sys


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def cpu_seconds():
    """User and system time of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu():
    """The run's CPU, for the README's table of where the sign-off's time goes (tools/cpu_table.py)."""
    print(f"cpu_seconds = {cpu_seconds():.1f}")


def bench_main(argv, benches, errors, environment):
    """Run the command bench that argv names on signoff's environment and print its figures."""
    script = os.path.basename(argv[0])
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: {script} {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[1]](environment())
    except errors as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in figures.values()):
        print(f"{script}: a figure is not a number", file=sys.stderr)
        return 1
    print_figures(figures)
    print_cpu()
    return 0


def post_main(argv, analyse_text, errors):
    """Read the log named in argv, or run.log in $SIGNOFF_DIR, and print the figures of analyse_text."""
    script = os.path.basename(argv[0])
    if len(argv) > 2:
        print(f"usage: {script} [RUN_LOG]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        print(f"{script}: give a run log or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        with open(path) as log:
            figures = analyse_text(log.read())
    except (OSError, errors) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
