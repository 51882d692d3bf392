# Production offset trim

Each sar10 channel carries a signed seven-bit offset trim on the top plate (trim_sign, trim[6:0]).
One trim step moves the codes by about half an LSB (0.09 to 0.61 LSB on transistors, see Drawn trim
weights), and the full code of 127 steps reaches about 63.5 LSB either way (62.6 LSB on transistors
at tt). The tester sets the trim once per part. It converts two DC inputs at trim code zero, runs
tools/trim.py on the readings, and writes the sign and code it prints.

## Inputs

The two inputs straddle the transition from code 306 to code 307 of the ideal converter, a quarter
LSB either side of it.

| input | level (LSB) | level at vref = 1.0 V |
|---|---|---|
| lower | 306.75 | 0.299561 V |
| upper | 307.25 | 0.300049 V |

Each level is (k -/+ 0.25) vref / 1024 with k = 307. Only bit 0 differs between codes 306 and 307,
so the array's DNL barely touches this transition. The source must settle to within 0.05 LSB
(49 uV at vref = 1.0 V) before the first counted conversion at each level.

## Sequence

1. Hold the trim pins at zero (trim_sign = 0, trim = 0), reset the part and release rst_n.
2. Apply the lower input and make 16 conversions, logging all of them.
3. Apply the upper input and make 16 conversions, logging all of them.
4. Run `python3 tools/trim.py readings.csv` (add `--vref` if the reference is not 1.0 V).
5. If it exits with 0, write trim_sign and trim_code as printed. Otherwise refuse the part or test it
   again, and write nothing.

Every conversion counts, the first after reset included. An earlier build read the first one up to
a quarter LSB low through the memory of its sampling network, and the procedure discarded it
(doc/notes/trim-first-conversion.md). The first_conversion bench now holds the first conversion's
top minus ref before the MSB decision within 0.1 LSB of the second conversion of the same input
(row first_conversion_residue).

## Data format

The readings are a CSV file in ASCII. Its first line is exactly `vin_v,code`. Every following line
holds one conversion: the input level in volts as a decimal number, a comma, and the code read as a
decimal integer from 0 to 1023. Lines may come in any order. Blank lines and lines starting with `#`
are skipped, so a part number can go in a comment. Some spreadsheet programs start a UTF-8 file
with a byte-order mark, and trim.py refuses such a file, so the readings must be saved as plain ASCII.

```
vin_v,code
# part 0417
0.299561,310
0.299561,310
...
0.300049,311
```

## Arithmetic

With an offset of o LSB (codes read high by o), the converter reads floor(1024 vin / vref + o). The
two inputs give codes c1 (lower) and c2 (upper), and the estimate is

    o_est = (c1 + c2) / 2 - 307 + 0.5

A noise-free part gives c1 + c2 = 2 * 307 - 1 + 2 * round_to_half(o), so o_est is o rounded to the
nearest half LSB, which is a whole number of nominal trim steps. With exact half-LSB steps such a
part would be left within 0.25 LSB. The drawn weights are not exact, so it can be left further off
(see Drawn trim weights).
With repeats, c1 and c2 are the mean codes at each input. The trim code is |o_est| / 0.5, rounded to
the nearest integer. trim_sign is 0 when o_est is positive, which lowers the codes, and 1 when it is
negative, which raises them. A code of zero is always written with sign 0.

A worked example: the 16 readings at the lower input are 310 eleven times and 311 five times
(mean 310.3125), and at the upper input 310 three times and 311 thirteen times (mean 310.8125). Then
o_est = (310.3125 + 310.8125) / 2 - 307 + 0.5 = 4.0625 LSB, the trim code is round(8.125) = 8, and
the sign is 0. The tool prints:

```
offset_lsb = 4.0625
trim_sign = 0
trim_code = 8
```

### Drawn trim weights

With every block on its netlist and the array extracted, bench trim_range measures each weight alone
(`make bench BENCH=trim_range` at each corner on commit d5b858e, whose circuit is that of the CI run
of c47acba). With trim_sign 0 the weights are, in LSB at the input:

| corner | Cu/2 | Cu | 2 Cu | 4 Cu | 8 Cu | 16 Cu | 32 Cu | full code |
|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | 0.598 | 1.070 | 2.023 | 3.993 | 7.857 | 15.695 | 31.361 | 62.60 |
| ss_1p08V_m20C | 0.587 | 1.065 | 2.020 | 3.991 | 7.861 | 15.704 | 31.381 | 62.61 |
| ff_1p32V_85C | 0.610 | 1.075 | 2.025 | 3.994 | 7.849 | 15.678 | 31.323 | 62.55 |

With trim_sign 1 each weight differs from these by at most 0.002 LSB. Summed bit by bit, the step
between adjacent codes runs from 0.09 LSB (code 63 to 64, at ff) to 0.61 LSB (row trim_step). A
noise-free part with offset o is left with o less the trim's move, the sum of the weights of the
code the tool writes, taken with its sign. Over the +-24 mV that the trim must cover, that leaves
at most 0.70 LSB at tt, 0.70 at ss and 0.73 at ff, each for an offset just below +28.25 LSB, where
the tool writes code 56 (27.55 LSB at tt). Within +-5 mV it leaves at most 0.44, 0.42 and 0.46 LSB.
Row 3 allows 1 LSB, and for a noise-free part its 0.5 LSB stretch holds within +-5 mV but not over
the whole range.

## Checks on the readings

The comparator's input noise is 114 to 143 uV rms over the three corners, the .noise estimate that
model_dynamic takes from the schematic comparator in the CI run of c47acba (162 to 219 uV before
the comparator's resize). An LSB is 0.80 to 0.82 mV at the comparator, so a reading carries 0.139
to 0.178 LSB rms of noise at the input. The checks below were set for up to 0.3 LSB rms. At one
level the readings take two adjacent codes, sometimes three. Four codes (a spread of 3) need two
noise samples more than 2 LSB apart, above 5 sigma of their difference. We estimated, for 0.3 LSB
rms, that noise alone does so in about 3 parts in 10^5 at 16 repeats, and the study below refused
none of 10,000. We therefore allow a spread of 2 codes at one input.

The two inputs are half an LSB apart, so a noise-free part reads the same code at both or the next
code up at the upper one: the step between the two mean codes is 0 or 1, whatever the offset. With
noise the expected step moves with the fraction of the offset, from about 0.2 to 0.8 codes at
0.2 LSB rms and 0.14 to 0.86 at 0.17 LSB rms, so a window centred on half a code would turn good
parts away. We accept a step from 0 to 1 code, widened by three standard deviations of the
difference of the two means. A reading that toggles between two codes has at most 0.5 LSB rms, so
for n readings at each input the allowance is 3 x 0.5 x sqrt(2/n) codes:

| readings an input | allowance (codes) | accepted step (codes) |
|---|---|---|
| 1 | 2.12 | -2.12 to 3.12 |
| 8 | 0.75 | -0.75 to 1.75 |
| 16 | 0.53 | -0.53 to 1.53 |

Sixteen readings of 311 at the lower input and 16 of 310 at the upper one (a step of -1) are
refused, because the upper input can't read lower. The trim bench's single noise-free reading of
each input is accepted. tests/test_trim.py simulates good parts with a fixed seed, offsets across
ten LSB in steps of about a tenth and 0.1 to 0.3 LSB rms of noise, and every one is accepted. A
flipped bit 2 or higher in one reading fails the spread check. A flipped bit 0 or 1 can pass, but it
moves o_est by at most 1/16 LSB at 16 repeats.

trim.py exits with 1, prints its reason on stderr and prints nothing on stdout in these cases:

| case | example of the message |
|---|---|
| file missing or unreadable | `[Errno 2] No such file or directory` |
| byte-order mark before the header | `line 1 starts with a UTF-8 byte-order mark, ...` |
| no header, or a wrong one | `line 1: header is not vin_v,code` |
| header but no readings | `no readings after the header line` |
| wrong number of fields | `line 17: expected 2 fields (vin_v,code), got 3` |
| level not a number | `line 14: input voltage '0.3OOO49' is not a number` |
| code not a whole number | `line 13: code '3l1' is not a whole number` |
| level outside 0 to vref | `input 1.2 V is outside 0 to 1.0 V` |
| level more than 0.05 LSB from both inputs | `input 0.3002 V is at neither trim input` |
| code outside 0 to 1023 | `code 1310 at 0.299561 V is outside 0 to 1023` |
| an input with no readings | `no readings at the upper input` |
| not exactly 16 readings at an input | `15 readings at the upper input, expected 16` |
| spread over 2 codes at one input | `readings at the lower input span 302 to 310, ...` |
| step between the mean codes outside 0 to 1 code and its allowance | `mean codes 311.000 (lower input) and 310.000 (upper input) differ by -1.000, outside -0.53 to 1.53: ...` |
| offset beyond the trim reach | `offset of 64.50 LSB is beyond the trim reach of 63.5 LSB` |

tests/test_trim.py checks every row, most of them with the case files in tests/cases/trim_*.csv.

## Repeat count

The count of 16 was chosen with tools/trim_repeat_study.py on the real-number model. Its block
parameters came from the model's block runs at tt_1p20V_25C, mismatch seed 1 (extracted array,
comparator noise 203.6 uV rms, 0.250 LSB rms at the input). For each of 10,000 parts the study
draws a comparator offset uniformly within the span, converts the two inputs with noise, runs the
procedure, and then finds the offset left at the chosen code from the 306 to 307 transition with
noise off, to 1/64 LSB.

| repeats | worst, +-5 mV (LSB) | 99.9th percentile, +-5 mV (LSB) | over 0.5 LSB, +-5 mV | worst, +-24 mV (LSB) | 99.9th percentile, +-24 mV (LSB) | over 0.5 LSB, +-24 mV |
|---|---|---|---|---|---|---|
| 1 | 1.070 | 0.867 | 922 | 1.148 | 0.992 | 1325 |
| 2 | 1.008 | 0.883 | 1149 | 0.977 | 0.852 | 740 |
| 4 | 0.805 | 0.727 | 458 | 0.852 | 0.758 | 495 |
| 8 | 0.742 | 0.633 | 144 | 0.836 | 0.711 | 381 |
| 16 | 0.602 | 0.555 | 45 | 0.742 | 0.695 | 354 |

No draw was refused. The span of 5 mV is about three sigma of the comparator offset (1.6 mV), and
24 mV is the range that the trim must cover. At 16 repeats every draw stays below 1 LSB, by
0.4 LSB within 5 mV and by 0.26 LSB over the whole range. No count meets the 0.5 LSB stretch at the
99.9th percentile. Noise is not the only reason: the model's trim weights, taken from the extracted
array, are not exact half-LSB steps either (see Drawn trim weights). This was run at one corner on
one mismatch seed only, with the comparator of that build (0.250 LSB rms where the present one
gives 0.165) and with the earlier check on the step between the two means. It has not been rerun since either changed.

## Tester time

A part takes 32 conversions (16 at each input). At 833.33 kS/s that is 38.4 us. The
rest is the DC source, which must settle twice to 0.05 LSB. We count that settling as the tester's
own figure. With a source that settles in 1 ms the part takes about 2 ms.

## Transistor benches

The trim bench runs this procedure with one reading per input, because transistor runs have no
noise. In one paused transient per seed it makes 6 conversions: the two inputs at trim zero, and
four checks 0.25 LSB apart about the centre of code 307 after trim. Sign-off runs it
on the 20 mismatch seeds of the comparator offset row at each of the three corners (samples = 20 in
signoff/sar10.toml), on transistors with the extracted array reduced to its ports and every other
block on its SPICE netlist. dc_trimmed makes the same two conversions once a corner, with no
mismatch seed, and then its 16 inputs. The CI run of commit c47acba gave the figures below.

| corner | offset at trim zero (LSB) | largest offset after trim (LSB) | seeds at 0.5 LSB | largest offset_tracking (mV) | CPU (minutes) |
|---|---|---|---|---|---|
| tt_1p20V_25C | -4.0 to 2.0 | 0.5 | 4 | 0.40 | 28.2 |
| ss_1p08V_m20C | -4.5 to 2.5 | 0.25 | 0 | 0.21 | 30.5 |
| ff_1p32V_85C | -4.0 to 2.0 | 0.5 | 2 | 0.40 | 29.6 |

The 60 runs took 88.3 CPU-minutes, each with its seed's first pass and comparator-alone run. The
four checks resolve the offset after trim in steps of 0.25 LSB, so a reading of 0.5 LSB stands for a
remaining offset from 0.375 to 0.625 LSB.
