# The drawn array and its extracted figures

layout/sar10_array.py draws sar10_caparray, the binary array and the trim array, as one grid of 33 by
33 unit cells in a ring of dummy cells, 449 um by 176 um. `make layout` writes it to
build/layout/sar10_caparray.gds, and signoff/sar10_array.toml judges it alone.

![drawn array](../sar10_array_layout.png)

The picture is doc/sar10_array_layout.png, made by `make layout-png` (layout/sar10_array_png.py on
the GDS that `make layout` wrote from this tree). Orange is the top plate on TopMetal2, blue the
lower plates and the top-plate strips between them on Metal5, red TopMetal1 (midpoint straps, top
pads and the channel strips), grey the channel shields, violet the bit tracks and cyan the bit buses.

## How the array is drawn

Every cell holds two cap_cmim from the kit's PCell in series. Device A sits on the bit side: its
lower plate is the bit plate, and its upper plate, the cell's own midpoint, is carried by a
TopMetal1 strap to a TopVia1 on a finger of device B's lower plate. B's upper plate takes a TopVia2
up to the top plate. A's lower plate wraps B's finger, so most of the midpoint's fringe lands on the
cell's own bit plate, which adds to the unit as in every other cell, and not on the substrate.

Columns are mirrored in pairs, so that the B devices of a pair face each other under one TopMetal2
line; the lines join in a header above the ring, which carries the `top` label. Between the A plates
of neighbouring pairs runs a 6 um channel with up to 14 bit tracks on Metal2 between two vssa guard
tracks, all under a vssa shield on Metal4. Each cell drops from its A plate, beside its MIM, through
Via4, a Metal4 landing and Via3 to a Metal3 jog that reaches its track under the shield. The tracks
end on Metal3 buses below the array, labelled b9 to b0, bd and t6 to t0 at their left ends; vssa is
the Metal5 ring around the dummies.

A midpoint must not couple to another unit's midpoint, because such capacitors make the converter's
circuit matrix a mesh and slow every whole-converter run several times over
(doc/notes/array-midpoint-coupling.md). Shields on the top plate therefore separate the B plates.
A 0.2 um Metal5 strip runs in the middle of every row gap from beside B to the axis, and a 0.4 um
strip runs down the axis of every pair. A TopVia1 in each row ties them to B's top pad, which is
widened into a TopMetal1 bar towards the axis. Across each channel a 1.64 um vssa strip on TopMetal1
runs between the A straps of the two pairs and drops onto the ring at the bottom. In the row of the
Cu/2 trim's island the axis strip moves to the partner's side, and neither cell gets a bar or a via.

| group | cells | where |
|---|---|---|
| b9 to b4 | 1,000 | point-symmetric pairs, dealt in proportion along the rings around the centre |
| b3, b2 | 12 | next to the centre |
| t1 | 1 | the centre cell |
| t0 (Cu/2, four devices) | 2 | above and below t1, joined by a short track of their own |
| b1, b0 with bd, t2, t3 (one pair) | 8 | around t1 and t0 |
| t6, t5, t4, t3 (one pair) | 58 | top and bottom rows, from the corners in |
| b9, b8, b9, b7 (one pair each) | 8 | top and bottom rows, near the middle |
| dummies | 136 | the ring, every plate and midpoint on vssa |

In the first draw a unit in the top or bottom row faced the dummies' midpoints, held at vssa, where
every other unit faced a live midpoint, and came out about 0.12 fF (3%) smaller. The top-plate strips
now cover the B plates of those rows as in every other row, but the straps still face the dummies'
straps, and the placement was kept. The trims take those rows because
their weights move no code. The four bit pairs that are left there are chosen so that the loss
stays in proportion on every code transition but b7's. The cells next to t1 and t0 differ a little
for the same reason and hold the b0-bd pair, b1 and trims.

LVS matches 2,178 devices and 20 ports. Magic extracts all 2,450 devices, and the 272 of the ring,
with both plates on vssa, are dropped as shorted; the 64-unit patch showed the same (200 devices
extracted, 72 shorted, 128 matched).

## Figures

From `signoff run signoff/sar10_array.toml` on this tree, bench array (bench/array.spice and
tools/array_dnl.py) on the extracted layout with capacitance only and no mismatch. The bench holds
every plate and the top plate with sources and reads the charge that one plate's step moves onto
the top plate, with the midpoints floating as in a conversion.

| figure | tt_1p20V_25C | ss_1p08V_m20C | ff_1p32V_85C |
|---|---|---|---|
| C(array), b9 to b0 and bd (fF) | 4018 | 4325 | 3711 |
| Cu = C(array)/1024 (fF) | 3.924 | 4.223 | 3.624 |
| trims t6 to t0 together (fF) | 245.9 | 264.9 | 226.9 |
| C(top), everything else held (fF) | 4768 | 5093 | 4442 |
| C(top)'s parasitic, less every bit and trim plate (fF) | 504 | 504 | 504 |
| C(top) / C(array) | 1.187 | 1.178 | 1.197 |
| trim reach, 63.5 Cu vref / C(top) (mV) | 52.3 | 52.7 | 51.8 |
| trim reach from the drawn trims, sum of t vref / C(top) (mV) | 51.6 | 52.0 | 51.1 |
| half-LSB overdrive, vref / 2048 x C(array) / C(top) (mV) | 0.411 | 0.415 | 0.408 |
| largest DNL over all codes (LSB), project row 0.2 | 0.077 | 0.073 | 0.083 |

The extracted netlist holds 1,063 capacitors between the midpoints of different cells, 236 fF in
all. 1,056 of them join vertical neighbours in one column through their straps (0.221 fF each), and
7 join the Cu/2 trim's middle node to the cells around it. They form a chain down each column, not a
mesh.

The plan allows C(top) 0.5 pF of wiring and devices. The drawn array alone now takes 504 fF of it,
against 382 fF before the shields, which leaves nothing for the comparator's input, the reset switch
and the wire from the header to them, none of which is drawn yet. Because the unit grew too,
C(top) / C(array) rose only from 1.164 to 1.187 at tt. If those blocks add the 118 fF that the first
draw left for them, the reach from the drawn trims falls to about 50 mV, against the plan's 45 mV,
and the overdrive to 0.40 mV.

The unit itself is 3.92 fF at tt, 24% above the 3.16 fF of two 2 um devices in series. The strap
over A's lower plate, the finger inside A's wings, the TopMetal2 over B's lower plate and the
top-plate strips beside B add to every unit alike, so they move no code. But C(array) is 4.02 pF
against the plan's 3.24 pF and C(top) 4.77 pF against the schematic's 3.68 pF (1087.5 Cu and
240 fF of wire). The sampling loop, the vref switching energy and C(ref) in
spice/sar10_topreset.spice all scale with it.

The largest DNL is at b7's transition, where the two b7 cells in the bottom and top rows are not
balanced. Next come b4 (0.046 LSB at tt) and b1 (0.039 LSB). The largest DNL of the first draw and how it came down are in
doc/notes/array-bit-line-coupling.md, and the parasitic in doc/notes/array-top-plate-parasitic.md.

## Loads on the bottom plates

Each bit and trim net carries more than its capacitance to the top plate. These are the extracted
loads at tt, with every other terminal held, from the extraction of the first draw, before the
top-plate shields. They were not taken again, so the figures to top are now about 9% low.

| plate | to top (fF) | to other plates (fF) | to vssa and substrate (fF) | the core's estimate today (fF) |
|---|---|---|---|---|
| b9 | 1834 | 767 | 782 | 327 |
| b8 | 917 | 1153 | 340 | 174 |
| b7 | 458 | 1113 | 188 | 97 |
| b6 | 229 | 916 | 111 | 58 |
| b5 | 115 | 715 | 74 | 39 |
| b4 | 57 | 419 | 42 | 30 |
| b3 | 29 | 154 | 20 | 25 |
| b2 | 14 | 115 | 14 | 22 |
| b1 | 7 | 73 | 10 | 21 |
| b0 | 3.6 | 60 | 9 | 21 |
| bd | 3.6 | 71 | 9 | 21 |
| t6 | 111 | 509 | 139 | 58 |
| t5 | 55 | 476 | 85 | 39 |
| t4 | 28 | 207 | 63 | 30 |
| t3 | 14 | 148 | 26 | 25 |
| t2 | 7.3 | 96 | 17 | 22 |
| t1 | 3.8 | 73 | 9 | 21 |
| t0 | 1.7 | 38 | 25 | 21 |

Most of the load to other plates is between neighbouring tracks in the channels, 0.21 um apart over
about 140 um in each of 17 channels. It moves no code, because every plate is driven, but it slows
the slices and carries a switching plate's step onto its neighbours until their switches restore
them. The extraction ends at the buses' left ends, so the wire from there to the slices (the
estimate's 100 um) is not in it.

## Not run

The converter has not been simulated with the shielded array, so its run time is not measured. The locked row array_dnl (at most
0.5 LSB) is not judged, because signoff refuses a bench that never uses {vdd} unless the row says
why, and the locked row has no reason; the same figure meets the project row above. Mismatch is not
simulated here.
