# Comparator kick at the code transitions

When the comparator's tail turns on, its input pair lifts both inputs. ref sits on C(ref) straight to
vss, but the top plate returns to the rails through the array and the bottom-plate switches, so during
the evaluation the top plate rises a little more than ref. Plates on vref return through PMOS series
pairs of about four times the NMOS pairs' resistance, so the kick grows with the share of the bit
capacitance that sits on vref at the decision. A positive kick reads as a lower input, so every
transition moves up, and the high codes move most. The note "Converter offset from the comparator's
kick" covers the first cut of the core and the switch sizing that brought the kick down.

## The transitions bench

The transitions bench (`tools/transitions.py run`) measures three code transitions at trim code zero
on transistors, on the schematic with the extracted array reduced to its ports. T(k) is the lowest
input that gives code k or more.

| transition | decision that sets it | share of bit capacitance on vref |
|---|---|---|
| T(51) | bit 0, dac at 51 | 0.050 |
| T(563) | bit 0, dac at 563 | 0.550 |
| T(972) | bit 2, dac at 972 | 0.950 |

All three searches run in one transient that pauses after each conversion has been read, 1060 ns
after its sampling instant. vin is a DC source, and its new level is set while the run is paused, so
the step lands 120 to 140 ns before the next sampling instant, inside the sampling phase. Each search
starts at the ideal level, whose code tells on which side the transition lies. A bracket of 1 LSB on
that side is checked by a second conversion (and doubled up to 8 LSB if it does not hold), then halved
four times, so each transition takes six conversions and is known to 1/32 LSB. The transient has no
noise, so the search is deterministic. The first conversion, at the ideal T(51), is the first after
reset, which the first_conversion_residue row holds within 0.1 LSB of later ones. A run that needs more than 36 conversions, a bracket that
never closes or a missing result line fails the bench. The same searches run on the model with its
noise off, to 0.001 LSB, with its parameters from the block runs at the bench's corner.

The transitions_agreement row holds the largest difference between transistors and model to
0.25 LSB at every corner.

## Before the model carried the kick

Runs: `signoff sim signoff/sar10.toml transitions --corner CORNER` at commit 8355eb5, schematic with
the extracted array reduced, model without a kick term. Transitions are in LSB of the input.

| corner | T(51) transistors | model | difference | T(563) transistors | model | difference | T(972) transistors | model | difference | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | 51.156 | 51.062 | +0.095 | 563.406 | 563.046 | +0.360 | 972.719 | 971.978 | +0.741 | 285 s |
| ss_1p08V_m20C | 51.156 | 50.940 | +0.216 | 563.219 | 562.925 | +0.294 | 972.344 | 971.862 | +0.481 | 282 s |
| ff_1p32V_85C | 51.156 | 51.054 | +0.103 | 563.594 | 563.036 | +0.558 | 972.906 | 971.964 | +0.942 | 283 s |

Every search took 18 conversions. The difference grows with the share on vref at every corner, as the
kick does, and reaches 0.94 LSB at ff, so the transitions row failed at all three corners. Nearly all
of the CPU is the paused transient, about 15 s a conversion with the reduction and the model's block
runs shared out.

## The kick in the model

The model now decides each bit on ref minus top, less the comparator's offset and a kick:

    kick = kick_zero + kick_slope * C(bit plates on vref) / C(all bit plates)

The share is taken from the model's own capacitances b9 to b0 and the dac lines at that decision, so
at T(k) it is close to k/1023. Because the share is nearly linear in the code, the kick is to first
order an offset and a gain error. The parameters kick_zero_mv and kick_slope_mv come from a block run
of the core at the bench's corner (`bench/comparator_kick.spice`, run by `model.block_parameters`).

The block run holds the dac lines with sources in place of the logic and runs on the array reduced
to its ports. It samples 0 V and keeps every bit line low, then samples vref and raises every bit
line at the release, so in both cases the top plate sits at ref when the comparator is clocked, as
it does at a transition. Each evaluation that is read follows another by 100 ns, as in a conversion,
because the tail node keeps the state the last evaluation left. The kick is top minus ref averaged
from the clock edge until the mean of the latch outputs reaches a quarter of vdd, less its value
1 ns before the edge. Up to that point both outputs rise together and the differential input is
integrated. Beyond it the cross-coupled pair regenerates, and what the inputs do then no longer
changes the decision. An earlier version of the deck, read at a fixed 1 ns into the evaluation, gave
0.11 and 0.67 mV at tt and 0.10 and 0.89 mV at ff, higher at the high code because it catches the
peak of the difference. A fixed time also ignores the comparator's speed, and the window is nearly
twice as long at ss.

| corner | kick_zero | kick_slope | LSB at the comparator | window | CPU of the block run |
|---|---|---|---|---|---|
| tt_1p20V_25C | 0.093 mV (0.11 LSB) | 0.417 mV (0.51 LSB) | 0.815 mV | 1.95 ns | 7.7 to 8.3 s |
| ss_1p08V_m20C | 0.080 mV (0.10 LSB) | 0.237 mV (0.29 LSB) | 0.821 mV | 3.5 to 3.7 ns | 7.9 to 8.2 s |
| ff_1p32V_85C | 0.134 mV (0.17 LSB) | 0.584 mV (0.72 LSB) | 0.807 mV | 1.9 ns | 9.0 s |

The CPU figures include the run that reads the array's draws, and come from runs of the deck by hand
on the same corners' netlists, so they are approximate.

## After the model carried the kick

Runs: `signoff sim signoff/sar10.toml transitions --corner CORNER` at commit 926eb23, schematic with
the extracted array reduced, model with the kick from its block run at the same corner.

| corner | T(51) transistors | model | difference | T(563) transistors | model | difference | T(972) transistors | model | difference | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | 51.156 | 51.202 | -0.046 | 563.406 | 563.442 | -0.036 | 972.719 | 972.579 | +0.140 | 262 s |
| ss_1p08V_m20C | 51.156 | 51.052 | +0.104 | 563.219 | 563.181 | +0.038 | 972.344 | 972.233 | +0.110 | 271 s |
| ff_1p32V_85C | 51.156 | 51.255 | -0.099 | 563.594 | 563.599 | -0.005 | 972.906 | 972.817 | +0.089 | 242 s |

The transistor transitions are the same as before to the last digit, as they must be with no noise.
The largest difference is now 0.140 LSB at tt, 0.110 LSB at ss and 0.099 LSB at ff, so the
transitions_agreement row holds at every corner. What is left, at most 0.14 LSB, has not been traced
further.

dc_trimmed holds its model_agreement row at both corners tried, with the model's codes taken again
from the same run's block figures to see what the kick changed.

| run (`signoff sim signoff/sar10.toml dc_trimmed`, schematic) | trim | error_max_lsb | model_error_max_lsb | inputs a code apart, without the kick | with the kick |
|---|---|---|---|---|---|
| ff_1p32V_85C, commit 926eb23 | sign 1, code 1 | 1 | 1 | 8 of 16 | 1 (0.11 V) |
| tt_1p20V_25C, commit eeca309 | sign 0, code 0 | 1 | 1 | 6 of 16 | 1 (0.47 V) |

A rerun of transitions at tt_1p20V_25C on commit eeca309 gave the same figures as above, in 246 s of
CPU.

model_dynamic now lists the switch cells too, so its block runs include the kick's and the SINAD
rows carry it.

## After the comparator's resize

The comparator now neutralises its tail step (doc/notes/comparator-noise-and-kick.md), and the kick
that the block run measures fell to a few hundredths of a millivolt. Runs: `signoff sim
signoff/sar10.toml transitions --corner CORNER` at commit b77b122, with the new slices of
doc/notes/bottom-plate-excursions.md as well.

| corner | kick zero, slope (mV) | T(51) transistors, model | T(563) transistors, model | T(972) transistors, model | largest difference | CPU |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | -0.008, -0.068 | 50.906, 50.952 | 562.910, 562.897 | 971.840, 971.790 | 0.050 | 363 s |
| ss_1p08V_m20C | -0.013, -0.025 | 50.969, 50.970 | 563.030, 562.939 | 972.030, 971.863 | 0.167 | 413 s |
| ff_1p32V_85C | 0.039, -0.081 | 51.156, 51.097 | 563.160, 563.032 | 972.090, 971.913 | 0.177 | 357 s |

On transistors T(972) less T(51) now moves by -0.07 to +0.06 LSB from its ideal 921, against
+0.56 LSB at tt and +0.75 LSB at ff before, and the row holds at every corner. The block run's slope
is now of the other sign at ff, where the transistors' high transition sits 0.18 LSB above the
model's. With the slope left out the model would sit within about 0.12 LSB there, so at this size
the block run no longer tells the kick's small residue apart from its own error. The CPU figures
were taken with up to eight runs sharing the machine.

model_linearity needs no kick, since its endpoint line takes out offset and gain.
