# Comparator kick at the code transitions

When the comparator's tail turns on, its input pair lifts both inputs. ref sits on C(ref) straight to
vss, but the top plate returns to the rails through the array and the bottom-plate switches, so during
the evaluation the top plate rises a little more than ref. Plates on vref return through PMOS series
pairs of about four times the NMOS pairs' resistance, so the kick grows with the share of the bit
capacitance that sits on vref at the decision. A positive kick reads as a lower input, so every
transition moves up, and the high codes move most. The note "Converter offset from the comparator's
kick" covers the first cut and the switch sizing that cut it to its present size.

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
noise, so the search is deterministic. A run that needs more than 36 conversions, a bracket that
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
