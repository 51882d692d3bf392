# Comparison in a .control expression taken as a redirect

The first run of bench/ctrl_cosim_check.spice (tt_1p20V_25C) stopped with "ambiguous output redirect" and left a file named `half)` in the run folder.

ngspice reads `>` on a .control line as output redirection before it parses the expression, so `let data_code = 512*(v(data9) > half)` wrote to a file. The deck now uses the `gt` operator in every such comparison.
