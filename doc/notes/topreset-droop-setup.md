# Droop bench held the top plate too high

The first run of bench/topreset.spice (tt_1p20V_25C, schematic) stepped the array stand-in's lower node by 0.415 V and left the top plate at 0.137 V during the droop window instead of 0.085 V.

The 0.5 pF of top-plate wiring and the switch junctions take about 13% of the step, so the top plate moves by only 0.87 of it. The step is now 0.48 V, which puts the top plate at 0.085 V at ff_1p32V_85C, where the leakage matters. At the other corners it sits at 0.075 to 0.080 V because the cap_cmim corner moves the array stand-in but not the wiring capacitor. The deck now stops with an error when the top plate is outside 0.05 to 0.12 V in the droop window.
