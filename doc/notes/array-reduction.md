# The extracted array reduced to its ports

Every whole-converter bench now runs on the drawn array reduced exactly to its 20 ports and ground.
The extracted array is 2,178 cap_cmim devices that carry charge, 272 shorted dummies and 6,669
plain capacitors. A cap_cmim is 55 mohm in series with a linear capacitor whose value depends only on
its size, the corner and the temperature, so the whole array is a linear capacitor network.
tools/array_reduction.py builds its nodal capacitance matrix, eliminates the 1,000 or so inner nodes
(the series midpoints and the wiring's own nets) by the Schur complement, and writes the port matrix
as 210 plain capacitors in place of the extracted subcircuit. The 55 mohm is left out, because with
a 6.9 fF device it is a time constant of 0.4 fs.

The cmim values come from ngspice itself. A first pass of the bench's own deck, with its control
section replaced by print commands, prints each device's drawn scale, and a second small deck gives
the value of one undrawn device at the corner. The first pass runs no analysis and costs under a
second. Because it is the same deck at the same seed, the reduction under a mismatch sample takes
exactly that sample's cmim draws.

## Order of the draws

signoff draws every cap_cmim and MOSFET from one stream in netlist order, so removing the cmim
devices would move every later draw. The array is therefore the last instance of sar10_core that
draws, after the comparator, the reset pair, the driver and the switch slices. The reduced deck then
draws every transistor exactly as the full deck does.

## What the array_reduction bench measured

Runs of `signoff sim signoff/sar10.toml array_reduction` at tt_1p20V_25C and ss_1p08V_m20C on this
build, each with the three mismatch seeds of its rows:

| check | tt | ss |
|---|---|---|
| port matrix against .ac of the extracted array, largest entry's relative difference, no mismatch | 4.4e-6 | 3.8e-6 |
| the same, seeds 1 to 3 | 4.0e-6 to 4.8e-6 | 3.9e-6 to 4.6e-6 |
| delvto of the comparator's input device, a bit 8 switch and a trim switch, full against reduced deck | equal | equal |
| C(top) of the array alone | 4,767.7 fF | 5,093.4 fF |

At tt it also converts the centres of codes 307 and 716 on both arrays. The codes are equal, and
top minus ref before the MSB decision differs by 0.028 LSB. The difference then grows by about
0.05 LSB a decision, to 0.50 LSB (code 307) and 0.56 LSB (code 716) before bit 0, with the
extracted array's top plate the lower. That growth is the extracted array's own rshunt leak: each
of the 1,088 cmim inner nodes next to the top plate carries a 5e11 ohm shunt, about 4.6e8 ohm from
the top plate in all, which no real array has.

The first CI run after the comparator's resize (commit e1db882) failed array_reduction_codes: code
716.5 read 717 on the extracted array and 716 on the reduced one, with the extracted top plate
0.54 LSB lower before bit 0. The reduced array was right. The leak alone had used up the half LSB
between a code centre and its transitions once the converter's offset at trim zero moved a little.
The two check conversions now run at rshunt 1e13 on both arrays, where the extracted top plate sits
0.30 LSB lower before bit 0 and the codes agree (`signoff sim signoff/sar10.toml array_reduction
--corner tt_1p20V_25C --samples 0` on commit c47acba, MSB residue difference 0.023 LSB). The leak
does not fall twentyfold with the shunt, so part of the 0.30 LSB is not rshunt. The typical corner's
operating point holds at 1e13, and the check runs at that corner alone.

## rshunt on the reduced array

With the midpoints gone, the top plate carries a single rshunt. At 5e11 ohm and 0.5 V that is 1 pA,
or 0.25 uV on 4.77 pF over a 1.2 us conversion (0.0003 LSB at the comparator). The reset pair's own
leakage at ff, 85 C is 0.118 mV/us (topreset bench), about 570 times more. Note that ref carries the
same shunt, so even this small leak mostly cancels at the comparator.

We looked for a higher value. Each of the 20 trim decks at ss_1p08V_m20C and ff_1p32V_85C, on the
reduced array with its seed's draws, was run to its operating point alone with other rshunt values:

| rshunt at ss_1p08V_m20C | fell back to a transient operating point | no solution |
|---|---|---|
| none | 8 of 20 | 1 |
| 5e11 | 0 (one by source stepping) | 0 |
| 1e12 | 1 | 1 |
| 2e12 | 5 | 3 |
| 3e12, 5e12, 7e12 | 0 | 0 |
| 1e13 | 5 | 1 |
| 1e15 | 8 | 5 |

At ff_1p32V_85C both 3e12 and 1e13 held every seed. With no rshunt the latches, the floating rails and
the bottom plates of the reset state reach DC only through junctions and subthreshold leakage at
-20 C, and whether gmin stepping lands on a solution does not improve steadily with the shunt. The
values from 3e12 to 7e12 form an island between failing ones, not a margin, so we keep 5e11 ohm, the
value under which every operating point of this build converged (all 60 trim runs, and every other
bench), and the first value above it (1e12) loses one at ss. Its leak on the reduced array is far
below anything a conversion shows. The first passes run no analysis, so rshunt does not bear on them.

## CPU

One conversion on the reduced array costs about 10 s of CPU (convert at ss_1p08V_m20C: 83 s for 250
ns of reset and 8 conversions; the trim bench: 23 to 26 CPU-minutes for 20 seeds of 7 conversions
at each corner), against about 25 s on the extracted array. These runs came before the sampling
gates were resized (sampling-memory.md), which added about 10%. The README's table gives each
bench's share of the CI run.
