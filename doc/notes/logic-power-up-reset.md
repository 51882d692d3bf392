# Logic outputs low before the first clock edge

In the first run of bench/ctrl_cosim_check.spice (tt_1p20V_25C, logic co-simulation with no transistors), smp and top_rst read 0 V at 20 ns although rst_n was low from time zero. They rose only at the first clk edge, at 50 ns.

Verilator is a two-state simulator and starts every flop and every input at zero. A rst_n that is low from the start therefore never makes the falling edge that triggers the asynchronous reset, and the flops first see reset when clk rises. In the whole converter the top plate would float for those 50 ns.

We now build the library with `--x-initial-edge`, so the first evaluation sees the falling edge of rst_n as an event simulator would. A copy of the same deck with the rebuilt library reads 1.2 V on smp and top_rst at 20 ns. The check deck now fails when either is low at 40 ns.
