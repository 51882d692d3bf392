sar10 trim range: top-plate step at the comparator for each trim weight and both full codes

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

* runs: mid-scale at trim zero, a quarter-scale input for the gain at the
* comparator, both full codes, and each weight alone in both signs
compose levels values 0.5 0.25 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5
compose codes values 0 0 127 127 1 2 4 8 16 32 64 1 2 4 8 16 32 64
compose signs values 0 0 0 1 0 0 0 0 0 0 0 1 1 1 1 1 1 1

* The top plate is read 5 ns before the MSB decision at 300 ns, after the
* DAC has settled and before any kickback.
let run = 0
while run < 18
  let level_now = levels[run]
  let code_now = codes[run]
  let sign_now = signs[run]
  alterparam vin_level = $&level_now
  alterparam trim_code = $&code_now
  alterparam trim_sign = $&sign_now
  reset
  tran 5n 296n
  let difference = v(xcore.top) - v(xcore.ref)
  meas tran difference_now find difference at=295n
  let difference_mv = difference_now*1000
  echo "trim_reading $&level_now $&code_now $&sign_now $&difference_mv"
  destroy all
  setplot const
  let run = run + 1
end
.endc

.end
