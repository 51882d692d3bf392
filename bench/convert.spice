sar10 convert: eight DC inputs at trim code zero, low and high in turn

Xcore vin vref vcm vdda vssa smp top_rst cmp_clk cmp dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0 sar10_core

.include ../spice/sar10_core.spice
.include fixture.spice
.include ctrl_xspice.spice

.param trim_code=0 trim_sign=0

* inputs
* The first sample follows reset directly, and each step lands 2 ns after the
* edge that ends a conversion, so it falls inside the next sampling phase.
Vin vin_src 0 pwl(0 0.05 1252n 0.05 1253n 0.95 2452n 0.95 2453n 0.30 3652n 0.30 3653n 0.70
+ 4852n 0.70 4853n 0.15 6052n 0.15 6053n 0.85 7252n 0.85 7253n 0.45 8452n 0.45 8453n 0.55)

.control
* The logic's d_cosim instance would make ngspice cut trtol from 7 to 1 for the whole circuit.
* Its outputs are analog bridges with 100 ps edges, so the analog default of 7 is kept, as in
* the block benches (doc/notes/whole-converter-run-time.md).
set xtrtol=7
save v(vref_src) v(vdda) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 2n 9750n

let level = v(vdda)[0]
let half = level/2
let lsb = v(vref_src)[0]/1024
let inputs = vector(8)
let inputs[0] = 0.05
let inputs[1] = 0.95
let inputs[2] = 0.30
let inputs[3] = 0.70
let inputs[4] = 0.15
let inputs[5] = 0.85
let inputs[6] = 0.45
let inputs[7] = 0.55
let code = (v(data9) gt half)*512 + (v(data8) gt half)*256 + (v(data7) gt half)*128
+ + (v(data6) gt half)*64 + (v(data5) gt half)*32 + (v(data4) gt half)*16
+ + (v(data3) gt half)*8 + (v(data2) gt half)*4 + (v(data1) gt half)*2 + (v(data0) gt half)

* read each result 50 ns after the edge that ends its conversion
let error_max_lsb = 0
let n = 0
while n < 8
  let at_time = 1300e-9 + n*1200e-9
  meas tran code_now find code at=$&at_time
  * the measure interpolates between two time points; a code is a whole number
  let code_now = floor(code_now + 0.5)
  meas tran valid_now find v(valid) at=$&at_time
  if valid_now < half
    echo "valid is low where a result is due"
    let error_max_lsb = no_result_due
  end
  let ideal = floor(inputs[n]/lsb)
  let error_now = abs(code_now - ideal)
  if error_now > error_max_lsb
    let error_max_lsb = error_now
  end
  let number = n + 1
  echo "code_$&number = $&code_now"
  echo "ideal_$&number = $&ideal"
  let n = n + 1
end
echo "error_max_lsb = $&error_max_lsb"
.endc

.end
