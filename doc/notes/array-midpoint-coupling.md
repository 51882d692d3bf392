# Coupling between the midpoints of neighbouring units

Once the converter's benches simulated the whole ADC on transistors with the first extraction of
the drawn array, ngspice ran three to four times slower. The extraction held capacitors between the
midpoints of different cells, so the circuit matrix became a 2D mesh. Sparse LU fill-in went from
596 to 29,166 non-zeros and matrix factoring took 58% of the run. With those capacitors taken out of
a copy of the extracted netlist, one 400 ns run took 6.5 s instead of 23.8 s and the fill-in was 596
again. The other couplings of a midpoint (to bit lines, top and vssa) cost nothing in the solver,
because the bit lines are only 18 nets.

In the first extraction (`signoff run signoff/sar10_array.toml`) a midpoint coupled to its
neighbours in three places.

| where | layers | capacitors | each (fF) |
|---|---|---|---|
| the cells above and below in the same column | B's Metal5 plates 0.8 um apart, A's TopMetal1 straps 2.36 um apart | 1,048 | 0.432 |
| the mirrored partner across the pair's axis | B's Metal5 plates 2.3 um apart, under the TopMetal2 line | 524 | 0.073 |
| the facing cell across a bit-line channel | A's TopMetal1, about 7.6 um apart | 524 | 0.034 |

With 24 more on the named nets near the centre (b0, bd, t1 and the Cu/2 trim's nodes), that is
2,120 capacitors and 515 fF, about 3.9 neighbours a midpoint. Each midpoint also has one capacitor to
the netlist's substrate node (1,090 of them, 147 fF). These are to ground and form no mesh, but a
count of every capacitor between two non-port nets takes them in, which gives 3,210 capacitors and
661 fF.

## Fix

A vssa shield between the B plates would have cost too much. In the bench every midpoint moves by
about half of the top plate's step, so a midpoint's capacitance to vssa adds about half of itself to
C(top)'s parasitic. Strips 0.3 um from the B plates would give each midpoint about 1 fF to vssa, or
some 550 fF of parasitic over the array. So the Metal5 shields are on the top plate, where they only
add to each unit. A 0.2 um strip runs in the middle of every row gap under the B plates, and a
0.4 um strip runs down the axis of every column pair. In each row a TopVia1 ties them to B's top pad,
which is widened into a TopMetal1 bar towards the axis. Across the channels a 1.64 um vssa strip
on TopMetal1 runs down the middle of each channel. It sits 2.96 um from the straps and drops onto
the vssa ring through a TopVia1.

The straps of vertical neighbours still face each other. Their gap is 2.36 um at the 4 um row pitch,
and a TopMetal1 shield needs 1.64 um of width and 1.64 um of space on each side. What is left is a
chain of 33 midpoints down each column, with no link between columns, so it does not form a
mesh. The Cu/2 trim's middle node (its own track and the island on the axis) still touches its few
neighbours.

| variant, extracted layout | mid-to-mid capacitors | total (fF) | largest DNL, tt (LSB) | C(top)'s parasitic, tt (fF) |
|---|---|---|---|---|
| first draw | 2,120 | 515 | 0.103 | 382 |
| top strips 0.38 um wide, vssa channel strip | 1,063 | 236 | 0.078 | 519 |
| top strips 0.2 um wide, no channel strip | 1,592 | 254 | 0.081 | 471 |
| top strips 0.2 um wide, channel strip on the top plate | 1,063 | 239 | 0.234 | 738 |
| top strips 0.2 um wide, vssa channel strip (drawn) | 1,063 | 236 | 0.077 | 504 |

The drawn variant leaves 1,056 capacitors of 0.221 fF between vertical neighbours and 7 more of
0.004 to 1.3 fF around the Cu/2 trim's middle node. Without the channel strip the columns would be
joined again across the channels. With the strip on the top plate, the strip couples straight to
the A plates beside it and to the Metal4 shield below, and the DNL went to 0.23 LSB. The strips
raise the unit from 3.58 fF to 3.92 fF at tt, because each midpoint now has about 1.8 fF to the top
plate. Most of the 122 fF added to C(top)'s parasitic is the top strips' own capacitance to the
substrate and to the dummies' B plates beside the edge rows (100 fF). The vssa channel strip adds
the other 22 fF.

The counts come from our own count of the capacitors between two midpoint nets (nets that join two
cap_cmim and are no port) in build/signoff/sar10_array/netlists/sar10_caparray.spice. Every row was
extracted by signoff with parasitics = "c" and has DNL and parasitic figures from the array bench.
The first row and the drawn variant come from `signoff run signoff/sar10_array.toml`, the others
from the same checks on a variant layout outside the tree. The converter has not yet been run with
the new extraction, so its run time and fill-in are not measured.

## What the converter pays for the extracted array

One conversion (tools/trim_bench.py's one-conversion deck, tt_1p20V_25C, `rusage all`) took 18.4 s
of CPU with the schematic array and 32.1 s with this extraction: 31,139 matrix non-zeros against
16,974, fill-in 3,028 against 596, load time 20.1 s against 13.6 s and factor time 7.1 s against
1.4 s. Removing the remaining mid-to-mid capacitors from a copy of the extracted netlist brought
the fill-in back to 598 but the run only to 29.5 s, and dropping every capacitor under 0.05 fF as
well changed nothing. KLU in place of Sparse took 30.1 s. The extra cost is the extracted network
itself (2,450 devices, 272 of them the shorted dummies, and 6,669 capacitors), not the column chains.
