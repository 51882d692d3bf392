# Setup slack of the comparator clock's enable latch

sar10_ctrl goes through the stock ORFS flow on sg13g2_stdcell with flow/sar10_ctrl/config.mk. tools/logic_flow.py then times the routed design in its own openroad session at each Liberty corner (slow 1.08 V 125 C, fast 1.32 V -40 C), one corner at a time, with the flow's extracted SPEF, our constraint.sdc and its 5% early and late derates.

In the first run of the logic_flow bench, OpenSTA gave the enable latch of cmp_clk (evaluate_held) a setup slack of exactly zero at both corners, so the design's worst setup slack read 0.00 ns. The latch is transparent while clk is high and its input changes in that phase by design, so OpenSTA reports the path as met by borrowing time and sets its slack to zero. At the slow corner the latch borrowed 19.99 ns of the 49.79 ns it may borrow, on the path from rst_n with its 20 ns input delay, since synthesis folds the latch's asynchronous clear into its data and enable.

The script therefore counts a borrowing latch with the borrow it has left (49.79 - 19.99 = 29.8 ns at slow) and every other endpoint with its slack. A latch that borrows past its limit keeps OpenSTA's negative slack. The worst endpoint is then a flip-flop of dac (23.32 ns at slow), and the hold figure comes from the fast corner (0.11 ns, the flow's hold margin).

| figure (logic_flow bench, routed, slow and fast with 5% derate) | value |
|---|---|
| setup_slack_ns | 23.32 |
| hold_slack_ns | 0.11 |
| route_violations (detailed-route DRC and antenna nets) | 0 |

OpenSTA infers no clock gating check on the gate that makes cmp_clk from clk and the latch output, so that gate is bound only by the latch's own setup and hold checks.
