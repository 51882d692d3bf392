# Sampling loop too slow with the extracted array

The first sign-off run with the drawn array extracted into the converter (`signoff run
signoff/sar10.toml`) missed the vcm_error row at ss_1p08V_m20C: the vcm pin stood 0.114 LSB off
its source 1 ns before the sampling instant, against 0.1 LSB. The error alternated in sign from one
conversion to the next, as the input stepped up and down, so it was the tail of the sampling loop
and not a fixed offset.

The loop runs from the input source (500 ohm) through the transmission gates, the array and the
reset switch to the vcm source (2 kohm). The transmission gates were sized for the plan's 3.24 pF
array, and each gives its bit the same time constant, so together they act as about 2.5 kohm at ss,
1.08 V, -20 C. The extracted array is 4.3 pF at cap wcs, and the reset switch of the vref-boosted
cell is 0.42 kohm there, so the loop's time constant was about 23 ns against the plan's 20 ns, and
200 ns of sampling left about 1e-4 of a 0.9 V step.

We tried every transmission gate of bits 9 to 3 twice as wide (24 um on the MSB, 0.4 um on bit 3)
and the driver's gate buffers twice as strong, which should bring the loop to about 18 ns. The vcm
error came down to 0.084 LSB at ss_1p08V_m20C, but every code of the convert bench rose by 2 to
3 LSB at all three corners (convert, extracted array), so converts_typical and
converts_every_corner failed at trim code zero. The residue before the MSB decision moved by only
0.11 mV, so the new offset arises during the decisions, most likely through the larger gate overlap
of the off transmission gates on the bottom plates, which the comparator's kick reaches. The change
was taken back. A second try with the wider transmission gates and the driver's buffers as they
were gave the same codes at tt_1p20V_25C (51 read as 53, 972 as 974, vcm error 0.040 LSB), so the
offset comes with the gates themselves, not with the faster gate edges.

The third try left the transmission gates alone and doubled the two reset switches instead (8 um,
four fingers each, top and reference switches still identical). The reset switch came down from
0.42 to 0.24 kohm at ss (topreset bench), and the vcm error to 0.079 LSB at ss_1p08V_m20C with every
code within 1 LSB at all three corners (convert, extracted array). The droop at ff_1p32V_85C rose
from 0.09 to 0.17 mV, and the boosted gate fell from 1.40 to 1.36 V at ff. But in the whole sign-off
run of that tree (.ci/run on a clean clone, commit 04e5baa) two of the 60 trim runs at
ss_1p08V_m20C stopped with "timestep too small" at the comparator's clock inverter after the pause,
so offset_after_trim had no value for them, and the change was taken back before the sign-off run
of record. The vcm_error row stays open at 0.113 LSB at ss in signoff/pending after three recorded
attempts; the doubled reset switches are the lead for the next one, once the trim runs converge
with them.

## Since then

The gates are now twice as wide after all (doc/notes/sampling-memory.md), sized for about 7.5 ns on
each plate's reduced extracted load, and vcm_error reads 0.087 LSB at ss_1p08V_m20C over the twenty
conversions of the convert bench (CI run of commit a2a2f09). This time no code rose by 2 to 3 LSB:
every convert code moved by at most 1 against the run before, at all three corners. The codes of
the first try were read on the extracted array, whose rshunt leak from the top plate's inner nodes
moved the residues by up to 0.5 LSB by bit 0 (doc/notes/array-reduction.md), and with the old
switch slices, so that run and this one do not isolate a single cause.
