# Sampled charge that remembers the last code

The first CI run on the reduced array (commit 20d8381, `bash .ci/run` on a clean clone) failed
model_agreement at ss_1p08V_m20C: the transistors read 0.59 V as 602 where the model read 604, and
dc_after_trim sat at its 2 LSB limit on the same input. dc_trimmed converts 0.59 V right after
0.41 V. On the extracted array the rshunt leak of the top plate had pulled the model and the
transistors about as far, so the row had passed there.

## What we measured

A scratch deck of tools/trim_bench.py's conversion writer, on the reduced array of that CI run at
ss_1p08V_m20C, converted 0.59 V after 0.41, 0.59, 0.95 and 0.05 V and printed top minus ref 5 ns
before the MSB decision. Its spread over the four previous codes is the memory of the sampling
network, in mV at the comparator (one LSB there is 0.82 mV).

| circuit | 0.59 V after 0.41 V | spread | codes |
|---|---|---|---|
| as in 20d8381 | -74.58 mV | 0.75 mV (0.91 LSB) | 602, 603, 603, 603 |
| transmission gates sized on the extracted loads | -75.83 mV | 0.30 mV (0.37 LSB) | 604, 603, 604, 603 |
| and a series switch of its own in each slice | -75.80 mV | 0.29 mV (0.35 LSB) | 604, 604, 604, 603 |

Two faults add up. The transmission gates of bits 5 to 0 were sized by bit weight down to 0.3 um,
but at 0.55 V, ss, 1.08 V, -20 C a 0.3 um gate is 670 kohm, and the extracted load of a plate is
far more than its own capacitors: bit 4's plate has 68 fF to the top plate but 548 fF in all, most
of it to the neighbouring bit lines and the dummy ring, so its 0.4 um gate (about 450 kohm) gave a
time constant near 250 ns. And the plates of bits at 0 stayed tied to the ground rail while they
sampled, and those at 1 to the reference rail, both floating then, so the charge on the rails from
the last conversion leaked into the plates through switches that are weak near mid-rail.

## Fix

Every transmission gate is now sized for a time constant within 20 ns on its plate's whole load at
cap wcs, taken from the reduced array's port matrix (the diagonal of each plate, plus 20 fF of
wire), at its resistance at 0.55 V at ss (sar10_core lists each). Each bit 8 to 0 slice reaches
vref and ground through a series switch of its own, gated by the driver's rail lines, so that while
it samples a plate sees only its own series node. The shared rail switches are gone. This adds two
devices to each of nine slices and takes two out of the driver; a conversion at ss costs about 10%
more CPU (convert: 92 s against 83 s).

With the fix, convert reads every input within 1 LSB at all three corners (0 LSB at ss), and
dc_trimmed at ss reads 0.59 V as 604 with model_agreement at 1 LSB (`signoff sim` of this build).

## What was left

A spread of about 0.3 mV remained, which we first took for the tail of the sampling loop and for
solver scatter. The history figure below showed that it is neither.

## The history figure on that circuit

convert now makes twenty conversions in one transient. Besides its eight far-apart inputs it converts
0.45, 0.55, 0.62 and 0.70 V, where the sampling gates are weakest, three times each after different
codes, and prints memory_lsb: the largest spread of one input's top minus ref, 5 ns before its MSB
decision, in LSB at the comparator. The project row history holds it within 0.1 LSB. On the circuit
of commit 6dc0f76 (`signoff sim signoff/sar10.toml convert --corner NAME`, reduced extracted array)
it failed at every corner:

| corner | 0.45 V | 0.55 V | 0.62 V | 0.70 V | memory_lsb | vcm_error_lsb | error_max_lsb | cpu_seconds |
|---|---|---|---|---|---|---|---|---|
| ss_1p08V_m20C | 0.136 | 0.402 | 0.145 | 0.202 | 0.402 | 0.161 | 1 | 242.5 |
| tt_1p20V_25C | 0.110 | 0.151 | 0.120 | 0.195 | 0.195 | 0.019 | 1 | 219.1 |
| ff_1p32V_85C | 0.118 | 0.187 | 0.141 | 0.219 | 0.219 | 0.011 | 1 | 211.1 |

The vcm_error row, read now over twenty sampling instants, rose from 0.114 to 0.161 LSB at ss. The
same deck with 0.55 V held for all twenty conversions gave residues within 1 uV of each other after
the first, so the spread is the previous code's doing, not drift or solver noise.

## Two causes, and the repair

Scratch copies of the ss convert deck (`ngspice -b` in a copy of the signoff run folder, circuit
edited there) split the spread into two parts.

The first is the switches' gate charge at the sampling instant. The logic applies the MSB trial on
the edge that releases the top plate, so every bit 8 to 0 that was 1 in the last code turns its
reference switch off and its ground switch on at that instant. In each slice those two switches sat
next to the plate, with the series switches behind them, so their gate charge landed on a plate that
the reset switch was still letting go of. With the previous code 972, the plates of bits 8 and 7
jumped by 3 mV within 0.2 ns of the release. After 0.95 V the residue of 0.55 V stood 0.18 mV below
its value after 0.05 V, while 0.3 ns before the release every plate had been within 0.03 mV of vin
in both conversions. Swapping each stack, so that the series switch gated by the driver's rail line
sits on the plate and the switch gated by dac sits behind it, puts that charge on the inner node.
The rail lines only move once conv has risen, when the top plate floats and the gates are open, so
nothing that follows dac touches a plate while it samples. This costs no device.

The second is the loop's tail at 0.55 V, where both devices of a gate are weakest. Each gate was
sized for 15 ns on its own plate, but the vcm source and the input source take about 11 ns of the
loop as well. The gates are now twice as wide (a time constant near 7.5 ns at ss, sar10_core lists
each with its resistance from a DC sweep at ss, 1.08 V, -20 C). The gates of bits 4 to 0 and of the
dummy unit keep a single finger, which a DC sweep showed to be stronger per um than narrow fingers
(6 um: 9.1 kohm as one finger, 12.8 kohm as two). The gate lines now carry about 160 fF of gates,
and their buffers were kept. In the CI run's convert deck at ff_1p32V_85C, cut to one conversion,
the reset switch's gate is down 0.1 ns after top_rst falls, tgp reaches half supply 2.1 ns and tgn
2.7 ns after it, and conv 3.4 ns after it (5.6 ns at ss), so the gates still open well after the top
plate is free and the slices still switch only after the gates are open.

We did not add a decoupling capacitor on vcm. It would take the 2 kohm source out of the fast loop,
but each sample would then draw up to 2 pC from it. On 100 pF that leaves the pin about 20 mV off
its source, recovering through the same 2 kohm with 200 ns, the whole sampling window (an estimate,
not simulated), so the vcm_error row and a vcm shared by
several channels would suffer. The gates met the loop without it, and no boosted gate drive was
needed, so `make crossings` keeps its corners.

| circuit, ss_1p08V_m20C | 0.45 V | 0.55 V | 0.62 V | 0.70 V | vcm_error_lsb |
|---|---|---|---|---|---|
| commit 6dc0f76 | 0.136 | 0.402 | 0.145 | 0.202 | 0.161 |
| gates twice as wide (scratch) | 0.127 | 0.219 | 0.125 | 0.190 | 0.085 |
| switch stacks swapped (scratch) | 0.010 | 0.234 | 0.055 | 0.018 | 0.157 |
| both (scratch, two fingers on the small gates) | 0.007 | 0.061 | 0.018 | 0.013 | 0.087 |

Memory in LSB at the comparator. The wider gates alone left the kick, and the swap alone left the
tail at 0.55 V.

With both in the design (`signoff sim signoff/sar10.toml convert --corner NAME`, reduced extracted
array), history is met at every corner and so is vcm_error on the twenty conversions:

| corner | 0.45 V | 0.55 V | 0.62 V | 0.70 V | memory_lsb | vcm_error_lsb | error_max_lsb | cpu_seconds |
|---|---|---|---|---|---|---|---|---|
| ss_1p08V_m20C | 0.007 | 0.058 | 0.018 | 0.012 | 0.058 | 0.087 | 1 | 217.8 |
| tt_1p20V_25C | 0.004 | 0.005 | 0.005 | 0.007 | 0.007 | 0.019 | 1 | 209.2 |
| ff_1p32V_85C | 0.027 | 0.031 | 0.028 | 0.039 | 0.039 | 0.011 | 1 | 214.8 |

The CI run of commit a2a2f09 gave the same figures. Every code moved by at most 1 from the run before the repair, and top_plate_min_v stayed above
0 V (0.010 V at ss). The first conversion after a long reset now reads 0.585 V within 0.015 LSB of
the second (first_conversion at the three corners), so the trim no longer discards it.
