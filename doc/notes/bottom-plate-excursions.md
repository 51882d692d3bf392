# Bottom plates below ground at a clear-and-set edge (design review R39)

At every decision edge where the comparator clears bit k, the logic sets bit k-1 on the same edge.
Plate k falls from vref to ground and plate k-1 rises from ground to vref. The two edges are far
from equal. A cleared plate falls through an NMOS switch with its gate at vdd, in about 0.4 ns at ff.
A set plate rises through the reference path, whose series PMOS (XSQ) has only vref less the plate
voltage across its gate, so it charges the plate at a nearly constant current. b8 rose at 0.24 V/ns
at ff and took 6.5 ns to reach 90%, and 12 ns at ss. While plate k-1 is still near ground, plate
k's fall couples into it through the drawn array (583 fF from b9 to b8) and through the top plate,
and drags it below ground.

The worst pair is the MSB and bit 8. The MSB slice has no series switch, so b9 falls fastest, and b8
is the largest plate that rises. Every plate that sits on ground is pulled down as well, b7 to
-0.18 V at ff.

## How convert and power measure it

bench/excursions.spice is included by convert and by power after the transient. From the first
sampling instant on it prints the lowest and highest voltage of every bottom and trim plate, and
the largest voltage across any oxide or junction of every device of the switch slices and the
sampling driver (gate to drain, source and bulk, drain and source to bulk, and an n-well to vss).

| figure | meaning | row, limit |
|---|---|---|
| bottom_plate_min_v | lowest of b9 to b0, bd, t6 to t0, with the plate named | bottom_plate_min (convert), bottom_plate_min_power (power), at least -0.3 V |
| bottom_plate_headroom_v | vdd less the highest plate | bottom_plate_max (convert), at least -0.3 V |
| slice_stress_v | largest voltage across any device, with the device named | slice_stress (convert), slice_stress_power (power), at most 1.65 V |
| top_plate_min_v | lowest top plate | top_plate_min (convert), at least -0.3 V |

tests/test_excursions.py runs the same lines on a stand-in core whose every node is a source.

## Before the change

The circuit of commit cb6294f with the benches of commit 15f0d59, `signoff sim
signoff/sar10.toml convert --corner NAME` and `signoff sim signoff/sar10.toml power --corner
ff_1p32V_85C`, schematic with the reduced extracted array:

| figure | convert ss_1p08V_m20C | convert ff_1p32V_85C | power ff_1p32V_85C |
|---|---|---|---|
| bottom_plate_min_v | -0.306 (b8) | -0.326 (b8) | -0.333 (b8) |
| b7_min_v | -0.132 | -0.180 | -0.183 |
| b6_min_v | -0.113 | -0.157 | -0.158 |
| b4_min_v | -0.089 | -0.113 | -0.232 |
| bd_min_v | -0.079 | -0.082 | -0.291 |
| slice_stress_v | 1.386 (xb8.xtp) | 1.646 (xb8.xtp) | 1.653 (xb8.xtp) |
| bottom_plate_headroom_v | 0.047 | 0.280 | 0.279 |
| top_plate_min_v | 0.010 | 0.029 | 0.071 |
| cpu_seconds | 320.0 | 264.6 | 50.2 |

At ff the stress is the n-well of bit 8's sampling PMOS (XTP), at vdd, over b8 at -0.33 V. power at
ff fails both of its new rows and convert fails bottom_plate_min at both corners.

power also showed a second event. b4 at -0.23 V and the dummy plate bd at -0.29 V are not at a
decision edge but 3.5 ns after the edge that starts sampling. With trim code 127 and sign low every
trim plate drops from vref to ground on conv's falling edge. By then the ground switch of bd (gated
by conv) is off and its transmission gate not yet on, so bd floats while the trim plates fall next
to it. b4 is still on its ground switch, but that switch is small and the trim plates fall within
0.5 ns.

## The cure

A cleared plate now waits before it falls, so the plate set on the same edge has already started to
rise. Waiting for the set plate to reach vref would take 6.5 ns at ff and 12 ns at ss, far more than
the decision time allows, but it is enough that the set plate has left ground by about 0.2 V when
the coupled step arrives.

| block | change | added devices |
|---|---|---|
| sar10_bpswitch (bits 8 to 0) | the ground switch XSN has its own gate ng, pulled down by XGN from dac and pulled up through a long PMOS (XGL, gate on vss, w/l of (wn + 2u)/8u) that a short PMOS (XGP) switches from dac, with a 0.5u/0.5u PMOS capacitor (XGC) on ng | 4 each, 36 in all |
| sar10_msbswitch | the NOR's dac PMOS (XO2P) is 1u/1.5u instead of 1.2u/0.13u | none |
| sar10_dummyswitch | the ground switch is gated by tgp, not conv, so bd is held until its transmission gate opens | none |
| sar10_smpdriver | the sign-low trim phase comes from a new NOR(convb, smp) (trimconv), which rises with conv but falls with smp, four stages before conv | 4 |

On a clearing edge the reference switch still turns off at once (dacb or pg), and the ground switch
turns on only when ng has crossed its threshold, so the plate floats meanwhile and the two switches
never conduct together. On a setting edge XGN turns the ground switch off through less gate than
dacb carries, so it is off before the reference switch turns on. The delay depends only on ng's own
load, so a wider reference switch (wp) does not change it. A wider reference switch would let the
set plate rise faster and so needs less delay, not more.

The first version drove a long XGP straight from dac, with no capacitor. In bits 3 to 0 ng then
carries only a 0.3u gate, and dac's edge, through the long gate and through XGN's channel charge,
took ng 0.4 V above vdd and 0.5 V below ground. convert at ff gave slice_stress_v = 1.72 V on
xb1.xgn. With XGL's gate on vss and the 4 fF of XGC, ng stays within 0.12 V of the rails.

The trim plates with sign low now drop as sampling starts while every other plate is still held
by its own switches, like at any decision edge. The sign-high phase (convb) is unchanged.

Two conversions (0.0015 V, then 0.4995 V, and at ss a third) clear every bit from 9 to 1 and set the
one below it. The cleared plate was half way down after the times below, and no set plate went
lower than -0.008 V at any pair. The cleared MSB floats up to 1.06 V meanwhile.

| pair | ff_1p32V_85C | ss_1p08V_m20C, trim code 127 |
|---|---|---|
| b9 cleared, b8 set | 1.6 ns | 2.7 ns |
| b8 cleared, b7 set | 1.3 ns | 2.6 ns |
| b6 cleared, b5 set | 1.6 ns | 3.3 ns |
| b5 cleared, b4 set | 2.2 ns | 4.3 to 4.9 ns |
| b3 cleared, b2 set | 2.1 ns | 4.3 to 5.0 ns |
| b1 cleared, b0 set | 1.4 ns | 2.8 to 3.0 ns |

Top minus ref moved no more than 0.002 LSB between 40 ns and 49 ns after any decision edge at
either corner, the same as before the change, so every plate still settles well before the
comparator fires at 50 ns. These figures come from scratch decks built from the convert deck with
the schematic slices and the reduced extracted array, not kept.

## After the change

The circuit of commit ad0a790, `signoff sim signoff/sar10.toml BENCH --corner NAME`, schematic with
the reduced extracted array. first_conversion at ss_1p08V_m20C gave an error of 0 LSB and a first
residue of 0.016 LSB. power at ss_1p08V_m20C gave bottom_plate_min_v = -0.161 V (b4), slice_stress_v
= 1.309 V, 0.018 fC of overlap and 12.17 uW.

| figure | convert ss_1p08V_m20C | convert tt_1p20V_25C | convert ff_1p32V_85C | power tt_1p20V_25C | power ff_1p32V_85C |
|---|---|---|---|---|---|
| bottom_plate_min_v | -0.124 (b5) | -0.106 (t6) | -0.122 (t6) | -0.186 (b4) | -0.207 (b4) |
| b8_min_v | -0.118 | -0.045 | -0.057 | -0.004 | -0.004 |
| b7_min_v | -0.087 | -0.072 | -0.077 | -0.074 | -0.079 |
| b4_min_v | -0.084 | -0.052 | -0.056 | -0.186 | -0.207 |
| bd_min_v | -0.071 | -0.083 | -0.095 | -0.122 | -0.149 |
| slice_stress_v | 1.309 (xdriver.xc1n) | 1.429 (xdriver.xc1n) | 1.552 (xdriver.xc1n) | 1.428 (xdriver.xc1n) | 1.552 (xdriver.xc1n) |
| bottom_plate_headroom_v | 0.021 | 0.144 | 0.265 | 0.146 | 0.269 |
| top_plate_min_v | 0.010 | 0.011 | 0.029 | 0.145 | 0.160 |
| error_max_lsb | 1 | 1 | 1 | | |
| memory_lsb | 0.055 | 0.007 | 0.039 | | |
| vcm_error_lsb | 0.081 | 0.019 | 0.010 | | |
| reset_stress_v | 1.499 | 1.483 | 1.463 | | |
| overlap_edges_fc | | | | 0.234 | 0.780 |
| total_uw | | | | 12.928 | 14.502 |
| cpu_seconds | 303.4 | 299.5 | 313.8 | 91.6 | 63.9 |

Every row passes. Before the change convert at ss gave memory_lsb 0.058 and vcm_error_lsb 0.087,
and power at ff 1.08 fC of overlap and 14.34 uW.

The slices add 40 MOSFETs to the 240 of the core. cpu_seconds moved by up to 15% between runs of
one deck as the machine's load changed, so the cost was also measured on a scratch deck of three
conversions at ff, with the old and the new slices, four times.

| scratch deck, three conversions at ff_1p32V_85C | old slices | new slices |
|---|---|---|
| accepted and rejected time points | 6,625 and 2,055 | 6,734 and 2,115 |
| transient iterations | 30,549 | 31,054 |
| total analysis time, run side by side | 55.0 s | 62.4 s |
| the same, again | 57.9 s | 51.9 s |
| the same, again | 37.9 s | 48.1 s |
| one after the other | 62.9 s | 56.1 s |

The time points and iterations grew by under 2%. The times scatter by more than the change
itself, and their means differ by 2%. Counting 0.2% of a conversion for each added MOSFET,
the 40 devices cost about 8%.

## What is left

- At the start of sampling with trim code 127, b4 still dips to -0.21 V at ff and -0.19 V at tt
  (power). It is held by its ground switch, the smallest of the array's upper bits, while the trim
  plates next to it fall from vref within 0.5 ns. A slower phase edge (XTC2N at l=1u) moved the
  trim fall into conv's edge and only gained 10 mV, with twice the overlap charge, so it was not
  kept.
- With sign high the trim plates still fall on conv's rising edge, while bits 8 to 0 float between
  their transmission gates and their rails. No bench runs trim codes with sign high and looks at
  the plates.
- slice_stress_v at ff is now set by the sampling driver's first long-channel stage (XC1N). Its
  output s1 goes to 1.56 V and -0.19 V as smp switches, because the channel of the conducting
  L=1u device couples smp's edge into s1. It was there before (1.558 V) behind bit 8's 1.65 V.
  The four L=1u stages set how long the transmission gates stay on after the top plate is
  released, so they were left alone.
