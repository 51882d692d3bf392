# Real-number model of the analog core

model/sar10_model.sv stands in for sar10_core under rtl/sar10_ctrl.sv. It keeps the charge of the
array from the falling edge of top_rst, so with the bottom plates at V(i) the top plate sits at
vcm + sum C(i) (V(i) - V(i) at release) / C(top). The array plates follow vin while smp is high
and vref or ground by dac after it, and the dummy unit goes to ground. A selected trim plate steps
from ground to vref as sampling ends, or from vref to ground with trim_sign set, as in
spice/sar10_trimswitch.spice and spice/sar10_smpdriver.spice, so trim_sign 0 lowers the codes. The
comparator decides on the rising edge of cmp_clk and cmp holds until the next decision. It sets cmp
when ref - top is above its offset plus a Gaussian draw, so a positive offset lowers the codes.

model/sar10_convert.sv wraps the logic and the model for Verilator (`make model`, into
build/model/). It converts one level a line from +inputs=FILE and prints `code INDEX CODE`.
tools/model.py writes the parameter file, runs the binary and runs the block simulations.

## Parameters

The model reads a file of `name value` lines named by +model_parameters=FILE, so one build serves
every corner and seed. A missing or unknown name stops the run. tests/cases/model_ideal.par is an
ideal core (Cu = 3.2 fF, no parasitic, offset or noise).

| name | unit | from |
|---|---|---|
| c_b9_ff to c_b0_ff, c_bd_ff, c_t6_ff to c_t0_ff | fF | transfer capacitance of each plate to the top plate |
| c_top_ff | fF | whole of C(top), every plate, wire, the reset pair and the comparator's input |
| comparator_offset_mv | mV | bench/comparator_offset.spice at the same seed |
| noise_uv_rms | uV | bench/comparator_noise.spice (.noise estimate) |
| systematic_offset_mv | mV | bench/reset_offset.spice, top minus ref 45 ns after the release |
| sampling_noise_uv_rms | uV | kT/C of C(top) and C(ref), sqrt(2 kT / C(top)) |
| seed | | noise draws (splitmix64 and Box-Muller, drawn per decision and per release) |

bench/reset_offset.spice holds the comparator (in precharge), the reset pair and the array in the
core's order, with the core's wire loads and the fixture's vcm and vref resistors. It reads the
offset in a transient, then C(top) and every plate's capacitance by AC with the switches open. The
capacitances come from this deck rather than bench/array.spice, because ngspice draws mismatch in
instance order. At seed 1 the array bench read b9 = 2008.80 fF and this deck 2008.60 fF, the value
of an array drawn after the comparator and the reset pair, as in the converter. model_linearity
still uses bench/array.spice, since there only the spread over seeds counts.

## What the model leaves out

The model has no memory between conversions: the plates take vin exactly while smp is high, whatever
code the last conversion left. On transistors the convert bench converts 0.45, 0.55, 0.62 and 0.70 V
three times each after different codes, and the largest spread of one input's top minus ref before
the MSB decision is 0.058 LSB at ss_1p08V_m20C, 0.007 LSB at tt_1p20V_25C and 0.039 LSB at
ff_1p32V_85C (CI run of a2a2f09, reduced extracted array, row history within 0.1 LSB). Rows 4 and 5 rest on this.

Nor does it hold the comparator's kick. At each evaluation the comparator pushes charge into both
inputs, and the top plate reaches ground through the array and the switches of its plates while ref
has C(ref). A plate on vref sits behind a slower PMOS switch than one on ground, so top minus ref
moves further the more plates are on vref. Two ns into the bit 0 evaluation at ss it moved 0.086 mV
at code 51 and 0.380 mV at code 972, a spread of 0.35 LSB over the twenty convert inputs (figure
comparator_kick_lsb, CI run of a2a2f09). At tt the spread is 0.69 LSB and at ff 1.12 LSB, but there
the latch has partly regenerated 2 ns in (decision time 3.0 and 2.3 ns at half an LSB), so those
figures hold some of the decision's own kick. This acts as a code-dependent offset of a fraction of
that size at the last decisions, about a gain error, which the trim at code 306 does not remove. The
convert codes stay within 1 LSB at every corner with it.

## Benches

model_linearity runs the array bench at its seed and finds all 1023 transition levels by bisection
with noise off, every level in the same model call, 20 calls to 1e-3 LSB. DNL and INL come from
tools/linearity.py with the LSB taken from the end transitions. model_dynamic runs the three block
decks and converts 1024 points of a 23-period sine at -0.5 dBFS (0.472 V amplitude about 0.5 V),
with comparator and kT/C noise at seed 1. tools/spectrum.py takes SINAD and SFDR with no window.

| run (model, extracted array, schematic comparator and reset pair) | tt_1p20V_25C | ss_1p08V_m20C | ff_1p32V_85C |
|---|---|---|---|
| model_dynamic sinad_db | 58.65 | 59.42 | 58.37 |
| model_dynamic sfdr_db | 77.9 | 78.4 | 78.2 |
| comparator noise (uV rms) | 203 | 162 | 219 |
| systematic offset at trim zero (mV) | -0.017 | -0.035 | 0.014 |
| C(top) at the comparator (pF) | 4.816 | 5.142 | 4.490 |
| model_linearity, seeds 1 to 3, dnl_max_lsb | 0.059 to 0.114 | not run | not run |

With the comparator's input pair at a tenth of its width (tests/faults/comparator_input_pair_tenth.patch,
`signoff sim` on a patched copy) the noise rises to 534, 427 and 564 uV and SINAD falls to 54.06,
55.53 and 53.68 dB at the three corners.

One seed of model_linearity costs 2.0 s of CPU (1.7 s of it the array's AC run), and one corner of
model_dynamic 12 s with the netlisting. The reset deck first took 30 s, because `tran 0.1n` caps
the step at 0.1 ns over 1.46 us. Two short resets, `tran 5n` and KLU for the AC readings alone
brought it to 2.8 s, with the offset within 2 uV of the first deck's. KLU was slower for the
transient (9 s), so the deck switches to it after the transient.

## Limits of the model

The systematic offset holds the reset pair's injection only. The comparator's kick through the
bottom-plate switches (about 0.2 mV at tt, doc/notes/comparator-kick-offset.md) and any DAC
settling error are not in it, because neither the switch slices nor the driver are among the
model's block runs. Before the two-input trim, on the dc_trimmed transistor runs of the time (no
mismatch, one-input trim), the model's codes differed from the transistors' by 1 LSB at tt and ff
and by 2 LSB at ss, where 0.59 V read 602 on transistors against 604 ideal and on the model. With
the two-input trim and the model wired into dc_trimmed, model_agreement was 1 LSB at every corner
in the CI runs of commits b6db499 and d13f708.
