# Contradicting tester readings accepted by the trim

## What failed

tools/trim.py took 16 readings of 311 at the lower trim input and 16 of 310 at the upper one and
returned trim code 8. The upper input sits half an LSB above the lower one, so its mean code can't
read lower, whatever the part's offset. The check allowed the two means to sit 2 codes either way of
a half-code step, which is the spread one reading may show at one input, applied to means of 16
readings (about 0.09 LSB rms each). tests/test_trim.py even asserted that a file with 310 at the
lower input and 312 at the upper one (tests/cases/trim_upper_above.csv) gave trim code 9.

## Cause

The allowance was a single reading's and was centred on half a code. Neither is right. A
noise-free part reads a step of exactly 0 or 1 between the two inputs, depending on where its
offset falls within the LSB, and with noise the expected step runs from about 0.2 to 0.8 codes. A
window centred on 0.5 codes and as narrow as a mean's spread would turn good parts away, while a
window of 2 codes lets contradicting files through.

## Fix

The step between the two mean codes must lie from 0 to 1 code, widened by three standard
deviations of the difference of two means, 3 x 0.5 x sqrt(1/n_lower + 1/n_upper) codes (0.53 codes
at 16 readings an input, 2.12 at one). The R41 file above is refused with a message that gives the
step and the window (tests/cases/trim_upper_reads_lower.csv). trim_upper_above.csv, a step of 2
codes over 8 readings an input, moved from the accepted to the refused cases, because a step of 2
is more than four standard deviations past what a good part shows. New tests hold the window's edges
at 16 readings, the single-reading window the trim bench uses, and good parts simulated with a fixed
seed at offsets across ten LSB and 0.1 to 0.3 LSB rms of noise, all accepted.
doc/trim_procedure.md states the rule.
