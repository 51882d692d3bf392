# Bit lines coupling into other units' midpoints

The first draw of the array failed its own project row with a largest DNL of 2.49 LSB at b9's
transition (`signoff sim signoff/sar10_array.toml array --corner tt_1p20V_25C`, extracted layout).
Its bit tracks ran on Metal3 under the A plates, and each unit's Metal4 stub spanned the whole channel.
The units of b9 came out 0.8% larger than those of b8. In the extraction every bit net coupled
0.007 to 0.036 fF into the midpoints of units of other bits, and a unit's midpoint passes half of
that on to the top plate, so a long track adds capacitance to its bit that does not scale with the
bit's weight. 0.2 LSB of DNL is 0.7 fF on one bit, so these couplings have to vanish, not just shrink.

We fixed it in steps, each checked on the extracted layout.

| change | largest DNL (LSB) |
|---|---|
| first draw: Metal3 tracks under the A plates, stubs across the channel | 2.49 (tt) |
| tracks on Metal2 under a vssa shield on Metal4, each unit's own landing and jog | 1.71 to 2.03 (three corners) |
| channel widened from 1.2 um to 6 um, tracks no longer under the A plates | 0.82 |
| vssa guard tracks at both edges of every channel | 0.08 |

In the 6 um channel b9 still held 0.012 fF a unit more than the other bits. b9 was the
outermost track in every channel, and when we moved it inward the excess followed whichever net
took the outer place, shield or no shield, so the outer tracks are now vssa guards. The channel
stays 6 um wide because with the guards in place a 2 um or 4 um channel gave 0.48 and 0.30 LSB: the
low bits then took up to 50% more coupling a unit from the top-plate lines, which pass 4 um
from the tracks in a 2 um channel and 6 um in a 6 um one.

With the row pitch cut to 4 um (doc/notes/array-top-plate-parasitic.md) a unit in the top or
bottom row comes out 0.12 fF smaller than the others, because it faces the dummies' midpoints, held
at vssa, where others face a live midpoint. The trims now fill those rows, and the few bit pairs left
there are chosen to keep the loss in proportion. The array then gave 0.103, 0.097 and 0.110 LSB at
tt, ss and ff (`signoff run signoff/sar10_array.toml`), and with the top-plate shields between the
midpoints (doc/notes/array-midpoint-coupling.md) it gives 0.077, 0.073 and 0.083 LSB.

The last two rows of the table came from the extracted netlist of each variant with the
bench's arithmetic done by a script outside the tree. On the first draw that script gave the
bench's capacitances to four digits.
