# Boot node pulled below ground when rst rises

In the first bootstrapped version of sar10_topreset, the lower plate of the boost capacitor (boot) was held at vss by an NMOS driven from rstb alone. A copy of bench/topreset.spice that prints node extremes showed boot at -0.48 V and the boost node (lift) 0.59 V below vdd for about 0.3 ns after each rising edge of rst (ss_1p08V_m20C, schematic).

rstb turns the boot pull-down off one gate delay after rst rises, which is also when the transfer PMOS connects lift to the empty switch gate. The gate's charge then comes out of the capacitor, and since boot was floating at that moment its own small parasitic had to supply the opposite charge. That forward-biases the boot node's n+ junctions and sends the lift node's well below vdd.

The boot pull-down now takes a signal (hold) that is the NAND of rst and a copy of rst delayed by a long-channel inverter. Boot stays grounded for about 0.3 ns after rst rises, so the gate charges from the capacitor with both plates defined, and hold rises as fast as rstb at the release. In the same extreme-printing run the boot node now stays above -0.09 V at ss_1p08V_m20C and -0.14 V at ff_1p32V_85C.
