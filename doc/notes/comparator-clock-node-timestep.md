# Trim runs stopped on the comparator's clock node

## What failed

The first CI run of the resized comparator (`bash .ci/run` on a clean clone of commit 75d0b56) lost
2 of its 60 trim runs. Seed 6 at tt_1p20V_25C and seed 10 at ss_1p08V_m20C stopped with
"Timestep too small" at a bit decision (4.704 us and 5.306 us), the first naming node
xcore.xcmp.clk_n. Every measure after that point failed, so offset_after_trim and offset_tracking
had no value for those seeds. The same run's model_dynamic fault copy (the input pair at a tenth
of its width) also crashed at ss, in the kick's block run: the slow comparator did not reach its
decision inside the 10 ns that the deck gave the first read evaluation.

## Cause

clk_n held only MOS charge. Besides the tail and the reset gates it now drives the neutralising
PMOS devices, whose source and drain sit on clk_n while their gates sit on the comparator's inputs,
so the node's charge turns on and off with their channels as clk_n falls through the input level.
The schematic gave the node no wire capacitance. Both runs reproduced alone, from the run folder's
own deck and the trim code that the bench set at the pause.

## Fix

clk_n gets 2 fF of wire (about 10 um at 0.2 fF/um, the run to the tail, the reset switches and the
neutralising devices), as every schematic net longer than a cell should carry. Both seeds then ran
to the end with the same deck. A clock inverter twice as wide, or 10 fF, also cured them. The drawn
comparator's extraction will replace the estimate.

bench/comparator_kick.spice now gives each of its two read evaluations 40 ns, so a comparator that
decides slowly still gives a kick figure, and the planted fault's model_dynamic at ss reads an ENOB
of 9.48 bits instead of stopping (`signoff sim` on a patched copy of commit e1db882).
