# Comparator decision at 0.1 mV of overdrive

## What failed

`make datasheet-plots` on the resized comparator (commit e1db882) stopped in its overdrive sweep of
comparator_delay. At tt_1p20V_25C and 0.1 mV the comparator kept cmp low through the evaluation
whose input had stepped to +0.1 mV, so the bench printed a wrong decision sequence and no decision
time. At 0.15, 0.2 and 0.3 mV, and at 0.1 mV at ss and ff, it decided right: 5.21, 5.15 and 5.13 ns
at tt, 9.24 to 9.42 ns at ss and 3.65 to 3.73 ns at ff (`signoff sim signoff/sar10.toml
comparator_delay --at overdrive=0.1m,0.15m,0.2m,0.3m` at each corner).

## Cause

Not traced. The comparator is drawn symmetric on its schematic, so a wrong decision at 0.1 mV (0.12
LSB at the comparator) points at a systematic offset or a memory of the previous decision in this
bench of about 0.1 mV at tt. Either sits well inside the 1 LSB of systematic offset at trim zero
that the trim removes, and row 6 is taken at 0.42 mV.

## What changed

The datasheet's sweep starts at 0.15 mV. A bench that reverses the overdrive's order at 0.1 mV
would tell an offset from a memory, and it is the next step.
