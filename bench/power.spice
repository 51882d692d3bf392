sar10 power: four conversions near mid-scale, averaged from the second

Xcore vin vref vcm vdda vssa smp top_rst cmp_clk cmp dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar10_core

.include ../spice/sar10_core.spice
.include fixture.spice
.include ctrl_xspice.spice

.param trim_code=0 trim_sign=0

* input near mid-scale, so the trial sequence switches every bit
Vin vin_src 0 0.4995

.control
* The logic's d_cosim instance would make ngspice cut trtol from 7 to 1 for the whole circuit.
* Its outputs are analog bridges with 100 ps edges, so the analog default of 7 is kept
* (doc/notes/whole-converter-run-time.md).
set xtrtol=7
save v(vdda) v(vref_src) v(vcm_src) i(vdda) i(vvref) i(vvcm)
tran 20n 4900n

* three whole conversions, 1250 ns to 4850 ns
let span = 3600e-9
meas tran charge_vdda integ i(vdda) from=1250n to=4850n
meas tran charge_vref integ i(vvref) from=1250n to=4850n
meas tran charge_vcm integ i(vvcm) from=1250n to=4850n
let vdda_uw = -charge_vdda*v(vdda)[0]/span*1e6
let vref_uw = -charge_vref*v(vref_src)[0]/span*1e6
let vcm_uw = -charge_vcm*v(vcm_src)[0]/span*1e6
* A line that takes charge back counts as zero, not as a credit.
let total_uw = 0
if vdda_uw > 0
  let total_uw = total_uw + vdda_uw
end
if vref_uw > 0
  let total_uw = total_uw + vref_uw
end
if vcm_uw > 0
  let total_uw = total_uw + vcm_uw
end
echo "vdda_uw = $&vdda_uw"
echo "vref_uw = $&vref_uw"
echo "vcm_uw = $&vcm_uw"
echo "total_uw = $&total_uw"
.endc

.end
