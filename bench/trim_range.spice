sar10 trim range: top-plate step at the comparator for one trim code and input

Xcore vin vref vcm vdda vssa smp top_rst cmp_clk cmp dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar10_core

.include ../spice/sar10_core.spice
.include fixture.spice
.include ctrl_xspice.spice

.param trim_code=0 trim_sign=0 vin_level=0.5
Vin vin_src 0 {vin_level}

.control
* The logic's d_cosim instance would make ngspice cut trtol from 7 to 1 for the whole circuit.
* Its outputs are analog bridges with 100 ps edges, so the analog default of 7 is kept
* (doc/notes/whole-converter-run-time.md).
set xtrtol=7
save v(xcore.top) v(xcore.ref)

* The top plate is read 5 ns before the MSB decision at 300 ns, after the
* DAC has settled and before any kickback.
tran 5n 296n
let difference = v(xcore.top) - v(xcore.ref)
meas tran difference_now find difference at=295n
let difference_mv = difference_now*1000
echo "difference_mv $&difference_mv"
.endc

.end
