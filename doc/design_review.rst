Plan review
===========

The plan was reviewed before the first transistor build by reviewers who had no part in it. This
table keeps each finding, its fix and the bench or test that covers it. R1 to R9 come from the first
review, and C1 to C3 from a second reading of the plan and the specification. Severity is high where
a binding row would fail, medium where a row could pass without holding, and low otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The vin source, transmission gates, array, reset switch and vcm source form one loop, so two
       separate 15 ns settling budgets added up to about 30 ns. A 150 ns window left 6 to 8 LSB on the
       code after a 0.05 V to 0.95 V step at ss, 1.08 V, -20 C.
     - high
     - Sampling takes both cycles (200 ns). The top plate opens on the edge that ends cycle 1 and the
       bottom plates a driver delay later. One loop budget of 20 ns at ss with cap wcs.
     - convert: 0.05 V first after reset, then low and high inputs in turn with 0.95 V, at every
       corner (converts_every_corner)
   * - R2
     - The trim reach was counted at the input, but the offset it cancels sits at the comparator. With
       0.6 to 0.85 pF of top-plate wiring the reach there fell to 23 to 25 mV.
     - high
     - Seventh trim weight (32 Cu), about 51 mV at the comparator, and one C(top) of about 3.9 pF for
       every figure at the comparator. Half an LSB there is 0.42 mV.
     - trim_range reads the top-plate step at the comparator, at every corner. comparator_delay uses
       0.42 mV.
   * - R3
     - A 2 mV injection budget is 2.1 LSB, so a nominal converter at trim zero already missed the 2 LSB
       conversion rows. The comparator's vcm decoupling sat on the reset path.
     - high
     - The comparator's reference is a node of its own with C(ref), reset by a switch identical to the
       top-plate switch and released by the same edge. Systematic offset at trim zero budgeted at
       1 LSB. Ideal code floor(1024 vin / vref).
     - converts_typical and converts_every_corner at trim zero
   * - R4
     - A model with only capacitor mismatch and the comparator-alone offset would sit about 2 LSB away
       from the transistors after trim.
     - medium
     - The model also takes the systematic offset at trim zero and C(top) over C(array) from block runs
       at the bench's corner.
     - model_agreement (the model is not built yet, so the row is pending)
   * - R5
     - A plain NMOS reset switch passing 0.5 V is nearly off at ss, 1.08 V, -20 C and leaks at ff,
       1.32 V, 85 C, about 3.5 mV out of the top plate during a 1.0 V conversion.
     - high
     - Boosted-gate or long-channel reset switches, with a droop budget of 0.25 LSB at ff, 85 C.
     - convert includes 0.95 V at every corner. The topreset bench prints ron at ss and droop at ff.
       The crossing run at ff, 1.08 V, 85 C is not built yet and is listed as pending.
   * - R6
     - The top plate floated for 50 ns while the bottom plates still tracked vin, so a falling input
       could pull it below ground.
     - medium
     - Removed by the R1 timing: the bottom plates open a driver delay after the top plate.
     - the timing of top_rst and smp in every whole-converter deck
   * - R7
     - The seed that draws the comparator in comparator_offset could draw a different comparator in
       the whole converter, so row 3 could pass without the largest-offset instance of row 2.
     - medium
     - Plain resistors in the fixture, the core first in every deck and the comparator first in the
       core.
     - trim prints the comparator-alone offset and the converter's trim-zero offset at the comparator
       for each seed, and the project row offset_tracking holds their difference within 1.25 mV
       (1 LSB of systematic offset and 0.5 LSB of reading resolution).
   * - R8
     - The NOR SR latch has no reset and can sit mid-rail with crowbar current until the first
       evaluation.
     - low
     - The logic reads cmp only after an evaluation, and no figure is taken before the first complete
       conversion.
     - power averages from the second conversion
   * - R9
     - The whole-converter runs need about 2.2 CPU hours, and extracting the array may cost as much
       again.
     - medium
     - At most 5 conversions per trim run and a CPU table per bench.
     - The CPU time of one conversion is measured and stated in the README. Array extraction is not
       built yet.
   * - C1
     - Only the full trim codes were simulated, which select every weight together. Two swapped top
       weights would pass every row and mistrim a 15 mV channel by 16 LSB.
     - high
     - trim_range also measures each weight alone in both signs. tools/trim_range.py counts weights
       out of order or of the wrong polarity and finds the largest step between adjacent signed codes
       by superposition.
     - project rows trim_weight_order (no error) and trim_step (below 1 LSB), and
       tests/test_trim_range.py with two swapped weights
   * - C2
     - Offset after trim was counted in whole codes at a code centre, so any true offset from 0.5 to
       just under 1.5 LSB read as 1 LSB.
     - high
     - After trim the bench converts four inputs 0.25 LSB apart and reports the magnitude of the mean
       of (code + 0.5 - 1024 vin / vref).
     - trim (offset_after_trim), and tests/test_trim.py
   * - C3
     - The trim procedure was only run on silent transient devices. Comparator noise of 0.3 LSB rms
       makes about 4% of single readings mistrim a channel with a true offset near a code edge.
     - medium
     - tools/trim.py takes a repeat count per input and averages the codes. Transistor runs keep a
       count of one. The count for production is to be chosen on the model with comparator noise over
       many seeds.
     - not built yet: the model does not exist, so the choice of count is on the pending list
