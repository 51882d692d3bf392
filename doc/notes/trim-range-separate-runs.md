# trim_range: one ngspice process a reading

The CI run of commit 88f2ce1 on the landing machine failed trim_step (493.97 LSB) and
trim_weight_order (1) at ss_1p08V_m20C, while the same commit gave 0.592 LSB and 0 here, and every
other figure of that run, vcm_error at ss included, matched ours to the last digit. One of the 18
readings was off by about 405 mV at the comparator. The deck read all 18 in one ngspice process,
with `alterparam` and `reset` between them, and the logic's d_cosim instance is created again at
each reset while the Verilator library keeps static state across them (the shim's table of
previous outputs). Four repeats of the deck here gave identical readings, and six runs with
small perturbations (temperature 0.01 C, vdd 10 uV, vcm 10 uV, reltol 1%) moved every reading by
at most 1.5 uV, so no numerical knife edge was found, and the cause on that machine is not known.

We removed the only thing that deck did differently from the benches that reproduced exactly:
tools/trim_range.py now runs bench/trim_range.spice once per reading, each in its own ngspice
process, as a command bench. Each run pays its own parse and operating point, which the reset
in the loop paid as well, so the CPU is the same (about 124 s at ss here, 130 s before), and
the readings at ss are identical to the loop's.
