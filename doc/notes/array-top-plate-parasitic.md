# C(top)'s parasitic of the drawn array

Once the bit lines were clean (doc/notes/array-bit-line-coupling.md), the extracted array gave
C(top) 500 fF of parasitic at tt, which is the plan's whole 0.5 pF for wiring and devices before the
comparator, the reset switch and their wire are counted. Two things made most of it. B's lower plate
reached 2 um towards A to land the midpoint's TopVia1, and that Metal5 faced the substrate; a unit's
midpoint passes about half of its own parasitic on to the top plate. And every TopMetal2 line crossed
a 2 um gap between rows, where it saw nothing but the substrate.

B's extension is now a 0.62 um finger, and A's lower plate wraps it in two wings, so the finger's
fringe lands on the unit's own bit plate, which only adds to the unit. The row pitch went from 5.2 um
to 4.0 um, which shortens the top-plate lines over the gaps.

| change | C(top)'s parasitic at tt (fF) |
|---|---|
| 5.2 um rows, B's plate extended towards A | 500 |
| B's finger inside A's wings | 463 |
| rows at 4.6 um | 422 |
| rows at 4.0 um | 382 |

The first three rows are from the extracted netlist of each variant with the bench's arithmetic done
outside the tree; the last is from `signoff run signoff/sar10_array.toml`. The closer rows make the
loss of a unit in the top or bottom row larger (0.12 fF against 0.08 fF at 5.2 um), which the trims
in those rows take. The finger, the wings and the closer rows also raise the unit from 3.40 fF to
3.58 fF, which C(ref) has to follow.

The top-plate shields between the midpoints (doc/notes/array-midpoint-coupling.md) later raised the
parasitic to 504 fF and the unit to 3.92 fF at tt (`signoff run signoff/sar10_array.toml`).
