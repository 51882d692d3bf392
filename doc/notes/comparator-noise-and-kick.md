# Comparator noise and kick, sized together

The comparator of cb6294f met its own rows but held the converter back in two ways. Its input noise
(0.20 to 0.27 LSB rms at the comparator) kept the model's SINAD below 59.55 dB, an ENOB of 9.6, at
tt and ff. And the common-mode charge it pulls from both inputs when it evaluates reached the top
plate through the array and the plate switches, but reached ref straight from C(ref). The plates on
vref return that charge through the PMOS series switches and the 100 ohm of the vref source, so the
difference it left between top and ref grew with the number of bits at 1. At ff it flipped 0.55 V
from 563 to 562. A wider input pair would have cut the noise but kicked harder, so the two were sized
together.

## What sets each figure

The pair runs near weak inversion, where its input noise follows the charge the middle nodes take
during integration and hardly the pair's width or current. Capacitance on the middle nodes therefore
buys noise, and the tail current buys back the decision time.

We measured the kick on the converter with a scratch deck of three conversions (0.05, 0.55 and
0.95 V, the first three of convert), reading top minus ref 1 ns before the bit 0 evaluation and 1 ns
into it. Most of the code-dependent part came from two pieces of charge. The first is the tail step.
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
| XCneut_a, XCneut_b | cap_cmim 1.8u by 1.8u, 5.2 fF, from clk_n to each input | clk_n falls by vdd as the tail rises and takes back most of the tail step's charge |

The neutralising capacitors cannot track the tail step over the corners. The step is larger and
faster at ff, so 5.2 fF leaves a residue at ff and over-cancels at ss. We chose the value between
the two (4.1 fF gave 0.20 LSB at ff and 0.04 LSB at ss). A larger trickle (0.6u) moved the residue
the other way at ss and raised the noise, so it was not kept.

## Results

Figures at cb6294f (before) and 5139cdc (after), schematic comparator with the reduced extracted
array, `signoff sim signoff/sar10.toml BENCH --corner CORNER` except where a scratch deck is named.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| comparator_noise, noise_uv_rms | 202.6 | 133.5 | 162.2 | 113.9 | 218.7 | 143.0 |
| model_dynamic, noise_lsb_rms | 0.249 | 0.164 | 0.198 | 0.139 | 0.271 | 0.178 |
| model_dynamic, sinad_db | 58.63 | 59.76 | 59.49 | 60.03 | 58.37 | 59.59 |
| comparator_delay, decision_ns | 2.97 | 5.03 | 5.34 | 9.12 | 2.30 | 3.60 |
| comparator_delay, supply_charge_pc | 1.83 | 3.75 | 1.34 | 2.69 | 2.60 | 5.15 |
| kick at 1 ns, code 51 (LSB, scratch deck) | 0.141 | 0.016 | 0.099 | 0.035 | 0.123 | 0.016 |
| kick at 1 ns, code 563 | 0.392 | 0.043 | 0.236 | 0.024 | 0.473 | 0.060 |
| kick at 1 ns, code 972 | 0.765 | 0.098 | 0.426 | -0.087 | 1.045 | 0.169 |
| code-dependent kick, lowest to highest | 0.62 | 0.08 | 0.33 | 0.12 | 0.92 | 0.15 |
| convert, comparator_kick_lsb (at 2 ns) | | 0.043 | | 0.034 | 1.12 | 0.070 |
| convert, error_max_lsb | | 0 | | 0 | 1 | 1 |
| convert, memory_lsb | | 0.007 | | 0.059 | 0.039 | 0.039 |

The codes of the scratch deck before were 50, 562 and 971 at ff and 50, 562 and 972 at tt; after they
are 51, 563 and 972 at every corner but ff, where 0.55 V still reads 562 because top minus ref sits
0.1 LSB below zero before the bit 0 decision, an offset that the trim removes. The supply charge is
ten evaluations with their precharge plus the 200 ns of sampling at the idle current.

Other rows after the change, same commit: comparator_offset over 20 seeds 1.21 mV sigma at ss and
1.30 mV at ff (1.66 mV before at ff); trim_range at ss covers 51.3 mV in steps of at most 0.59 LSB;
power at tt 14.69 uW with vref_overlap 0.17 fC; convert's vcm_error at ss 0.093 LSB, up from 0.087
in the last datasheet run.

## CPU

| run | before | after |
|---|---|---|
| convert, ff_1p32V_85C | 285 s | 260 s |
| convert, ss_1p08V_m20C | | 319 s |
| convert, tt_1p20V_25C | | 273 s |
| model_dynamic, each corner | 10 to 16 s | 12 s |
| comparator_offset, 20 seeds | 2 to 4 s a seed | 2 to 5 s a seed |
| scratch kick deck, three conversions | 47 to 69 s | 60 to 69 s |

## What is left

The code-dependent kick is 0.15 LSB at ff and 0.12 LSB at ss, over the 0.1 LSB aimed for. A
neutralising charge that tracks the tail step over the corners (for example a PMOS device like the
pair's in place of part of the capacitor) is the next lever, or local decoupling of vref, which
would take the 100 ohm source out of the kick's path.

The planted fault with the input pair at a tenth of its width no longer takes SINAD below 56 dB
(58.07 dB at tt, 57.55 dB at ff), because the noise now follows the integrating capacitors and not
the pair's width.
