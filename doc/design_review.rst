Plan review
===========

The plan was reviewed before the first transistor build by reviewers who had no part in it. This
table keeps each finding, its fix and the bench or test that covers it. R1 to R9 come from the first
review, C1 to C3 from a second reading of the plan and the specification, R10 to R17 from the review
of the first transistor build, and R18 to R22 from the review of the plan for the drawn array, the
model and the trim procedure. Severity is high where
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
     - model_agreement at every corner (dc_trimmed). The model's systematic offset comes from
       bench/reset_offset.spice, the reset pair with the comparator and the extracted array at the
       bench's corner.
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
   * - R10
     - One conversion cost 44 to 52 s of CPU at tt against 15 s, and the sign-off run 328 CPU-minutes,
       near three hours on a 2-core CI machine.
     - high
     - Slimmer switch slices and gated rails for bits 8 to 0 (516 to 219 MOS devices), a 20 ns
       print step, and one transient a trim seed. Looser tolerances were tried and rejected, because
       they moved codes at ss and ff. The extracted array then made a conversion about 30 s again
       (doc/notes/conversion-cpu-time.md).
     - the README's CPU table, from the CI run. The conversion_cpu_time row of signoff/pending holds
       the figure while it is above 15 s.
   * - R11
     - The trim procedure takes tester readings that contradict each other (one code with a flipped
       bit) and returns a trim code many LSB off.
     - high
     - Readings are checked against each other, within what noise allows, before a code is written.
     - tools/trim.py refuses a spread of more than 2 codes at one input and mean codes further apart
       than half an LSB and noise allow, with nothing written; tests/test_trim.py with the cases in
       tests/cases/trim_*.csv (doc/trim_procedure.md)
   * - R12
     - The boosted reset gate follows the vcm line, which the top plate kicks at each sampling start.
       It reached 1.74 V above ground at ss, and nothing checked the voltage across the boost
       circuit's devices against the kit's 1.65 V.
     - high
     - The boost capacitor holds vcm and its lower plate is driven to vref, so the gate sits near
       vcm + vref and no longer follows the vcm line (doc/notes/topreset-gate-stress.md). The convert
       bench prints the largest voltage across any oxide or junction of the reset cell.
     - convert at every corner, project row reset_gate_stress
   * - R13
     - At the MSB to MSB-1 step the next trial is set before the previous bit is cleared, so a bottom
       plate overshot to 1.18 V with vdd at 1.08 V, and the top plate dipped to -0.08 V at the
       sampling instant.
     - medium
     - Rows on the top-plate minimum (above -0.3 V) and on the highest bottom plate (below
       vdd + 0.3 V). The logic keeps the final code through sampling and the ground rail of bits 8
       to 0 closes after the MSB plate rises, because the faster slices took the top plate to
       -0.375 V (doc/notes/top-plate-dip-at-sampling.md).
     - convert at every corner, project rows top_plate_min and bottom_plate_max
   * - R14
     - The top plate kicks the vcm line by 0.24 V through its 2 kohm source at each sampling start.
     - medium
     - The vcm error at the sampling instant is printed and held within 0.1 LSB. Crosstalk through a
       shared vcm waits for the second channel.
     - convert at every corner, project row vcm_error, open at ss with the extracted array
       (0.113 LSB, signoff/pending and doc/notes/sampling-loop-extracted.md)
   * - R15
     - The reset gate is not boosted during the first reset after power-up, so the first conversion
       may start from a top plate that never reached vcm at ss, -20 C.
     - medium
     - The logic resets with the reset switch open, so the boost capacitor charges through reset, and
       a bench releases rst_n after a long reset and checks the first complete conversion
       (doc/notes/first-conversion-after-power-up.md).
     - first_conversion at every corner, project row first_conversion, and tests/test_ctrl_rtl.py
   * - R16
     - The trim procedure reads one DC input, so it resolves the offset only to whole LSB.
     - medium
     - Two inputs half an LSB apart, with a repeat count chosen on the model with noise.
     - the trim bench (offset_after_trim and its stretch row at every corner) runs the two-input
       procedure with one reading an input. The count of 16 repeats comes from
       tools/trim_repeat_study.py on the model at tt_1p20V_25C, seed 1 (doc/trim_procedure.md).
   * - R17
     - Nothing had measured how long extraction of the drawn array takes.
     - medium
     - DRC, LVS and extraction timed on a 64-unit and a 256-unit patch, capacitance only.
     - doc/notes/array-check-times.md, and the CI run
   * - R18
     - A trim with four inputs 0.25 LSB apart and four checks costs 8 conversions a seed, 166
       CPU-minutes for the whole run at 15 s a conversion.
     - high
     - The budget is counted in conversions for the whole of .ci/run. The production trim reads two
       inputs (6 conversions a seed with the checks).
     - the README's CPU table. The trim bench takes 7 conversions a seed, one more than planned,
       because the first conversion after reset is discarded (doc/notes/trim-first-conversion.md).
   * - R19
     - signoff extracts the drawn array in each configuration and again under the layout fault, and
       the manual's 2 to 3 minutes for 256 MIM units would make that 19 to 29 minutes each.
     - high
     - Patch timings scaled to the whole array and multiplied by the number of extractions, in a note,
       before the array replaced the schematic.
     - doc/notes/array-check-times.md
   * - R20
     - array_dnl at 0.5 LSB passes a layout with 0.4 LSB of systematic DNL, which leaves about 19% of
       seeds over 0.5 LSB once mismatch adds to it.
     - medium
     - The drawn array's systematic DNL is held within 0.2 LSB.
     - signoff/sar10_array.toml, project row array_dnl_systematic
   * - R21
     - Dummy cells with a private midpoint leave 272 devices and 136 nets that the schematic lacks, and
       the array's ground is not a port.
     - medium
     - Every plate and midpoint of a dummy cell is tied to vssa, a port of sar10_caparray, so LVS drops
       them as shorted devices.
     - LVS of the 64-unit patch (doc/notes/array-check-times.md) and of the array
       (signoff/sar10_array.toml)
   * - R22
     - A fault planted in the model's own code does not show that the model takes its parameters from
       block runs.
     - medium
     - The second circuit fault is a slip in a block that the model reads from, aimed at model_dynamic.
     - tests/faults/comparator_input_pair_tenth.patch against sinad: the comparator's input pair at
       a tenth of its width raises its .noise figure and takes model_dynamic below 56 dB
