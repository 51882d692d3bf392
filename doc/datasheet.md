# sar10 datasheet

sar10 is a 10-bit charge-redistribution SAR ADC hard macro for IHP SG13G2, one per channel of a
multichannel PET light-sensor readout. It converts 0 to 1 V at 833.33 kS/s from a 10 MHz clock,
12 cycles a conversion, on a 1.2 V core supply (1.08 to 1.32 V) from -20 to 85 C. The input is
sampled straight onto the bottom plates of a binary-weighted cap_cmim array, with no track-and-hold,
while the top plate is held at the mid-scale line vcm. A signed seven-bit trim on the top plate,
set once in production, cancels the channel's offset.

Every figure below names the run that made it and whether it comes from transistors with the
drawn array extracted, from a schematic, or from the real-number model. The converter figures come
from transistors: the capacitor array is drawn, extracted (capacitance only) and reduced exactly to
its ports, and every other block is its hand-written SPICE netlist with estimated wire loads.
Nothing else is drawn yet.

## Pins

| pin | direction | function |
|---|---|---|
| vin | analog in | input, 0 to 1 V, sampled for the first two cycles of each conversion |
| vref | analog in | reference, 1.0 V |
| vcm | analog in | mid-scale, 0.5 V |
| vdda, vssa | supply | analog core, 1.2 V |
| vddd, vssd | supply | logic, 1.2 V |
| clk | in | 10 MHz |
| rst_n | in | asynchronous reset, active low |
| trim_sign, trim[6:0] | in | static offset trim code |
| data[9:0] | out | result, held for one conversion |
| valid | out | high for one cycle after each conversion |

The benches drive vin through 500 ohm, vref through 100 ohm, vcm through 2 kohm and clk through
50 ohm with 1 ns edges. These are the source impedances that every figure holds for.

## Timing

A conversion takes 12 clock cycles. The input is sampled during cycles 0 and 1, and the rising edge
that ends cycle 1 is the sampling instant. The comparator decides one bit in the low half of each
of cycles 2 to 11, and the edge that ends cycle 11 loads data, raises valid for one cycle and starts
the next sample.

```
cycle      0     1     2     3    ...    11    0
clk      /‾‾\__/‾‾\__/‾‾\__/‾‾\__ .... /‾‾\__/‾‾\__
smp      /‾‾‾‾‾‾‾‾‾‾‾\___________ .... ______/‾‾‾‾‾
cmp_clk  _______________/‾‾\__/‾‾ .... \__/‾‾\_____
dac      |last code   |bit 9|bit 8 .... |bit 0|code
data     |previous result          ....       |new
valid    ________________________ .... ______/‾‾‾‾\
```

After rst_n rises, the first rising edge of clk starts a sample, and the first valid comes 12 cycles
later. The first edge after reset loads no result.

| event | time |
|---|---|
| conversion rate | 833.33 kS/s (12 cycles at 10 MHz) |
| sampling window | 200 ns, cycles 0 and 1 |
| aperture | the rising clk edge that ends cycle 1 |
| latency, sampling instant to valid | 10 cycles, 1.0 us |
| first valid after rst_n rises | 12 cycles after the first rising edge |

The first conversion after reset starts with the array at code zero instead of the previous code.
It reads like the ones that follow: after a 1.9 us reset its top minus ref before the MSB decision
is within 0.1 LSB of the second conversion of the same input at every corner (row
first_conversion_residue), so the production trim counts it.

## Specification

Every figure in this section comes from `bash .ci/run` on a clean clone of commit c47acba (`signoff
run signoff/sar10.toml` and `signoff run signoff/sar10_array.toml`), with the corners of the locked
limits: tt_1p20V_25C, ss_1p08V_m20C (res, cap and hbt wcs) and ff_1p32V_85C (bcs). Later commits
change only the documents, the plots, the sweep range of `make datasheet-plots` and the wording of
signoff/pending. Where a row has
samples, the figure is the worst of 20 fixed mismatch seeds (200 for linearity_yield). "Transistors"
means every block on transistors with the drawn array extracted, reduced exactly to its ports with
the seed's own capacitor draws, and the logic co-simulated; "schematic" a block alone on its
netlist; "model" the real-number model with its parameters from block runs at the same corner.

| row (limit) | source | tt | ss | ff |
|---|---|---|---|---|
| converts_typical, converts_every_corner: largest code error, 20 conversions of nine DC levels, trim zero (2 LSB) | transistors | 0 | 0 | 1 |
| row 1, dc_after_trim: largest code error, 16 DC inputs after trim (2 LSB) | transistors | 0 | 1 | 1 |
| model_agreement: largest code difference, model against transistors, the same 16 inputs (1 LSB) | model and transistors | 1 | 1 | 1 |
| row 2, comparator_offset_sigma: offset sigma, 20 seeds (6 mV) | schematic | 1.12 | 1.13 | 1.18 |
| row 3, offset_after_trim: offset after trim, worst of 20 seeds (1 LSB, stretch 0.5 LSB) | transistors | 0.50 | 0.25 | 0.50 |
| row 3, trim_range: smaller reach less injection, at the comparator (24 mV) | transistors | 50.7 | 51.2 | 50.1 |
| row 4, linearity_yield: share of 200 seeds with DNL, INL and codes within the row (0.95) | model | 1.00 | tt only | tt only |
| row 5, sinad: 18.717 kHz, 1024 points, 23 periods (56 dB) | model | 59.8 | 60.1 | 59.7 |
| enob_aim: ENOB on the same record, the product's aim (9.6 bits, SINAD 59.55 dB) | model | 9.64 | 9.69 | 9.62 |
| sfdr_stretch (68 dB) | model | 78.3 | 78.7 | 78.5 |
| row 6, decision_time: at 0.42 mV overdrive (20 ns) | schematic | 5.10 | 9.15 | 3.65 |
| row 7, power: vdda, vref and vcm at trim code 127 (30 uW) | transistors | 14.99 | 13.45, no row | 17.58, no row |
| trim_step: largest step between adjacent signed trim codes (1 LSB) | transistors | 0.60 | 0.59 | 0.61 |
| trim_weight_order: weights out of order or of the wrong sign (0) | transistors | 0 | 0 | 0 |
| offset_tracking: converter offset at trim zero less the comparator alone, worst of the same seeds (1.25 mV) | transistors | 0.40 | 0.21 | 0.40 |
| first_conversion: code error of the first conversion of 0.585 V after a 1.9 us reset (2 LSB) | transistors | 0 | 0 | 0 |
| first_conversion_residue: its top minus ref before the MSB decision against the second conversion (0.1 LSB) | transistors | 0.002 | 0.013 | 0.004 |
| reset_gate_stress: largest voltage across the reset cell (1.65 V) | transistors | 1.48 | 1.50 | 1.46 |
| slice_stress, slice_stress_power: largest voltage across any device of the switch slices and the sampling driver, convert and power (1.65 V) | transistors | 1.43 | 1.31 | 1.55 |
| top_plate_min: lowest top plate (at least -0.3 V) | transistors | 0.014 | 0.013 | 0.032 |
| bottom_plate_min: lowest bottom or trim plate over convert (at least -0.3 V) | transistors | -0.105 | -0.124 | -0.122 |
| bottom_plate_min_power: the same over power, trim code 127 (at least -0.3 V) | transistors | -0.186 | -0.161 | -0.207 |
| bottom_plate_max: vdd less the highest bottom plate (at least -0.3 V) | transistors | 0.142 | 0.019 | 0.264 |
| vcm_error: vcm pin against its source at the sampling instant, 20 conversions (0.1 LSB) | transistors | 0.022 | 0.090 | 0.006 |
| history: spread of top minus ref before the MSB decision of 0.45, 0.55, 0.62 and 0.70 V, each after three codes (0.1 LSB) | transistors | 0.007 | 0.057 | 0.039 |
| transitions_agreement: T(51), T(563) and T(972) at trim zero, largest difference of model and transistors (0.25 LSB) | model and transistors | 0.196 | 0.050 | 0.206 |
| vref_overlap: charge a conversion passes from vref to ground while both switches of a slice conduct, trim code 127 (10 fC) | transistors | 0.23 | 0.02 | 0.76 |
| array_reduction: reduced port matrix against .ac of the extracted array, largest relative entry difference, nominal and 3 seeds (1e-4) | extracted array | 4.8e-6 | 4.6e-6 | 4.3e-6 |
| array_reduction_draws: transistor delvto, full against reduced converter deck, 3 seeds (0 mV) | transistors | 0 | 0 | 0 |
| array_reduction_codes, array_reduction_msb_residue: codes 307 and 716 on both arrays (0), MSB residue difference (0.05 LSB) | transistors | 0, 0.023 | tt only | tt only |
| logic_bench, logic_reset_unknowns: failures of the Verilator bench around the model, outputs unknown after reset in Icarus (0, 0) | logic | 0, 0 | | |
| logic_setup_slack, logic_hold_slack, logic_route_violations: routed, slow and fast Liberty with 5% derate (0 ns, 0 ns, 0) | logic flow | 23.32 ns, 0.11 ns, 0 | | |

The lowest plate over convert is t6 at tt and ff and b5 at ss, and the most stressed slice device
is the sampling driver's first long-channel stage (xdriver.xc1n), whose output swings 0.19 V past
its rails when smp switches. No plate set on a decision edge falls below -0.01 V any more. Before,
the MSB plate's fall dragged bit 8 to -0.33 V at ff, with 1.65 V across the bit 8 slice. Each bit
8 to 0 slice now turns its ground switch on through a slow-rising gate of its own, so a cleared
plate falls only once the plate set on the same edge has left ground
(doc/notes/bottom-plate-excursions.md).

Row 1 (dc_after_trim) is within 1 LSB at every corner. In the first run on the reduced array one
input of sixteen (0.59 V, converted after 0.41 V) read 2 LSB low at ss_1p08V_m20C, because the
sampled charge remembered the previous code. The convert bench now converts four inputs from 0.45 to
0.70 V, where the sampling gates are weakest, three times each after different codes, and the
history row holds the spread of each within 0.1 LSB. Two faults made that memory: the switches that
take the MSB trial at the sampling instant kicked their plates while the top plate was being
released, and the sampling loop was too slow at 0.55 V. Each bit 8 to 0 slice now has its series
switch on the plate side, and the gates are twice as wide (doc/notes/sampling-memory.md). The vcm
row is the project's own, tighter than the plan's budget for a single channel.

The power row runs at trim code 127 with trim_sign low, so every trim slice switches in each
conversion. In each bit 8 to 0 slice the ground switch now has a gate of its own that turns on
late and off early, and the charge that passes from vref to ground while both switches conduct is
under 1 fC a conversion, against 11.5 pC that vref gives the array (doc/notes/reference-switch-overlap.md).

The comparator's common-mode kick at each evaluation reaches the top plate through the array and
the plate switches, and ref straight from C(ref). Before this build it grew with the number of bits
at 1, and at ff 0.55 V read 562 in place of 563. The comparator now neutralises its tail step, so
the kick's code-dependent part is under 0.05 LSB at every corner, and the model carries what is
left as a zero and a slope with the share of the bit capacitance on vref
(doc/notes/comparator-noise-and-kick.md). The transitions bench finds T(51), T(563) and T(972)
to 1/32 LSB on transistors in one paused transient and on the model to 0.001 LSB:

| transition at trim zero (LSB) | tt transistors | tt model | ss transistors | ss model | ff transistors | ff model |
|---|---|---|---|---|---|---|
| T(51) | 51.094 | 50.999 | 50.969 | 51.019 | 51.094 | 51.101 |
| T(563) | 563.031 | 562.938 | 563.031 | 562.991 | 563.219 | 563.013 |
| T(972) | 972.031 | 971.835 | 971.906 | 971.917 | 972.094 | 971.888 |

No schematic-array figures of this build exist, because every whole-converter bench takes the
extracted array. The reduction is exact to the printed digits of the array_reduction rows. The
conversions on the extracted array itself differ by its own rshunt leak, so array_reduction's two
check conversions run at rshunt 1e13, where the extracted top plate sits 0.30 LSB lower by bit 0
(0.54 LSB at the configuration's 5e11, doc/notes/array-reduction.md). Of the first transistor
build, which had the array on its schematic and a different switch design, the README keeps only
the CPU row.

## Offset trim

The offset trim adds or removes up to 63.5 LSB in nominal steps of half an LSB (the largest step on
transistors is 0.61 LSB, row trim_step). A tester converts two DC inputs a quarter LSB either side
of the ideal transition from code 306 to 307, 16 times each, and tools/trim.py turns the codes into
trim_sign and trim[6:0], counting half an LSB a step. The drawn trim weights are not exact half-LSB
steps, so a noise-free part can be left more than 0.25 LSB off: up to 0.73 LSB over the +-24 mV that
the trim must cover, by arithmetic on the weights that trim_range measures (doc/trim_procedure.md,
Drawn trim weights). That is within row 3's 1 LSB, but not within its 0.5 LSB stretch over that
whole range. The procedure refuses readings that disagree beyond what
the comparator's noise allows, among them an upper input whose mean code reads below the lower one's
(doc/notes/trim-contradicting-readings.md). doc/trim_procedure.md gives the inputs, the data format, the
arithmetic, the errors and the tester time, and the study on the model behind the repeat count.

The trim bench runs the procedure on transistors with one reading an input, because the
transistor runs have no noise. It makes the two trim inputs at trim zero
and, at the new code, four checks 0.25 LSB apart, all in one transient, on each of the 20 seeds of
the comparator offset row at every corner. All 60 seed runs ran through, with offsets of -4.5 to
+2.5 LSB at trim zero and within 0.5 LSB after trim. The plot shows each seed's offset at trim zero
and after trim.

![offset before and after trim](plots/trim_offsets.png)

## Linearity and dynamic range on the model

The real-number model (model/sar10_model.sv) takes the bit and trim capacitances and C(top) from
the extracted array reduced to its ports, the comparator's offset from the comparator-alone bench at the
same seed, its input noise from .noise, the reset pair's systematic offset from a run of the
pair on its array load, and the comparator's kick from a run of the core with every bit plate on
ground and then on vref, all at the bench's corner. doc/notes/model-real-number.md describes it.

| figure (model_dynamic) | tt | ss | ff |
|---|---|---|---|
| SINAD (dB) | 59.8 | 60.1 | 59.7 |
| SFDR (dB) | 78.3 | 78.7 | 78.5 |
| THD, harmonics 2 to 10, noise off (dB) | -81.3 | -85.2 | -88.9 |
| SFDR, noise off (dB) | 76.8 | 75.7 | 77.7 |
| ENOB (bits) | 9.64 | 9.69 | 9.62 |
| comparator input noise, .noise estimate (uV rms) | 133 | 114 | 143 |
| the same in LSB at the input (LSB rms) | 0.165 | 0.139 | 0.178 |
| systematic offset at trim zero, reset pair on its array load (mV) | -0.000 | -0.019 | 0.029 |
| comparator kick, every bit plate on ground, and its slope to every plate on vref (mV) | -0.008, -0.073 | -0.014, -0.020 | 0.043, -0.110 |
| C(top) at the comparator (pF) | 4.844 | 5.171 | 4.516 |
| one LSB at the comparator (mV) | 0.810 | 0.817 | 0.803 |

Over the 200 seeds of model_linearity at tt the largest DNL was 0.242 LSB and the largest INL 0.181
LSB, with no missing code, so every seed passed. The linearity plot shows the range of DNL and INL
at each code over the 200 seeds, and each seed's largest DNL and INL against row 4. The comparator's
input-referred noise is a .noise estimate of the input pair frozen halfway through its integration,
because ngspice has no periodic noise analysis (doc/notes/comparator-noise.md). The sine is -0.5
dBFS, 0.472 V about 0.5 V, 23 periods in 1,024 points at 18.717 kHz, with comparator and kT/C noise
drawn from seed 1. model_agreement compares the model with the transistors on dc_trimmed's 16 inputs
at the same trim code, with noise off.

On a 1,024-point record with the comparator's noise, the largest spur is a noise bin and not a
harmonic, so the SFDR row gives the highest bin of the noise floor rather than the converter's
distortion. The same bench converts the sine a second time with noise off and prints its THD over
harmonics 2 to 10 and its SFDR, which the table gives. With noise off the largest spur (about
77 dB) is still not a harmonic, because THD stays at -81 to -89 dB, so it is the quantisation of
this coherent record.

![model linearity](plots/model_linearity.png)

![model spectrum](plots/model_spectrum.png)

## Comparator

The comparator is a StrongARM latch with PMOS inputs, followed by a NOR SR latch. Its pair runs
near weak inversion and integrates onto about 55 fF on each middle node, which sets its noise,
with cascodes that hold the pair's drains and neutralising devices that return the charge of the
tail's step to the inputs (doc/notes/comparator-noise-and-kick.md). Row 6 takes half an LSB at the
comparator (0.42 mV), where ss gives 9.15 ns against 20 ns and the plan's 10 ns. comparator_delay
also gives the supply charge of one conversion, ten evaluations with their precharge and 200 ns of
sampling at the idle current: 3.85 pC at tt, 2.73 pC at ss and 5.33 pC at ff. The plot comes from
the overdrive sweep that `make datasheet-plots` runs through signoff sim on the schematic
comparator, whose 0.42 mV points equal the CI run's decision_time figures.

![decision time against overdrive](plots/decision_time.png)

## Power

The power bench converts mid-scale four times at trim code 127 and averages from the second
conversion, on transistors with the extracted array at tt_1p20V_25C: 14.99 uW in all, of which
5.36 uW from vdda, 9.62 uW from vref and 0.009 uW from vcm, against 30 uW. The logic and the input
source are excluded. vref gives 11.5 pC a conversion in peaks of up to 1.02 mA. It charges the
extracted bottom plates at every trial, with their coupling to the other plates and to substrate,
so it takes most of the power. The comparator's integrating capacitors raised vdda's share from
3.22 uW in the CI run of a2a2f09. ss gives 13.45 uW and ff 17.58 uW.

## The drawn array

The capacitor array and the trim array are one common-centroid array of 33 by 33 unit cells in a
ring of 136 dummy cells, drawn by layout/sar10_array.py from the kit's cmim PCell. Each cell holds
one series pair of 2 um by 2 um devices and its private midpoint. Bits 9 to 4 and the trim weights
are placed symmetric about the centre, and bits 3 to 0 and the dummy unit sit at the centre.

| figure (sar10_array, extracted, no mismatch) | tt | ss | ff |
|---|---|---|---|
| largest DNL from the drawn capacitances (project row at most 0.2 LSB, locked row 0.5 LSB) | 0.077 | 0.073 | 0.083 |
| C(array), bits 9 to 0 and the dummy unit (pF) | 4.018 | 4.325 | 3.711 |
| C(top), every plate and wire on the top plate (pF) | 4.768 | 5.093 | 4.442 |
| C(top)'s wiring and shields (fF) | 504 | 504 | 504 |

The array is 78,983 um2. The kit's KLayout DRC deck finds no violation in the rules that signoff ran.
Signoff notes that density rules run only on cells marked for them, which the array is not, and that
antenna rules are not run, so neither set was checked. LVS matches 2,178 devices and
20 ports. The extracted netlist holds 2,450 cap_cmim devices, and the 272 of the ring's 136 dummy
cells have both plates on vssa and are not among the devices that LVS compares. The planted layout fault
(a unit of bit 9 wired to bit 8) fails LVS.
`make kit-rules` measures two of the kit's rules with our own script (layout/kit_rules.py): the
array holds no N+ active, so the tie reach of LU.b has nothing to measure, and no space beside a
wide Metal1 to Metal5 or TopMetal2 line is below the kit's wide-line rules.

![drawn capacitor array](sar10_array_layout.png)

## What was run and what was not

Run, in the CI run named above, at all three corners: convert, dc_trimmed, first_conversion,
power, trim_range, transitions, comparator_delay and model_dynamic, the comparator offset and the
trim bench on the same 20 seeds, and array_reduction nominal and on three seeds. At tt only:
model_linearity on 200 seeds, and array_reduction's two conversions on the extracted array. Once,
with no process corner: the logic bench and the logic flow. The array's own sign-off ran its bench
at all three corners, with DRC, LVS and extraction. The three planted faults each failed their row:
the MSB slices' controls swapped (converts_typical), the comparator's input pair at a tenth of its
width (enob_aim, because it no longer takes SINAD below row 5's 56 dB, signoff/pending), and the
logic's comparator enable one cycle too long (logic_bench).

signoff did not run comparator_noise and topreset, because no row uses them. The model's block runs
take the comparator's .noise and the reset pair's offset themselves. The plots come from the same
run's folders and from an overdrive sweep of comparator_delay at each corner
(`make datasheet-plots`).

Not run: any block other than the array drawn or extracted, the kit's density and antenna rules on
the array, a transient noise simulation of the converter (the model carries the noise), the second
channel and its crosstalk through a shared vcm, a bench with trim_sign high that looks at the
plates, and the trim repeat study at any corner but tt on seed 1 (doc/trim_procedure.md).
`make crossings` last ran on commit 76b643b, before this build's trim, model and logic work, the
resized sampling gates and switch stacks, the comparator's resize and the slow ground gates, and its report is doc/crossings.md.
