# Run time of the whole converter

The first convert run at tt_1p20V_25C (8 conversions) took 8 min 54 s of CPU, about 67 s a
conversion against the plan's 15 s. Its log shows "Reducing trtol to 1 for xspice 'A' devices":
ngspice cuts the truncation-error tolerance of the whole circuit from 7 to 1 as soon as a d_cosim
instance is present, so every analog node takes smaller steps than in the block benches.

The logic's outputs reach the analog blocks through bridges with 100 ps edges, and no analog node
needs the tighter tolerance, so the whole-converter decks keep the analog default with
`set xtrtol=7`. The same run then took 5 min 52 s (44 s a conversion) and returned the same codes but
one: 151 against 152 at 0.15 V, an input whose code sat next to an edge in both runs (ideal 153.6 LSB
less about 1.7 LSB of offset). A larger print step (tran 20n instead of
2n) saved nothing, because the edges set the step.

After the switches were resized against the comparator's kick (comparator-kick-offset.md), the
convert run at tt_1p20V_25C took 6 min 58 s, 52 s a conversion: three and a half times the plan's figure. The array's 2178 cap_cmim devices,
each with its own plate resistor and internal node, are most of the matrix. The sign-off run time
grows in proportion; what CI takes is in the README.
