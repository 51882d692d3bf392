Plan review
===========

The plan was reviewed before the first transistor build by reviewers who had no part in it. This
table keeps each finding, its fix and the bench or test that covers it. R1 to R9 come from the first
review, C1 to C3 from a second reading of the plan and the specification, R10 to R17 from the review
of the first transistor build, R18 to R22 from the review of the plan for the drawn array, the
model and the trim procedure, R23 to R32 from the review of the converter as built, R33 to R36
from the review of the plan for the reduced array and the sampling repair, R37 and R38 from the
runs of that repair, R39 to R43 from the review of the sampling repair and the reduced array, R44
and R45 from the review of the plan for the comparator and the drawn reset pair, and R46 from a
reading of the trim documents. Severity is high where a binding row would fail, medium where a row
could pass without holding, and low otherwise.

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
     - convert includes 0.95 V at every corner. The topreset bench prints ron and droop, but no row
       uses it, so sign-off does not run it. make crossings last ran it on commit 76b643b, at ss,
       1.08 V, -20 C and at three crossings including ff, 1.08 V, 85 C (doc/crossings.md).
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
     - A conversion count per trim seed (5 in the first plan, 6 as built once the first conversion
       counts, R18) and a CPU table per bench.
     - The README's CPU table gives every bench's share of the CI run. The array is drawn and
       extracted (R19), and every whole-converter bench runs on it reduced to its ports (R27).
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
     - tools/trim_repeat_study.py chose 16 repeats an input on the model with comparator noise, at
       tt_1p20V_25C on mismatch seed 1 only, not over many seeds (doc/trim_procedure.md)
   * - R10
     - One conversion cost 44 to 52 s of CPU at tt against 15 s, and the sign-off run 328 CPU-minutes,
       near three hours on a 2-core CI machine.
     - high
     - Slimmer switch slices and gated rails for bits 8 to 0 (516 to 219 MOS devices), a 20 ns
       print step, and one transient a trim seed. Looser tolerances were tried and rejected, because
       they moved codes at ss and ff. The extracted array then made a conversion about 30 s again
       (doc/notes/conversion-cpu-time.md).
     - the README's CPU table, from the CI run. R27 took the extracted array's share out again.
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
     - convert at every corner, project row vcm_error, met at every corner since the sampling repair
       (0.087 LSB at ss in the CI run of a2a2f09; doc/notes/sampling-loop-extracted.md)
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
     - the README's CPU table. The trim bench takes 6 conversions a seed and dc_trimmed 18, the first
       conversion after reset counted since first_conversion_residue holds it within 0.1 LSB
       (doc/notes/trim-first-conversion.md).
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
       (signoff/sar10_array.toml), which compares 2,178 of the 2,450 extracted devices. The 272
       left out have both plates on vssa.
   * - R22
     - A fault planted in the model's own code does not show that the model takes its parameters from
       block runs.
     - medium
     - The second circuit fault is a slip in a block that the model reads from, aimed at model_dynamic.
     - tests/faults/comparator_input_pair_tenth.patch against sinad: the comparator's input pair at
       a tenth of its width raises its .noise figure and takes model_dynamic below 56 dB
   * - R23
     - At ss, 0.59 V converted after 0.41 V samples 1.2 mV (1.46 LSB) high and reads 603 against 604.
       The plates of bits at 0 stay tied to the floating gnd_sw rail while they sample, so the sampled
       charge depends on the previous code, and the 0.3 um gates are 690 kohm at 0.55 V.
     - high
     - No plate tied to a shared rail while it samples, and each gate sized at ss at its worst input
       level against its extracted load.
     - convert (memory_lsb, row history) at every corner: 0.058 LSB at ss. Each slice reaches vref
       and ground through a series switch of its own on the plate side, and the gates are twice as
       wide as the first resize (R37, doc/notes/sampling-memory.md)
   * - R24
     - No bench could show R23. convert alternates far inputs, first_conversion converts 0.8999 V,
       and the trim discards the first conversion.
     - high
     - A bench converts weak-range inputs after different previous codes, and first_conversion gains
       a weak-range input.
     - convert converts 0.45, 0.55, 0.62 and 0.70 V three times each after different codes among its
       twenty conversions (row history); first_conversion converts 0.585 V twice (row
       first_conversion_residue)
   * - R25
     - Bits 8 to 0 switch without break-before-make, so each bit 8 or bit 7 edge at ss draws 2.4 to
       3.4 pC from vref against 0.6 to 1.2 pC of useful charge, and vref takes 7.34 uW at tt.
     - medium
     - Break-before-make in every slice, and the charge that vref gives a conversion printed.
     - power at trim code 127 prints vref_charge_pc, vref_peak_ma and the charge that passes from vref
       to ground through a slice, with row vref_overlap on the part that flows at the edges at every
       corner. The excess charge is the array's parasitic load, not overlap, and a break-before-make
       loop in each slice cost 9 to 13% CPU for no change in vref charge, so the skewed single gate
       drive stays (doc/notes/reference-switch-overlap.md)
   * - R26
     - rshunt at 5e11 ohm on the 1,088 cmim inner nodes beside the top plate acts as about 4.6e8 ohm
       from the top plate and moved the residues by up to 0.47 LSB by bit 0.
     - medium
     - Every whole-converter bench runs on the array reduced exactly to its ports, where the top
       plate carries one rshunt (doc/notes/array-reduction.md).
     - array_reduction: port matrix against .ac at every corner and on three seeds, and the residue
       difference at each decision printed at tt
   * - R27
     - All of .ci/run took 292 CPU-minutes in the CI run of b6db499 (264 in a repeat of the sign-off
       at e12620d), about 146 minutes on 2 cores.
     - high
     - The extracted array reduced exactly to its ports (tools/array_reduction.py), under mismatch
       with each seed's own cmim draws, and the array placed last in sar10_core so that no transistor
       draw moves.
     - the README's CPU table with a row for each bench; array_reduction_draws holds the draws equal
   * - R28
     - Two of the 60 trim seed runs stopped with "timestep too small" near a comparator clock edge,
       so row 3 was open.
     - high
     - Every seed runs under one set of options. On the reduced array no run stops.
     - trim at every corner in CI (offset_after_trim, offset_tracking)
   * - R29
     - Rows 4 and 5 come from a model with no memory between conversions, which cannot show R23.
     - medium
     - The history bench's figure supports the model's assumption, and the model note states it.
     - doc/notes/model-real-number.md, with convert's memory_lsb (row history)
   * - R30
     - The datasheet's SFDR of 78 dB is a noise bin of a 1,024-point record, not a harmonic.
     - low
     - The datasheet says what sets the figure, and model_dynamic prints THD over harmonics 2 to 10
       with noise off beside it.
     - model_dynamic (thd_noise_off_db, sfdr_noise_off_db), and tests/test_spectrum.py
   * - R31
     - The comparator's kick on the top plate depends on the code (0.09 mV at code 51, 0.39 mV at code
       972), a gain-like error of about 0.35 LSB that the trim at code 306 does not remove.
     - low
     - Print it, state it in the model note, and weigh it when the comparator is drawn.
     - convert prints the kick at the bit 0 decision for 0.05 and 0.95 V and its spread
       (comparator_kick_lsb) at every corner, and doc/notes/model-real-number.md states it. No row
       holds it.
   * - R32
     - The locked array row gave no reason for a bench with no supply, so signoff refused it.
     - low
     - The locked row carries the reason.
     - signoff/sar10_array.toml (array_dnl)
   * - R33
     - The CPU table counted 6 conversions a trim seed where the bench makes 7 and left out the history
       bench, first_conversion, array_reduction and the first passes, about 163 CPU-minutes in all.
     - high
     - The table counts the benches as written. trim_range's readings stop once the trim step has
       settled, and the model's array runs come from the reduction.
     - the README's CPU table, from the CI run
   * - R34
     - Comparing the reduced array with the extracted one under the same options keeps the extracted
       array's 5e11 ohm leak, so residues within 0.05 LSB fail from bit 8 on.
     - high
     - Codes equal at the centres of codes, the MSB residue within 0.05 LSB, and the residue
       difference at each decision printed as the leak.
     - array_reduction_codes and array_reduction_msb_residue at tt
   * - R35
     - The sampling budgets used the schematic array's 3.24 pF. The drawn array is 4.33 pF at cap
       wcs, so the gates get about 1.7 kohm, and per-bit loads left out coupling to the other plates.
     - high
     - Budgets from the drawn array at cap wcs, per-bit loads re-extracted with their coupling.
     - the gates' widths in spice/sar10_core.spice, for about 7.5 ns on each plate's load in the
       reduced port matrix at cap wcs, so the loop stays near 20 ns with the sources; convert
       (rows vcm_error and history) at every corner
   * - R36
     - Nothing could show that the first conversion after reset reads right. first_conversion prints
       a code held to 2 LSB, but the discard exists for an error of at least 0.125 LSB.
     - high
     - first_conversion prints the first conversion's top minus ref before the MSB decision against a
       later conversion of the same input, held within 0.1 LSB, before the discard goes.
     - first_conversion (row first_conversion_residue) at every corner, 0.015 LSB at worst; the trim
       makes 6 conversions a seed with no discard
   * - R37
     - The history bench showed a memory of 0.20 LSB at tt and ff, where the loop settles well. The
       logic applies the MSB trial at the release, and the gate charge of the bit 8 to 0 switches that
       turn over then landed on plates that the reset switch was still letting go of.
     - high
     - The series switch gated by the driver's rail line sits on the plate, and the switch that
       follows dac behind it, so no edge of dac reaches a plate while it samples.
     - convert (row history) at every corner; doc/notes/sampling-memory.md
   * - R38
     - An overlap figure that integrates every current from vref to ground counts off-state leakage
       as well, 35 fC a conversion at ff, 85 C, so it cannot tell an overlap from a warm die.
     - low
     - The row counts only the current above 0.1 uA, which flows only while both switches conduct.
     - power (overlap_fc and overlap_edges_fc, row vref_overlap) at every corner
   * - R39
     - Where the MSB is cleared and bit 8 set on one edge, b8 fell to -0.333 V at ff (-0.306 V at
       ss), with 1.641 V from gate to drain on the bit 8 series NMOS and 1.646 V of reverse bias on
       its PMOS n-well junctions. b9 falls through its fast NMOS while b8's switches are mid-swing,
       and the drawn array couples 583 fF from b9 to b8. No row looked at a plate's lower side or at
       a slice's voltages.
     - high
     - A plate that is set reaches its rail before the plate that is cleared leaves its own. convert
       prints every plate's lowest and highest voltage and the largest voltage across any device of
       the slices and the sampling driver.
     - convert at every corner, project rows bottom_plate_min and slice_stress
       (doc/notes/bottom-plate-excursions.md)
   * - R40
     - The comparator's kick depends on the code and flips codes: at ff 0.55 V (ideal 563) read 562,
       and 1 ns into the evaluation the kick was +0.22 LSB at code 51 and +0.76 LSB at code 972. The
       model held no kick, and convert read it at 2 ns, after the latch had partly regenerated.
     - medium
     - Transition levels are measured on transistors at a low, a middle and a high code and set
       against the model's, which carries the kick that is left.
     - transitions (project row transitions_agreement) at every corner
       (doc/notes/comparator-kick-transitions.md)
   * - R41
     - tools/trim.py accepted 16 readings of 311 at the lower input and 16 of 310 at the upper one,
       with an allowance of 2 codes either way that fits one reading, not a mean of 16.
     - medium
     - The allowance on the step between the two mean codes follows the noise of a mean.
     - tests/test_trim.py, with that file refused (doc/notes/trim-contradicting-readings.md)
   * - R42
     - The pending list and the README gave the skew of the slice's gate as what keeps its two
       switches apart, but one gate drives both, so there is no skew. The 2.4 to 3.4 pC per edge
       that R25 counted is the plate's whole extracted load.
     - low
     - vref_overlap within 10 fC a conversion stands in place of a break-before-make circuit, and the
       pending row goes. The plate's capacitance holds its voltage, so the switch being turned off
       carries microamps.
     - power (row vref_overlap) at every corner (doc/notes/reference-switch-overlap.md)
   * - R43
     - The sampling loop has little margin: 20.7 ns against 20 ns at ss, and memory_lsb 0.058 of
       its 0.1 LSB. At the start of sampling the rail lines release about 0.5 ns after the
       transmission gates conduct.
     - low
     - Left for a later sizing.
     - convert (row history) at every corner
   * - R44
     - A reading check centred on a half-code step turns good parts away, because half an LSB apart
       a good part's expected step runs from about 0.2 to 0.8 codes with the offset's fraction.
     - high
     - A step from 0 to 1 code is accepted, widened by three standard deviations of the difference
       of the two means (3 x 0.5 x sqrt(2/n) codes).
     - tests/test_trim.py: the R41 file refused, good parts across ten LSB of offset with 0.1 to 0.3
       LSB rms of noise accepted, one reading an input accepted (doc/trim_procedure.md)
   * - R45
     - Cutting the comparator's noise from 0.27 to 0.2 LSB at ff with a wider input pair makes it
       kick harder, past the 1 LSB of systematic offset at trim zero.
     - high
     - Noise, kick, offset and decision time are sized in one step before the comparator is drawn
       (doc/notes/comparator-noise-and-kick.md).
     - comparator_noise, model_dynamic (project row enob_aim) and transitions at every corner
   * - R46
     - The documents said a noise-free part is left within 0.25 LSB, but the drawn trim weights are
       not half-LSB multiples.
     - low
     - Statements narrowed; doc/trim_procedure.md gives the weights and what they leave.
     - trim_range at every corner
