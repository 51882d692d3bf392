# First conversion after reset in the trim bench

## What failed

The first run of the two-input trim (trim bench, tt_1p20V_25C, seeds 1 and 2, extracted array,
every other block on its schematic) left seed 2 at 0.5 LSB after trim. That is twice the 0.25 LSB
a noise-free part should reach. Seed 2 read 305 and 306 at the two trim inputs and took sign 1,
code 2. The four checks after trim then read 307, 307, 308 and 308.

## Cause

The first conversion after reset reads low. A scratch run of the same two seeds converted the pair
twice before the trim. On seed 2 the lower input read 305 the first time and 306 the second time,
and the upper input read 306 both times. From the second pair, the procedure chose sign 1, code 1,
and the checks read 0 LSB. Both runs put seed 2's offset at trim zero at -0.5 LSB, within 0.125 LSB.
The first conversion therefore reads at least 0.125 LSB lower than the ones that follow. Seed 1
read the same codes both times.

A second scratch run held reset for 1.9 us (released at 1920 ns instead of 20 ns) and read the same
codes. The length of reset is therefore not the cause, and the first conversion needs no longer
reset to be right. It just must not be used.

## Fix

The procedure discards the first conversion after reset. It is made at the lower trim input, so
every counted conversion follows a conversion at nearly the same level, both on the tester and in
the bench. The trim bench now makes 7 conversions a seed (one discarded, two for the trim, four
checks) and dc_trimmed makes 19. The table shows the figures of the runs.

| run (trim bench, tt_1p20V_25C, extracted array) | seed 1 codes, trim, after | seed 2 codes, trim, after |
|---|---|---|
| first conversion used | 309 310, sign 0 code 6, -0.25 LSB | 305 306, sign 1 code 2, 0.5 LSB |
| pair converted twice, second used (scratch) | 309 310, sign 0 code 6, -0.25 LSB | 306 306, sign 1 code 1, 0 LSB |
| the same with a 1.9 us reset (scratch) | 309 310, sign 0 code 6, -0.25 LSB | 306 306, sign 1 code 1, 0 LSB |

## Since then

The low first conversion was the memory of the sampling network (doc/notes/sampling-memory.md).
Reset leaves every dac bit at 0, so the first sample starts from a different code than the ones
that follow, and the sampled charge then depended on the previous code. With the switch stacks
swapped and the gates widened, first_conversion converts 0.585 V twice after a 1.9 us reset and
reads the first conversion's top minus ref before the MSB decision within 0.015, 0.009 and 0.004 LSB
of the second at ss_1p08V_m20C, tt_1p20V_25C and ff_1p32V_85C (`signoff sim`, row
first_conversion_residue within 0.1 LSB). The procedure and the trim bench no longer discard it, so
the bench makes 6 conversions a seed and dc_trimmed 18.
