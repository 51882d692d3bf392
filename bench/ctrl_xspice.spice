* sar10 conversion logic, co-simulated through d_cosim from the Verilator build of rtl/

.subckt sar10_ctrl_xspice clk rst_n cmp smp top_rst cmp_clk valid dac9 dac8 dac7 dac6 dac5 dac4
+ dac3 dac2 dac1 dac0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 vdd vss

* logic input pins, without their wires
Cclk clk vss 10f
Crst_n rst_n vss 10f
Ccmp cmp vss 10f

* input thresholds
Ain [%vd(clk vss) %vd(rst_n vss) %vd(cmp vss)] [clk_d rst_n_d cmp_d] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* state machine and SAR register
* The d_cosim pins follow the concatenations in rtl/sar10_ctrl_cosim.sv. The delay is the
* clock-to-output time of sg13g2_dfrbp_1 into 1 fF at typical, from the kit's Liberty.
Actrl [clk_d rst_n_d cmp_d] [smp_d top_rst_d cmp_clk_d valid_d dac9_d dac8_d dac7_d dac6_d
+ dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d data9_d data8_d data7_d data6_d data5_d data4_d
+ data3_d data2_d data1_d data0_d] ctrl_logic
.model ctrl_logic d_cosim simulation="$ROOT/build/cosim/sar10_ctrl_cosim.so" delay=190p

* output levels
* The bridges take their levels from the vdd parameter, because they can't follow a node.
Aout [smp_d top_rst_d cmp_clk_d valid_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d
+ dac1_d dac0_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d]
+ [%vd(smp_drive vss) %vd(top_rst_drive vss) %vd(cmp_clk_drive vss) %vd(valid_drive vss)
+ %vd(dac9_drive vss) %vd(dac8_drive vss) %vd(dac7_drive vss) %vd(dac6_drive vss)
+ %vd(dac5_drive vss) %vd(dac4_drive vss) %vd(dac3_drive vss) %vd(dac2_drive vss)
+ %vd(dac1_drive vss) %vd(dac0_drive vss) %vd(data9_drive vss) %vd(data8_drive vss)
+ %vd(data7_drive vss) %vd(data6_drive vss) %vd(data5_drive vss) %vd(data4_drive vss)
+ %vd(data3_drive vss) %vd(data2_drive vss) %vd(data1_drive vss) %vd(data0_drive vss)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
+ input_load=1f

* output drive
* 2.7 kohm is the load slope of the same flip-flop's delay table (43 ps over 15.6 fF), so a
* transistor load on an output slows its edge as it would behind a standard cell.
Rout_smp smp_drive smp 2.7k
Rout_top_rst top_rst_drive top_rst 2.7k
Rout_cmp_clk cmp_clk_drive cmp_clk 2.7k
Rout_valid valid_drive valid 2.7k
Rout_dac9 dac9_drive dac9 2.7k
Rout_dac8 dac8_drive dac8 2.7k
Rout_dac7 dac7_drive dac7 2.7k
Rout_dac6 dac6_drive dac6 2.7k
Rout_dac5 dac5_drive dac5 2.7k
Rout_dac4 dac4_drive dac4 2.7k
Rout_dac3 dac3_drive dac3 2.7k
Rout_dac2 dac2_drive dac2 2.7k
Rout_dac1 dac1_drive dac1 2.7k
Rout_dac0 dac0_drive dac0 2.7k
Rout_data9 data9_drive data9 2.7k
Rout_data8 data8_drive data8 2.7k
Rout_data7 data7_drive data7 2.7k
Rout_data6 data6_drive data6 2.7k
Rout_data5 data5_drive data5 2.7k
Rout_data4 data4_drive data4 2.7k
Rout_data3 data3_drive data3 2.7k
Rout_data2 data2_drive data2 2.7k
Rout_data1 data1_drive data1 2.7k
Rout_data0 data0_drive data0 2.7k

.ends sar10_ctrl_xspice
