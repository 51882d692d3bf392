# Delay bench drove the reference input

## What failed

The first comparator_delay deck stepped the source on inn and held inp at vcm. The decision sequence
still came out right, but the bench measured the reference side, not the top plate that moves in the
converter.

## Cause

The source names followed the array and C(ref) but were wired to the opposite pins.

## Fix

The stepped source now drives inp through the array impedance and the constant one drives inn through
the C(ref) impedance, with the steps of opposite sign so the expected sequence (0, 1, 0) is unchanged.
A copy of the deck with the signs swapped fails with no decision_ns, which shows that a wrong decision
cannot pass.
