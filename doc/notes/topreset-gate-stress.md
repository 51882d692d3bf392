# Boosted reset gate above the oxide's 1.65 V

The kit's process specification (Process Control Parameters, NMOS and PMOS) allows at most 1.65 V
from gate to source on the sg13_lv devices, and we hold every oxide and junction of the reset cell
to the same figure. bench/convert.spice now prints the largest voltage across any of them over the
whole run (reset_stress_v). With the first boost circuit it read 1.74 V at ss_1p08V_m20C and
1.94 V at ff_1p32V_85C (schematic, eight conversions).

## Cause

The boost capacitor was charged to vdd and stacked on vcm, so the gate sat at about 0.93 (vdd + vcm),
1.69 V at ff before anything else happened. Its lower plate stayed tied to vcm through the whole
reset, so the gate also followed the 0.2 to 0.3 V kick that the array gives the vcm line at each
sampling start. On top of that, the boosted-side n-well floated between its two selection devices
whenever lift was near vdd, and the swing of lift alone pushed it 0.4 V past lift.

## Fix

The capacitor now holds vcm instead of vdd. lift is precharged from vcm during the conversion, and
boot is driven to vref during the reset by a small inverter on the vref line, which the array does
not kick. The gate then reaches about 0.95 (vcm + vref), 1.40 to 1.42 V at every corner, and no
longer depends on vdd or follows vcm. A 38 fF MIM capacitor holds the well. lift is refilled only
after the release, so its charge never lands on vcm while top and ref still follow it. A keeper
holds lift near vdd through a reset held from power-up, which would otherwise leave it at 0.3 V and
drive it 0.5 V below ground at the first release. The cell gains a vref pin, so the core passes
vref to it.

| run (schematic) | before | after |
|---|---|---|
| convert, reset_stress_v, ss_1p08V_m20C | 1.74 V | 1.50 V |
| convert, reset_stress_v, ff_1p32V_85C | 1.94 V | 1.50 V |
| convert, error_max_lsb, ss / ff | 0 / 1 LSB | 0 / 1 LSB |
| topreset, ron_kohm, ss_1p08V_m20C | 0.30 kohm | 0.42 kohm |
| topreset, ron_kohm, ff_1p32V_85C | 0.20 kohm | 0.34 kohm |
| topreset, droop_mv, ff_1p32V_85C | 0.124 mV | 0.118 mV |
| topreset, injection_mv, ss / ff | -0.010 / 0.022 mV | -0.005 / 0.009 mV |

The switch is slower at ss because its gate is 0.08 V lower there. 0.42 kohm stays inside the
0.8 kohm that the 20 ns sampling loop leaves after the sources and the transmission gates, and the
ss conversions return the same codes. The switch size, and so the droop, is unchanged.
