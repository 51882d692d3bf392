# Precharge well forward-biased at the first release

With the boot hold in place, the copy of bench/topreset.spice that prints node extremes still showed lift 0.59 V below vdd at ss_1p08V_m20C and 0.53 V below at ff_1p32V_85C (schematic). The PMOS devices on the boosted side had their n-wells on lift, so the precharge PMOS source junction was forward-biased by that much.

It happens once, at the first release after power-up. The operating point starts with rst high, so no falling edge has charged the boost capacitor to vdd. It holds only about vdd - vcm, and when boot drops from vcm to ground, lift falls to about 0.5 V before the precharge PMOS refills it.

The two boosted-side PMOS devices now sit in a well that a cross-coupled pair ties to the higher of vdd and lift. The largest forward bias left is 0.32 V at ss_1p08V_m20C and 0.28 V at ff_1p32V_85C, for a few nanoseconds while the well floats between the two. That is well short of the voltage at which the junction starts to conduct.
