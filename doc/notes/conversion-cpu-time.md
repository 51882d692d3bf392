# CPU time of a conversion

One conversion on transistors cost 52 s of CPU at tt_1p20V_25C in the first build, against the
15 s that the sign-off budget needs. Every figure below comes from ngspice's `rusage all` on the
same one-conversion deck (tools/trim_bench.py's deck writer, vin = 0.30 V, 250 ns of reset and one
1.2 us conversion, schematic array, tt_1p20V_25C), and "CPU" is its total analysis time. Each
attempt also gives its transient iterations, which do not depend on what else the machine is
running.

| run | MOS devices | accepted / rejected points | iterations | CPU |
|---|---|---|---|---|
| first build, reltol 1e-4, tran 2n | 516 | 2,722 / 721 | 11,744 | 52.5 s |
| attempt 1: slimmer slices | 272 | 2,626 / 665 | 10,968 | 23.5 s |
| attempt 2: reltol 1e-3, tran 20n (rejected) | 272 | 1,068 / 214 | 5,167 | 10.9 s |
| attempt 3: tran 20n, and the dummy-unit switch | 263 | 2,138 / 622 | 9,656 | 19.9 s |
| attempt 5: gated rails for bits 8 to 0 | 215 | 2,194 / 636 | 9,809 | 18.4 s |
| attempt 5 with the extracted array | 215 | 2,300 / 683 | 10,277 | 32.1 s |

Attempts 3 and 5 were run side by side on the same machine load. Attempt 4 changes only the trim
benches. The ground-rail delay of top-plate-dip-at-sampling.md added four devices after these runs.

## Attempt 1: fewer devices

Device evaluation was 83% of the time, and 446 of the 516 MOS devices sat in the switch slices.
The bottom-plate slice lost its break-before-make loop (four feedback inverters and three-input
gates). Its vref and ground switches now take a NAND2 and a NOR2 of conv and dac, whose slow edges
are the ones that turn a switch on, so the two switches still never overlap. The trim slice lost
its per-slice sign decode. The sampling driver makes one line, phase, which is conv with trim_sign
low and convb with it high, and each trim slice is a NAND2 of its bit and phase driving its two
switches. The dummy unit got a slice of its own (sar10_dummyswitch, a transmission gate, its
dummies and a ground switch driven by conv), because it never connects to vref.

The plan puts the static trim decode in the logic. We kept the phase line analog, because the
logic has no edge between the sampling instant and the MSB decision. A trim level set by the logic
at the sampling edge would race the top-plate release by about 0.1 ns, and a trim plate that
moves before the top plate opens loses part of its charge.

trim_range at tt_1p20V_25C after the change: covered 54.05 mV, largest step 0.51 LSB, no weight out
of order (54.05 mV and 0.51 LSB before).

## Attempt 2: looser tolerance (rejected)

reltol 1e-3 with a 20 ns print step halved the CPU again, but it fails the proof. On eight inputs
alternating low and high (convert's set), the codes moved by up to 4 LSB at ss_1p08V_m20C and
2 LSB at ff_1p32V_85C against the same runs at reltol 1e-4, although the residue at the MSB
decision moved by only 0.02 mV. Newton's tolerance at reltol 1e-3 is about 0.5 mV on the top
plate, more than the sub-LSB residues of the last decisions. reltol 3e-4 moved five codes of eight
by 1 LSB at ss, and trapezoidal integration at reltol 1e-4 moved six. Both are rejected.

## Attempt 3: maximum step

ngspice caps its internal step at the print step when that is the smaller, so `tran 2n` forced a
point every 2 ns through the quiet half of each clock period. The whole-converter decks now print
at 20 ns. On the eight inputs at ss_1p08V_m20C and ff_1p32V_85C the codes are identical to the
2 ns runs, and the top-plate residue before each MSB decision differs by at most 0.026 mV
(0.03 LSB at the comparator). Iterations fell by 12%.

Sparse and KLU took the same iterations and the same CPU within 3%. A truncation-error
tolerance of 15 instead of 7 (`set xtrtol=15`) cut iterations by 18% but moved codes by 1 LSB at
every corner (five of eight at tt), so it is rejected with the other tolerances.

## Attempt 4: one transient a trim seed

The trim and dc_trimmed benches ran the conversion at trim code zero and the conversions after
trim as two ngspice processes, so each seed paid twice for parsing (about 3 s), the operating point
(about 1 s) and the 250 ns from reset to the first sample. tools/trim_bench.py now runs ngspice in
pipe mode. The deck stops once the first code is read, tools/trim.py computes the trim code, the
fixture's trim sources take it during the next sampling phase (`alter`), and the run resumes into
the checks. The trim bench at tt_1p20V_25C trimmed seeds 1 and 2 (offsets of 2 and -1 LSB before
trim) to an offset_after_abs_lsb of 0. A seed now costs 5.2 conversions of simulated time
(250 ns, then five conversions) in one process, against 5.3 in two.

## Attempt 5: gated rails for bits 8 to 0

Only the MSB trial arrives with the edge that opens the top plate. Every other bit changes while
conv is high, so its slice needs no gating of its own. Bits 8 to 0 now take an inverter of dac and
their two switches, which go to a reference rail and a ground rail that sar10_smpdriver closes one
and two stages after conv (64 um PMOS and 32 um NMOS, four times the bit 8 switches). The MSB keeps
the gated NAND2 and NOR2 slice (sar10_msbswitch). While sampling, the ground switches of bits at
zero tie those bottom plates together through the open ground rail, all at vin. Their switches have
no break-before-make, so a bit that changes draws a short crowbar current from vref through the
rails. The MOS count fell from 263 to 215.

Run side by side on the same machine load (one-conversion deck, tt_1p20V_25C), attempt 3 with the
dummy-unit switch took 9,656 iterations and 19.9 s, and this one 9,809 iterations and 18.4 s.

## The extracted array

With the drawn array extracted into the converter, the one-conversion deck at tt_1p20V_25C took
32.1 s against 18.4 s with the schematic array, measured side by side. The matrix has twice the
non-zeros, and load and factor time both grew (array-midpoint-coupling.md). That puts a conversion
near 30 s, twice the budget, and the sign-off run well past 150 CPU-minutes; the figures of the
CI run stand in the README.

## Where the extracted array's time goes

To see what a layout change could still buy, one conversion (the trim_range reading deck with its
transient stretched to 1,450 ns, ss_1p08V_m20C, `rusage all`) was run on copies of the extracted
netlist with parts taken out. None of these copies is a circuit we could use; they only split the
cost.

| copy of the extracted netlist | iterations | CPU | load | factor |
|---|---|---|---|---|
| as extracted, Sparse | 10,648 | 24.6 s | 14.8 s | 5.9 s |
| as extracted, KLU | 14,091 | 24.1 s | 15.4 s | 5.2 s |
| every cap_cmim a plain capacitor (no 55 mohm and inner node) | 10,614 | 19.8 s | 13.2 s | 4.1 s |
| the 1,048 midpoint-to-midpoint capacitors removed | 10,612 | 19.6 s | 12.8 s | 3.8 s |
| all 6,669 extracted capacitors removed | 9,948 | 14.5 s | 10.7 s | 2.0 s |

Even with no extracted capacitor at all a conversion costs about 14.5 s, and the MOS devices'
evaluation is most of that. Shielding the last midpoint couplings would save about a fifth, and
only by a wider row pitch (doc/notes/array-midpoint-coupling.md). No lever is left that brings a
conversion to 15 s with the array extracted, so the figure stays open.

## Attempt 7: the extracted array reduced to its ports

The extracted array is a linear capacitor network, so tools/array_reduction.py replaces it by its
exact port matrix, 210 plain capacitors, in every whole-converter bench (array-reduction.md). A
conversion then costs about 10 s of CPU (convert at ss_1p08V_m20C: 83 s for 250 ns of reset and
eight conversions, `signoff sim` before the gate change below), against about 25 s on the extracted array, with
codes equal and the MSB residue within 0.03 LSB at tt. With the resized sampling gates and series
switches of sampling-memory.md, convert took 94 to 107 s for its eight conversions at the three
corners in the CI run of 0437df6, about 12 s a conversion on a busy machine. All of .ci/run took 122
CPU-minutes (CI run of 0437df6), within the 150, and the README's table gives each bench's share.

## Since attempt 7

The sampling repair doubled the transmission gates, swapped each slice's switch stack and made
convert twenty conversions, and the trim stopped discarding its first conversion. In the CI run of
commit a2a2f09 convert took 206 to 219 s for its twenty conversions, about 10 s a conversion, the
trim bench fell from 85.0 to 65.8 CPU-minutes for its 60 runs (6 conversions a seed against 7),
and all of .ci/run took 111 CPU-minutes (6,539 s user and 101 s system).
