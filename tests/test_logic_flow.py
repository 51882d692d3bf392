"""Reading of the flow's slack, antenna and route violation reports."""

import pytest

import logic_flow


def latch_report(pin, max_borrow, actual_borrow):
    return "\n".join([
        f"latch_report {pin}",
        "Startpoint: evaluate (rising edge-triggered flip-flop clocked by clk)",
        "            0.0000   slack (MET)",
        "Time Borrowing Information",
        "clk nominal pulse width                50.0000",
        f"max time borrow                        {max_borrow}",
        f"actual time borrow                     {actual_borrow}",
        "latch_report_end",
    ])


def report(setup, hold, latches=(), antenna=0, done=True):
    lines = ["OpenROAD 26Q2"]
    lines += [f"endpoint setup {pin} {slack_s}" for pin, slack_s in setup]
    lines += [latch_report(*latch) for latch in latches]
    lines += [f"endpoint hold {pin} {slack_s}" for pin, slack_s in hold]
    lines.append(f"[INFO ANT-0002] Found {antenna} net violations.")
    lines.append("[INFO ANT-0001] Found 0 pin violations.")
    if done:
        lines.append("sta_done")
    return "\n".join(lines) + "\n"


SETUP = [("dac[3]/D", 2.332e-8), ("latch/D", 0.0), ("valid", 7.8e-8)]
HOLD = [("top_rst/D", 5.4e-10), ("cycle[3]/D", 1.1e-10)]


def test_known_answer_in_ns():
    figures = logic_flow.parse_slack_report(report(SETUP, HOLD, [("latch/D", 49.79, 19.99)]))
    assert figures["setup_ns"] == pytest.approx(23.32)
    assert figures["hold_ns"] == pytest.approx(0.11)
    assert figures["antenna_nets"] == 0


def test_latch_counts_with_the_borrow_it_has_left():
    figures = logic_flow.parse_slack_report(report(SETUP, HOLD, [("latch/D", 30.0, 20.0)]))
    assert figures["setup_ns"] == pytest.approx(10.0)


def test_latch_over_its_borrow_stays_negative():
    setup = [("dac[3]/D", 2.3e-8), ("latch/D", -1.5e-9)]
    figures = logic_flow.parse_slack_report(report(setup, HOLD, [("latch/D", 49.0, 50.5)]))
    assert figures["setup_ns"] == pytest.approx(-1.5)


def test_worst_endpoint_in_either_order():
    one = logic_flow.parse_slack_report(report([("a", 3e-9), ("b", 1e-9)], [("c", 2e-10), ("d", 5e-10)]))
    other = logic_flow.parse_slack_report(report([("b", 1e-9), ("a", 3e-9)], [("d", 5e-10), ("c", 2e-10)]))
    assert one["setup_ns"] == other["setup_ns"] == pytest.approx(1.0)
    assert one["hold_ns"] == other["hold_ns"] == pytest.approx(0.2)


def test_negative_hold_is_kept():
    figures = logic_flow.parse_slack_report(report(SETUP, [("a", 1e-10), ("b", -3e-11)]))
    assert figures["hold_ns"] == pytest.approx(-0.03)


def test_antenna_count_is_read():
    assert logic_flow.parse_slack_report(report(SETUP, HOLD, antenna=2))["antenna_nets"] == 2


def test_worst_over_corners_in_either_order():
    slow = {"setup_ns": 20.0, "hold_ns": 0.5, "antenna_nets": 0}
    fast = {"setup_ns": 40.0, "hold_ns": 0.1, "antenna_nets": 1}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = logic_flow.worst_over_corners(corners)
        assert worst == {"setup_slack_ns": 20.0, "hold_slack_ns": 0.1, "antenna_nets": 1}


@pytest.mark.parametrize("text", [
    report(SETUP, HOLD, done=False),
    report([], HOLD),
    report(SETUP, []),
    report(SETUP, HOLD).replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
    report(SETUP, HOLD).replace("Found 0 net", "Found no net"),
    report([("dac[3]/D", "NaN-ish")], HOLD),
    report([("dac[3]/D", "nan")], HOLD),
    report(SETUP, HOLD) + "endpoint setup only_a_pin\n",
    report(SETUP, HOLD, [("latch/D", 49.0, 19.0)]).replace("latch_report_end\n", ""),
    report(SETUP, HOLD, [("latch/D", 49.0, 19.0)]).replace("max time borrow", "most borrow"),
    report(SETUP, HOLD, [("latch/D", 49.0, "none")]),
    report(SETUP, HOLD, [("other/D", 49.0, 19.0)]),
    "",
])
def test_garbled_or_missing_report_fails(text):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_slack_report(text)


DRC_TWO = """violation type: Metal Spacing
\tsrcs: net:VDD net:clk
\tbbox = (146.0000, 37.9000) - (146.3000, 38.1200) on Layer Metal3
violation type: Cut Spacing
\tsrcs: net:a net:b
\tbbox = (1.0, 1.0) - (1.2, 1.2) on Layer Via1
"""
ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 89.\n[INFO DRT-0199]   Number of violations = {}.\n"


def test_route_violations_known_answer():
    assert logic_flow.count_route_violations(DRC_TWO, ROUTE_LOG.format(2)) == 2
    assert logic_flow.count_route_violations("", ROUTE_LOG.format(0)) == 0


@pytest.mark.parametrize("drc, log", [
    (DRC_TWO, ROUTE_LOG.format(0)),
    ("", ROUTE_LOG.format(1)),
    ("", ""),
    ("", "Number of violations = many."),
])
def test_route_violations_disagreeing_or_missing_fails(drc, log):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.count_route_violations(drc, log)


def test_constraints_need_both_derates():
    logic_flow.check_derates(logic_flow.DESIGN.joinpath("constraint.sdc").read_text())
    with pytest.raises(logic_flow.FlowError):
        logic_flow.check_derates("set_timing_derate -early 0.95\n")
