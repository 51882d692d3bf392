# Offset bisection lost its bounds between runs

## What failed

The first comparator_offset deck kept the bisection bounds and the decision in vectors made by `let`.
It stopped after the first step with "vector middle is not available". A later version also wrote the
decision to a file named after the threshold instead of comparing it.

## Cause

Each `tran` opens a new plot, and vectors made with `let` in the old plot are no longer visible. On a
`let` line, ngspice reads `>` as output redirection, although `if` and `while` parse it as a comparison.

## Fix

The bounds and the end-of-range decisions are kept in shell variables (`set low = $&middle`), and the
comparison on `let` lines uses `gt`. A known shift of 5 mV on inn moved every offset_mv by exactly
-5 mV, and a shift of 45 mV made the deck fail with no figure, as it should.
