# Bottom plates below ground at a clear-and-set edge (design review R39)

At every decision edge where the comparator clears bit k, the logic sets bit k-1 on the same edge.
Plate k falls from vref to ground and plate k-1 rises from ground to vref. The two edges are far
from equal. A cleared plate falls through an NMOS switch with its gate at vdd, in about 0.4 ns at ff.
A set plate rises through the reference path, whose series PMOS (XSQ) has only vref less the plate
voltage across its gate, so it charges the plate at a nearly constant current. b8 rose at 0.24 V/ns
at ff and took 6.5 ns to reach 90%, and 12 ns at ss. While plate k-1 is still near ground, plate
k's fall couples into it through the drawn array (583 fF from b9 to b8) and through the top plate,
and drags it below ground.

The worst pair is the MSB and bit 8. The MSB slice has no series switch, so b9 falls fastest, and b8
is the largest plate that rises. Every plate that sits on ground is pulled down as well, b7 to
-0.18 V at ff.

## How convert and power measure it

bench/excursions.spice is included by convert and by power after the transient. From the first
sampling instant on it prints the lowest and highest voltage of every bottom and trim plate, and
the largest voltage across any oxide or junction of every device of the switch slices and the
sampling driver (gate to drain, source and bulk, drain and source to bulk, and an n-well to vss).

| figure | meaning | row, limit |
|---|---|---|
| bottom_plate_min_v | lowest of b9 to b0, bd, t6 to t0, with the plate named | bottom_plate_min (convert), bottom_plate_min_power (power), at least -0.3 V |
| bottom_plate_headroom_v | vdd less the highest plate | bottom_plate_max (convert), at least -0.3 V |
| slice_stress_v | largest voltage across any device, with the device named | slice_stress (convert), slice_stress_power (power), at most 1.65 V |
| top_plate_min_v | lowest top plate | top_plate_min (convert), at least -0.3 V |

tests/test_excursions.py runs the same lines on a stand-in core whose every node is a source.

## Before the change

Commit cb6294f's circuit with the new benches, `signoff sim signoff/sar10.toml convert --corner
NAME` and `signoff sim signoff/sar10.toml power --corner ff_1p32V_85C`, schematic with the reduced
extracted array:

| figure | convert ss_1p08V_m20C | convert ff_1p32V_85C | power ff_1p32V_85C |
|---|---|---|---|
| bottom_plate_min_v | -0.306 (b8) | -0.326 (b8) | -0.333 (b8) |
| b7_min_v | -0.132 | -0.180 | -0.183 |
| b6_min_v | -0.113 | -0.157 | -0.158 |
| b4_min_v | -0.089 | -0.113 | -0.232 |
| bd_min_v | -0.079 | -0.082 | -0.291 |
| slice_stress_v | 1.386 (xb8.xtp) | 1.646 (xb8.xtp) | 1.653 (xb8.xtp) |
| bottom_plate_headroom_v | 0.047 | 0.280 | 0.279 |
| top_plate_min_v | 0.010 | 0.029 | 0.071 |
| cpu_seconds | 320.0 | 264.6 | 50.2 |

At ff the stress is the n-well of bit 8's sampling PMOS (XTP), at vdd, over b8 at -0.33 V. power at
ff fails both of its new rows and convert fails bottom_plate_min at both corners.
