* sar10 bench fixture: supplies, reference, mid-scale line, clock, reset, trim pins and logic
* The source impedances are plain resistors, so the fixture draws no mismatch.

* supplies
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vddd vddd 0 {vdd}
Vssd vssd 0 0

* reference and mid-scale line
Vvref vref_src 0 {vref}
Rvref vref_src vref 100
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 2k

* input source impedance, vin_src comes from the deck
Rvin vin_src vin 500

* 10 MHz clock, rising at 50 ns + k 100 ns
Vclk clk_src 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
Rclk clk_src clk 50

* reset released at 20 ns, so the first edge at 50 ns starts sampling
Vrst rst_src 0 pwl(0 0 19.5n 0 20.5n {vdd})
Rrst rst_src rst_n 50

* static trim pins from trim_code (0 to 127) and trim_sign
Vtrim_sign trim_sign_src 0 {vdd*trim_sign}
Rtrim_sign trim_sign_src trim_sign 1k
Vtrim6 trim6_src 0 {vdd*(floor(trim_code/64)-2*floor(trim_code/128))}
Rtrim6 trim6_src trim6 1k
Vtrim5 trim5_src 0 {vdd*(floor(trim_code/32)-2*floor(trim_code/64))}
Rtrim5 trim5_src trim5 1k
Vtrim4 trim4_src 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
Rtrim4 trim4_src trim4 1k
Vtrim3 trim3_src 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
Rtrim3 trim3_src trim3 1k
Vtrim2 trim2_src 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Rtrim2 trim2_src trim2 1k
Vtrim1 trim1_src 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Rtrim1 trim1_src trim1 1k
Vtrim0 trim0_src 0 {vdd*(trim_code-2*floor(trim_code/2))}
Rtrim0 trim0_src trim0 1k

* conversion logic
Xctrl clk rst_n cmp smp top_rst cmp_clk valid dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 vddd vssd sar10_ctrl_xspice
