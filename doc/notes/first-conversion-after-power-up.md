# First conversion after power-up

bench/first_conversion.spice brings the supplies, vref, vcm and a 0.8999 V input up from 0 V over
300 ns and holds rst_n low until 1920 ns. The logic holds top_rst high through its reset, so the
reset cell sees rst high from power-up and its boost capacitor is never charged before the first
release. At ss_1p08V_m20C the first code came out 663 against an ideal 921 (schematic). The switch
gate sat at 0.97 V just before the first release, the top plate never came down to vcm from where
the input ramp had lifted it, and top minus ref was still 222 mV at the sampling instant. At
ff_1p32V_85C the unboosted gate (1.19 V) is enough and the code was 920.

The whole-converter decks hid this, because the logic's output bridges start low at the operating
point and rise at time zero, which looks to the reset cell like a release followed by a fresh reset.

No static circuit can hold a gate above vdd through a reset of any length, so the cure is in the
logic's reset rather than in the cell. The logic now resets with top_rst and smp low and the cycle
counter at its last cycle, and holds data and valid on the first edge after the release. The boost
capacitor is then charged through the whole reset, and the first conversion opens with a full
two-cycle sampling phase behind a boosted gate. The fixture releases rst_n at 20 ns instead of
120 ns, so the first sampling instant stays at 250 ns in every deck. A copy of the tree with that
change (and the vcm and vref boost of topreset-gate-stress.md) gave these results on the same
bench, before the faster switch slices and the drawn array.

| first_conversion, schematic | gate before the first release | top minus ref at the sampling instant | code (ideal 921) |
|---|---|---|---|
| ss_1p08V_m20C | 1.42 V | 0.030 mV | 921 |
| ff_1p32V_85C | 1.40 V | 0.067 mV | 920 |

On the tree with the faster slices (schematic array, `signoff sim ... first_conversion --schematic`)
the first code was 921 at ss_1p08V_m20C and 919 at ff_1p32V_85C.
