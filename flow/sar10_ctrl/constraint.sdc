# sar10_ctrl timing: 10 MHz clock, comparator and core beside the logic

current_design sar10_ctrl

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Both Liberty corners with 5% on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# The SR latch settles within the decision time after the falling clk edge
set_input_delay -clock clk -clock_fall -max 25.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports cmp]

set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# cmp_clk is the gated clock itself and gets no output delay. OpenSTA infers no gating check on
# its gate, so only the enable latch's own checks bound it.
set registered_outputs [get_ports {smp top_rst dac[*] data[*] valid}]
set_output_delay -clock clk -max 20.0 $registered_outputs
set_output_delay -clock clk -min 0.0 $registered_outputs
