# Operating point of the whole converter

The first convert run at tt_1p20V_25C sat in dynamic gmin stepping for more than six minutes without
finishing its operating point. ngspice warned of a singular matrix at the inner node of a cap_cmim
device in the MSB bank.

Every cap_cmim device carries a 55 mohm plate resistance, and the series midpoints of the array reach
ground only through rshunt. With rshunt at 1e15 ohm the shunt conductance is sixteen decades below the
plate resistance's, so the pivots on those nodes fall under the solver's threshold.

We set rshunt to 1e12 ohm. The operating point then converges in seconds. A node at 0.5 V leaks
0.5 pA through it, which moves the 3.9 pF top plate by 0.15 uV in a 1.2 us conversion, far below the
0.05 LSB that the shunt may cost.

With the drawn array extracted into the converter and the logic holding the reset switch open
through reset, the operating point failed again at one mismatch sample (trim bench, ss_1p08V_m20C,
sample 12): gmin and source stepping both failed. The extracted array adds thousands of nodes that
reach DC only through the shunt. With rshunt at 1e11 ohm the same deck found its operating point
at once. The leak is then 5 pA at 0.5 V, 1.3 uV on the top plate over a conversion, still far
below the 0.05 LSB that the shunt may cost.
