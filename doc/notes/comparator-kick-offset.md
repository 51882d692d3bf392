# Converter offset from the comparator's kick

The first convert run at tt_1p20V_25C (schematic, trim code zero) returned every code 1 to 2 below
floor(1024 vin / vref): about -1.7 LSB of offset at the input, 1.4 mV at the comparator, where the
plan budgets 1 LSB of systematic offset. The comparator alone reads -0.02 mV at the same corner
(comparator_offset with no mismatch), and the array after the MSB trial at mid-scale is within
0.1 mV of its ideal level (trim_range), so neither block explains it.

A one-conversion probe (top minus ref around each falling clock edge, vin = 0.30 V) showed the cause.
When the StrongARM's tail turns on, its input pair pulls both inputs up by 3 to 5 mV of common
mode. ref sits on C(ref), straight to vss, but the top plate reaches ground only through the array
and the bottom-plate switches. The MSB plate (1.6 pF and 0.33 pF of wire) hung on a 1 um NMOS or a
2 um PMOS, a time constant of 1.4 to 2.6 ns, as long as the comparator's integration. During the
decision the top plate therefore rose about 1.7 mV more than ref, and the probe saw a decision taken
the wrong way at -1.3 mV. C(ref) was also 0.26 pF larger than the top plate (3.92 pF against
1087.5 Cu and 240 fF of wire), which added a further 0.4 mV.

| probe run, tt | difference kick during the decision |
|---|---|
| first cut | 1.6 to 1.9 mV |
| C(ref) matched to the top plate | 1.5 to 1.7 mV |
| tail at a quarter of the current | 0.5 to 0.6 mV |
| reference and ground switches 8 times wider on bits 9 to 4 | 0.25 to 0.35 mV |
| the same with 4 pF of decoupling on vref | 0.25 to 0.35 mV |
| switches 16 times wider on bits 9 to 3, trim switches scaled too | 0.15 to 0.2 mV |

Fix: each reference and ground switch is sized for a bottom-plate time constant near 0.1 ns at tt
(32 um PMOS and 16 um NMOS on bit 9, halving down to bit 3; the trim slices scaled the same way), and
C(ref) is four 24.63 um cap_cmim devices, 3.656 pF, so that with its 20 fF of wire it equals the top
plate's 1087.5 Cu and 240 fF. The tail stays as it was, because a slower comparator would take the
ss decision past its 10 ns budget. The residue, 0.2 mV or 0.25 LSB at the comparator, is left to the
trim.

The comparator bench loads both inputs with equal source impedances, so it can't see this; the
effect shows only in whole-converter runs (convert, and the trim bench's trim-zero offset, which
offset_tracking holds to the comparator-alone figure).
