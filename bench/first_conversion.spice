sar10 first conversion after a long power-up reset, trim code zero

Xcore vin vref vcm vdda vssa smp top_rst cmp_clk cmp dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar10_core

.include ../spice/sar10_core.spice
.include fixture.spice
.include ctrl_xspice.spice

.param trim_code=0 trim_sign=0

* one LSB at the comparator, set from the reduced array by tools/reduction_bench.py
.param comparator_lsb=0
Vcomparator_lsb comparator_lsb 0 {comparator_lsb}

* input
* 0.585449 V is half an LSB from both transitions of its ideal code 599, in the range where the
* sampling gates are weakest. It is converted twice, so the second conversion shows what the first
* should have sampled.
Vin vin_src 0 pwl(0 0 300n 0.585449)

.control
* trtol as in bench/convert.spice
set xtrtol=7

* power-up
* The supplies, vref, vcm and the input rise from 0 V over 300 ns, and rst_n stays low until
* 1920 ns in place of the fixture's 120 ns. The top plate starts at 0 V and must reach vcm by the
* first sampling instant, with whatever gate the reset cell can give it from power-up. The logic's
* bridges keep their full levels, because they take them from the vdd parameter, and they drive
* only gates. A 100 ns ramp stopped ngspice at ss with a time step too small in the comparator.
let level = @vdda[dc]
let vref_level = @vvref[dc]
let vcm_level = @vvcm[dc]
alter @vdda[pwl] = [ 0 0 300n $&level ]
alter @vddd[pwl] = [ 0 0 300n $&level ]
alter @vvref[pwl] = [ 0 0 300n $&vref_level ]
alter @vvcm[pwl] = [ 0 0 300n $&vcm_level ]
alter @vrst[pwl] = [ 0 0 1919.5n 0 1920.5n $&level ]

save v(vref_src) v(vdda) v(vcm) v(rst_n) v(top_rst) v(valid) v(xcore.top) v(xcore.ref) v(xcore.xreset.gate)
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 20n 4450n

let half = level/2
let lsb = vref_level/1024

* the ramp and the reset the logic saw
meas tran supply_start find v(vdda) at=10n
if supply_start > 0.2*level
  echo "vdda did not start from 0 V"
  let ramp_failed = supply_not_ramped
end
meas tran reset_low find v(rst_n) at=1900n
meas tran reset_high find v(rst_n) at=1940n
if reset_low > 0.1*level or reset_high < 0.9*level
  echo "rst_n was not released at 1920 ns"
  let reset_failed = reset_source_not_altered
end
meas tran first_sample when v(top_rst)=$&half fall=1
let first_sample_ns = first_sample*1e9
echo "first_sample_ns = $&first_sample_ns"
if first_sample_ns < 2040 or first_sample_ns > 2160
  echo "the first sampling instant is not within three clock cycles of the release"
  let timing_failed = first_sample_out_of_place
end

* reset gate just before the first release, and top plate against ref at that release
let before_sample = first_sample - 1n
meas tran gate_first_v find v(xcore.xreset.gate) at=$&before_sample
echo "gate_first_v = $&gate_first_v"
let difference = v(xcore.top) - v(xcore.ref)
meas tran settled find difference when v(top_rst)=$&half fall=1
let first_sample_offset_mv = settled*1e3
echo "first_sample_offset_mv = $&first_sample_offset_mv"

* result 50 ns after the edge that ends the first conversion, ten cycles after the sampling instant
let result_time = first_sample + 1050n
let code = (v(data9) gt half)*512 + (v(data8) gt half)*256 + (v(data7) gt half)*128
+ + (v(data6) gt half)*64 + (v(data5) gt half)*32 + (v(data4) gt half)*16
+ + (v(data3) gt half)*8 + (v(data2) gt half)*4 + (v(data1) gt half)*2 + (v(data0) gt half)
meas tran code_first find code at=$&result_time
let code_first = floor(code_first + 0.5)
meas tran valid_first find v(valid) at=$&result_time
if valid_first < half
  echo "valid is low where the first result is due"
  let result_failed = no_result_due
end
let ideal = floor(0.585449/lsb)
let error_lsb = abs(code_first - ideal)
echo "code_first = $&code_first"
echo "ideal = $&ideal"
echo "error_lsb = $&error_lsb"

* top minus ref 5 ns before the MSB decision, first conversion against the second
let lsb_comparator = @vcomparator_lsb[dc]
if lsb_comparator <= 0
  echo "comparator_lsb was not set"
  let residue_failed = comparator_lsb_not_set
end
let first_msb = first_sample + 45n
let second_msb = first_sample + 1245n
meas tran first_residue find difference at=$&first_msb
meas tran second_residue find difference at=$&second_msb
let first_residue_mv = first_residue*1e3
let second_residue_mv = second_residue*1e3
let first_residue_lsb = abs(first_residue - second_residue)/lsb_comparator
echo "first_residue_mv = $&first_residue_mv"
echo "second_residue_mv = $&second_residue_mv"
echo "first_residue_lsb = $&first_residue_lsb"
let second_time = first_sample + 2250n
meas tran code_second find code at=$&second_time
let code_second = floor(code_second + 0.5)
echo "code_second = $&code_second"
.endc

.end
