# Top plate below ground at the start of a conversion

With the gated rails of bits 8 to 0 (conversion-cpu-time.md, attempt 5) and the reset change of
first-conversion-after-power-up.md, convert at ss_1p08V_m20C (schematic array) missed the
top_plate_min row: the top plate reached -0.375 V against the row's -0.3 V. Two edges caused it.

## End of a conversion

The logic cleared dac on the edge that ends cycle 11, the same edge that closes the reset switch.
The bits 8 to 0 slices have no gating of their own any more, so the bits that were set fell to
ground a few tenths of a nanosecond before the reset switch held the top plate, and the top plate
fell with them, by up to 0.8 V for a code near full scale. The logic now keeps the final code on
dac through sampling (rtl/sar10_ctrl.sv). The plates let go when conv falls, after the reset
switch has closed, and the transmission gates then take them from the final code to the next
input. That edge now moves the top plate by the residue of the last decision only. The minimum
went to -0.25 V at ss_1p08V_m20C and -0.24 V at ff_1p32V_85C.

## Sampling instant

The rest came one nanosecond after the sampling instant of a 0.95 V input (a waveform of the same
run). When conv rose, the ground rail took bits 8 to 0 from vin to ground within 0.3 ns, while the
MSB slice's NAND, a series pair of 0.6 um devices on a 32 um PMOS gate, took about 3 ns to bring
the MSB plate up to vref at ss. The MSB plate floated down with the top plate meanwhile. The ground
rail now closes three stages after the reference rail, two of them long-channel (about 2 ns at ss),
and the MSB NAND's series pair is 2 um wide, so the MSB plate rises first and the top plate moves
up before it comes down to its trial level.

| convert inputs, schematic array | ss_1p08V_m20C | ff_1p32V_85C |
|---|---|---|
| both edges as they were | -0.375 V | |
| final code kept through sampling | -0.253 V | -0.242 V |
| ground rail two short stages later | -0.193 V | -0.138 V |
| ground rail two long stages later, MSB NAND 2 um | -0.145 V | -0.110 V |

The codes of the eight inputs stayed within 1 LSB of ideal in every run.
