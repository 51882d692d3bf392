#!/usr/bin/env python3
"""sar10_ctrl through the stock ORFS flow on sg13g2_stdcell, then its slack and route violations."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import run_log

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "sar10_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATES = ("set_timing_derate -early 0.95", "set_timing_derate -late 1.05")
FLOW_CORES = 2
SECONDS_PER_NS = 1e-9


class FlowError(RuntimeError):
    pass


def parse_slack_report(text):
    """Worst setup and hold slack (ns) and antenna violations from the output of slack.tcl.

    A latch endpoint that borrows counts with the borrow it has left (the most it may borrow less
    the time it borrows) in place of OpenSTA's slack of zero.
    """
    if "sta_done" not in text:
        raise FlowError("the slack report did not finish")

    setup = {}
    hold = {}
    borrow_left = {}
    antenna_nets = None
    latch = None
    max_borrow = actual_borrow = None

    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue

        if fields[0] == "endpoint":
            if len(fields) != 4 or fields[1] not in ("setup", "hold"):
                raise FlowError(f"line {number}: garbled endpoint line: {line!r}")
            try:
                slack_ns = float(fields[3]) / SECONDS_PER_NS
            except ValueError:
                slack_ns = math.nan
            if not math.isfinite(slack_ns):
                raise FlowError(f"line {number}: slack is not a number: {line!r}")
            table = setup if fields[1] == "setup" else hold
            table[fields[2]] = min(slack_ns, table.get(fields[2], slack_ns))

        elif fields[0] == "latch_report":
            if len(fields) != 2 or latch is not None:
                raise FlowError(f"line {number}: garbled latch report: {line!r}")
            latch = fields[1]
            max_borrow = actual_borrow = None

        elif fields[0] == "latch_report_end":
            if latch is None:
                raise FlowError(f"line {number}: latch report ends before it begins")
            if (max_borrow is None) != (actual_borrow is None):
                raise FlowError(f"latch {latch}: its report gives only one borrow figure")
            if actual_borrow is not None and actual_borrow > 0:
                borrow_left[latch] = max_borrow - actual_borrow
            latch = None

        elif latch is not None and line.strip().startswith(("max time borrow", "actual time borrow")):
            try:
                value = float(fields[-1])
            except ValueError:
                raise FlowError(f"line {number}: borrow is not a number: {line!r}") from None
            if fields[0] == "max":
                max_borrow = value
            else:
                actual_borrow = value

        elif "ANT-0002" in line:
            match = re.search(r"Found (\d+) net violations", line)
            if not match:
                raise FlowError(f"line {number}: garbled antenna line: {line!r}")
            antenna_nets = int(match.group(1))

    if latch is not None:
        raise FlowError(f"latch {latch}: report never ends")
    if not setup or not hold:
        raise FlowError("the slack report holds no setup or no hold endpoint")
    if antenna_nets is None:
        raise FlowError("the slack report holds no antenna count")
    for pin, left in borrow_left.items():
        if pin not in setup:
            raise FlowError(f"latch {pin} has a borrow report but no setup endpoint")
        if setup[pin] >= 0:
            setup[pin] = left

    return {"setup_ns": min(setup.values()), "hold_ns": min(hold.values()),
            "antenna_nets": antenna_nets}


def count_route_violations(drc_report, route_log):
    """Violations left by the detailed router, from its DRC report, checked against its log."""
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the route log holds no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the route log ends with {counts[-1]} violations, "
                        f"its DRC report lists {listed}")
    return listed


def worst_over_corners(corner_figures):
    return {
        "setup_slack_ns": min(f["setup_ns"] for f in corner_figures.values()),
        "hold_slack_ns": min(f["hold_ns"] for f in corner_figures.values()),
        "antenna_nets": max(f["antenna_nets"] for f in corner_figures.values()),
    }


def run(command, log_path, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env,
                                stdin=subprocess.DEVNULL)
    text = log_path.read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-30:])
        raise FlowError(f"{' '.join(map(str, command[:2]))} failed ({result.returncode}), "
                        f"see {log_path}:\n{tail}")
    return text


def run_flow(flow_home, work):
    # A fresh folder each time, so that make never takes a stale result for a new one
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={FLOW_CORES}"], work / "flow.log")
    return work / "results" / PLATFORM / "sar10_ctrl" / "base"


def read_figures(flow_home, work, results):
    reports = work / "reports" / PLATFORM / "sar10_ctrl" / "base"
    logs = work / "logs" / PLATFORM / "sar10_ctrl" / "base"
    for path in (results / "6_final.odb", results / "6_final.spef",
                 reports / "5_route_drc.rpt", logs / "5_2_route.log"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    corner_figures = {}
    for corner, liberty in CORNERS.items():
        env = dict(os.environ,
                   SAR10_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
                   SAR10_ODB=str(results / "6_final.odb"),
                   SAR10_SPEF=str(results / "6_final.spef"),
                   SAR10_SDC=str(DESIGN / "constraint.sdc"))
        text = run(["openroad", "-no_init", "-exit", str(DESIGN / "slack.tcl")],
                   work / f"slack_{corner}.log", env)
        corner_figures[corner] = parse_slack_report(text)

    figures = worst_over_corners(corner_figures)
    violations = count_route_violations((reports / "5_route_drc.rpt").read_text(),
                                        (logs / "5_2_route.log").read_text())
    figures["route_violations"] = violations + figures.pop("antenna_nets")
    return figures


def check_derates(sdc_text):
    for line in DERATES:
        if line not in sdc_text:
            raise FlowError(f"the constraints lack '{line}'")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("logic_flow: FLOW_HOME does not name an ORFS flow folder", file=sys.stderr)
        return 1
    flow_home = Path(flow_home)
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "logic_flow"

    try:
        check_derates((DESIGN / "constraint.sdc").read_text())
        results = run_flow(flow_home, work)
        figures = read_figures(flow_home, work, results)
    except (OSError, FlowError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    run_log.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
