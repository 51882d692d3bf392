sar10 conversion logic co-simulation check, two conversions against an ideal comparator

Xlogic clk rst_n cmp smp top_rst cmp_clk valid dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 vdd 0 sar10_ctrl_xspice
.include $ROOT/bench/ctrl_xspice.spice

Vdd vdd 0 {vdd}

* clock and reset
Vclk clk_src 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 19.5n 0 20.5n {vdd})
Rrst rst_src rst_n 50

* next stages
* Each core-facing output drives a driver input and about 50 um of wire, 20 fF in all.
Cload_smp smp 0 20f
Cload_top_rst top_rst 0 20f
Cload_cmp_clk cmp_clk 0 20f
Cload_dac9 dac9 0 20f
Cload_dac8 dac8 0 20f
Cload_dac7 dac7 0 20f
Cload_dac6 dac6 0 20f
Cload_dac5 dac5 0 20f
Cload_dac4 dac4 0 20f
Cload_dac3 dac3 0 20f
Cload_dac2 dac2 0 20f
Cload_dac1 dac1 0 20f
Cload_dac0 dac0 0 20f

* ideal comparator
* The input code is 677 in the first conversion and its complement 346 in the second, so every
* bit changes. The step falls inside the second sampling phase. The decision is taken on the
* rising edge of cmp_clk and held until the next one, like the SR latch.
Vcode code 0 pwl(0 677 1300n 677 1301n 346)
Btrial trial 0 V = (v(dac9) > {vdd/2} ? 512 : 0) + (v(dac8) > {vdd/2} ? 256 : 0)
+ + (v(dac7) > {vdd/2} ? 128 : 0) + (v(dac6) > {vdd/2} ? 64 : 0) + (v(dac5) > {vdd/2} ? 32 : 0)
+ + (v(dac4) > {vdd/2} ? 16 : 0) + (v(dac3) > {vdd/2} ? 8 : 0) + (v(dac2) > {vdd/2} ? 4 : 0)
+ + (v(dac1) > {vdd/2} ? 2 : 0) + (v(dac0) > {vdd/2} ? 1 : 0)

* Half a code keeps an input equal to the trial level clear of the threshold.
Bover over 0 V = v(code) + 0.5 - v(trial)
Adecide [%v(over) %v(cmp_clk)] [decision evaluate] decide_in
.model decide_in adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
Alatch decision evaluate null null latched null decide_latch
.model decide_latch d_dff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=100p fall_delay=100p
Acmp [latched] [%v(cmp_drive)] decide_out
.model decide_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
+ input_load=1f
Rcmp cmp_drive cmp 1k

.control
save v(vdd) v(clk) v(rst_n) v(smp) v(top_rst) v(cmp_clk) v(valid) v(dac9) v(dac0)
+ v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 1n 2.6u

let half = v(vdd)[0]/2

* reset state before the first clk edge
meas tran smp_in_reset find v(smp) at=40n
meas tran top_rst_in_reset find v(top_rst) at=40n
meas tran cmp_clk_in_reset find v(cmp_clk) at=40n
if smp_in_reset > 0.1*2*half or top_rst_in_reset > 0.1*2*half or cmp_clk_in_reset > 0.1*2*half
  echo "logic outputs are not in the reset state before the first clk edge"
  let reset_state = reset_state_missing
end

* result code on the data pins
let data_code = 512*(v(data9) gt half) + 256*(v(data8) gt half) + 128*(v(data7) gt half)
let data_code = data_code + 64*(v(data6) gt half) + 32*(v(data5) gt half) + 16*(v(data4) gt half)
let data_code = data_code + 8*(v(data3) gt half) + 4*(v(data2) gt half) + 2*(v(data1) gt half)
let data_code = data_code + (v(data0) gt half)

* codes before and after each conversion, in the cycle after the valid edge
meas tran data_code_before find data_code at=1200n
meas tran data_code_first find data_code at=1300n
meas tran data_code_second find data_code at=2500n

* valid pulses, one cycle each
meas tran valid_width_s trig v(valid) val=$&half rise=1 targ v(valid) val=$&half fall=1
meas tran valid_first_s when v(valid)=$&half rise=1
meas tran valid_second_s when v(valid)=$&half rise=2
let valid_width_ns = valid_width_s*1e9
let valid_first_ns = valid_first_s*1e9
let valid_second_ns = valid_second_s*1e9
echo "valid_width_ns = $&valid_width_ns"
echo "valid_first_ns = $&valid_first_ns"
echo "valid_second_ns = $&valid_second_ns"

* sampling instant and comparator pulses
meas tran top_rst_fall_s when v(top_rst)=$&half fall=1
meas tran smp_fall_s when v(smp)=$&half fall=1
meas tran cmp_clk_first_s when v(cmp_clk)=$&half rise=1
meas tran cmp_clk_eleventh_s when v(cmp_clk)=$&half rise=11
let top_rst_fall_ns = top_rst_fall_s*1e9
let smp_fall_ns = smp_fall_s*1e9
let cmp_clk_first_ns = cmp_clk_first_s*1e9
let cmp_clk_eleventh_ns = cmp_clk_eleventh_s*1e9
echo "top_rst_fall_ns = $&top_rst_fall_ns"
echo "smp_fall_ns = $&smp_fall_ns"
echo "cmp_clk_first_ns = $&cmp_clk_first_ns"
echo "cmp_clk_eleventh_ns = $&cmp_clk_eleventh_ns"
.endc

.end
