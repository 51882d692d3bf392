# Comparator noise and kick, sized together

The comparator of cb6294f met its own rows but held the converter back in two ways. Its input noise
(0.20 to 0.27 LSB rms at the comparator) kept the model's SINAD at 58.4 to 59.5 dB, below the 59.55
dB of an ENOB of 9.6. And the common-mode charge it pulls from both inputs when it evaluates reached
the top plate through the array and the plate switches, but reached ref straight from C(ref). The
plates on vref return that charge through the PMOS series switches and the 100 ohm of the vref
source, so the difference it left between top and ref grew with the number of bits at 1. At ff it
flipped 0.55 V from 563 to 562. A wider input pair would have cut the noise but kicked harder, so
the two were sized together.

## What sets each figure

The pair runs near weak inversion, where its input noise follows the charge the middle nodes take
during integration and hardly the pair's width or current. Capacitance on the middle nodes therefore
buys noise, and the tail current buys back the decision time.

We measured the kick on the converter with a scratch deck of three conversions (0.05, 0.55 and 0.95
V, the first three of convert), reading top minus ref 1 ns before the bit 0 evaluation and 1 ns into
it. Most of the code-dependent part came from two pieces of charge. The first is the tail step.
During precharge the tail node sank to about 0.5 V, and it rose by 0.4 V when the tail turned on,
pushing both inputs up through the pair's gate capacitance. The second is the middle nodes rising
during integration, which pulled the inputs along through the pair's gate-drain capacitance. On the
plates held at vref the charge settles with a time constant near 1 ns (the 100 ohm source against
several pF of plates), against about 0.1 ns on the plates at ground.

Balancing the switches would not have helped much. In a block deck of the comparator on ideal array
capacitors with the real switch slices, doubling every PMOS switch cut the code-dependent kick by
only 8% with the 100 ohm vref source in place, because that shared resistance carries most of it.
The switch widths in sar10_core are therefore unchanged.

## The new comparator

| device | size | reason |
|---|---|---|
| Mint_a, Mint_b | PMOS 4u by 1u, gate on the middle node, about 55 fF | noise from 0.27 to 0.18 LSB at ff |
| Mtail | 1.5u by 0.8u, was 1u by 0.8u | keeps the ss decision near 9 ns with the added capacitance |
| Mkeep | PMOS 0.3u by 8u, always on, about 1 uA at tt | the tail sits 0.15 V below its evaluation level during precharge instead of 0.4 V |
| Mcas_a, Mcas_b | PMOS 8u by 0.13u, gate at vss | holds each pair drain near 0.4 V while the middle node integrates |
| Mneut_a, Mneut_b | PMOS 3u by 0.5u, gate on the input, source and drain on clk_n | clk_n falls by vdd as the tail rises, the channel goes, and the input gets back the tail step's charge |

We first neutralised with a cap_cmim from clk_n to each input. A fixed capacitor can't follow the
tail step over the corners. Per unit of charge the kick at 1 ns is about three times larger at ss
than at ff, we think because the switches settle the plates more slowly there, while the step's
charge is much smaller at ss. So 4.1 fF left 0.20 LSB at ff and 0.04 LSB at ss, and 5.2 fF left 0.15
LSB at ff and over-cancelled to 0.12 LSB at ss. A larger trickle (0.6u) moved the residue the other
way at ss and raised the noise. A PMOS device gives back the charge of its channel, which shrinks
with the gate drive left at ss, so it follows the step. Fitting the two measured responses gave
about 3u by 0.5u with no capacitor at all, and the scratch deck confirmed it at all three corners.

## Results

Figures at cb6294f (before) and 28c37da (after), schematic comparator with the reduced extracted
array, `signoff sim signoff/sar10.toml BENCH --corner CORNER` except where a scratch deck is named.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| comparator_noise, noise_uv_rms | 202.6 | 133.5 | 162.2 | 113.9 | 218.7 | 143.0 |
| model_dynamic, noise_lsb_rms | 0.249 | 0.165 | 0.198 | 0.139 | 0.271 | 0.178 |
| model_dynamic, sinad_db | 58.63 | 59.77 | 59.49 | 60.02 | 58.37 | 59.59 |
| comparator_delay, decision_ns | 2.97 | 5.09 | 5.34 | 9.14 | 2.30 | 3.64 |
| comparator_delay, supply_charge_pc | 1.83 | 3.83 | 1.34 | 2.71 | 2.60 | 5.31 |
| kick at 1 ns, code 51 (LSB, scratch deck) | 0.141 | 0.023 | 0.099 | 0.048 | 0.123 | 0.058 |
| kick at 1 ns, code 563 | 0.392 | 0.042 | 0.236 | 0.071 | 0.473 | 0.060 |
| kick at 1 ns, code 972 | 0.765 | 0.072 | 0.426 | 0.028 | 1.045 | 0.081 |
| code-dependent kick, lowest to highest | 0.62 | 0.049 | 0.33 | 0.043 | 0.92 | 0.023 |
| convert, comparator_kick_lsb (at 2 ns) | | 0.041 | | 0.069 | 1.12 | 0.043 |
| convert, error_max_lsb | | 0 | | 0 | 1 | 0 |
| convert, memory_lsb | | 0.007 | | 0.059 | 0.039 | 0.039 |

Before, the scratch deck read 50, 562 and 972 at tt, and convert read the same inputs as 50, 562 and
971 at ff. After, it reads 51, 563 and 972 at every corner, and convert reads all twenty inputs
right at every corner. The supply charge is ten evaluations with their precharge plus the 200 ns of
sampling at the idle current, about 1 uA at tt with the trickle.

Other rows after the change: comparator_offset over 20 seeds has a sigma of 1.14 mV at ss and 1.16
mV at ff (1.66 mV before at ff). trim_range at ss covers 51.2 mV in steps of at most 0.59 LSB. The
trim bench at ff on seeds 1 and 2 reads offset_tracking, the converter's trim-zero offset less the
comparator alone, as 0.04 and 0.21 mV (0.005 and 0.21 mV before), well inside 1 LSB, and 0.25 LSB
after trim. power at tt reads 14.77 uW against 12.74 uW before, with vref_overlap at 0.17 fC.
convert's vcm_error at ss is 0.092 LSB, up from 0.087 in the last datasheet run. SINAD at ff clears
its 59.55 dB by only 0.04 dB, because integration there is half as long as at ss and more
capacitance would take the ss decision past 10 ns.

## CPU

| run | before | after |
|---|---|---|
| convert, ff_1p32V_85C | 285 s | 256 s |
| convert, ss_1p08V_m20C | | 293 s |
| convert, tt_1p20V_25C | | 356 s |
| power, tt_1p20V_25C | 84 s | 73 s |
| trim_range, ss_1p08V_m20C | | 83 s |
| trim, ff_1p32V_85C, a seed | 83 to 101 s | 90 s |
| model_dynamic, each corner | 10 to 16 s | 13 to 21 s |
| comparator_offset, 20 seeds | 2 to 4 s a seed | 3 to 5 s a seed |
| scratch kick deck, three conversions | 47 to 69 s | 55 to 70 s |

## What is left

The planted fault with the input pair at a tenth of its width no longer takes SINAD below 56 dB
(58.12 dB at tt, 57.92 dB at ff), because the noise now follows the integrating capacitors and
hardly the pair's width. The pair at a tenth still raises the noise to 0.29 to 0.33 LSB rms. The
fault is therefore held by the project's ENOB row (enob_aim, 9.6 bits), which it fails at every
corner, and signoff/pending says that it no longer reaches row 5.

The 100 ohm of the vref source still carries the kick's charge on the plates at vref. The
neutralising devices cancel it at the three corners, but local decoupling of vref would take the
source out of the kick's path for any reference that is driven differently.

clk_n later got 2 fF of wire, because with only MOS charge on it two trim runs of the first CI run
stopped with "timestep too small" (doc/notes/comparator-clock-node-timestep.md).
