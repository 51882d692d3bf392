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

With the drawn array extracted into the converter the operating point failed again at one mismatch
sample (trim bench, ss_1p08V_m20C, sample 12): gmin and source stepping both failed, with NaN on
every node. A nodeset on top and ref, more gmin steps and more source steps did not help. With
rshunt at 5e11, 3e11, 2e11 or 1e11 ohm the same deck found its operating point at once.

The shunt costs more than the top plate's own leak, because every one of the 1,089 series
midpoints has one too. A midpoint near 0.7 V leaks 1.4 pA at 5e11 ohm, and about half of that
comes out of the top plate, so together they move the 4.8 pF top plate by about 0.15 mV, 0.2 LSB,
over a conversion, twice what 1e12 ohm gave. A run at 1e11 ohm showed it: make crossings read the
first conversion after power-up 2 LSB high at every crossing (923 against 921), where 1e12 ohm had
read 921. We use 5e11 ohm, the largest value that converged, and make crossings read 921 again
at every crossing with it.

The whole-converter benches now run on the array reduced to its ports, which has no midpoints. The
shunt's leak there and a search for a higher value are in array-reduction.md. We keep 5e11 ohm.
