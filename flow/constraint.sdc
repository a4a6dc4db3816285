current_design isldsm_ctrl

set clk_period 390.625
create_clock -name clk -period $clk_period [get_ports clk]

# inputs from the SoC's registers on clk; bit_i from the comparator's latch, which decides early in
# PH1 (within 60 ns at ss_cold), so 0.4 of a period covers it. Zero minimum delay for hold.
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports {rst_n en trim_we trim_d[*]}]
set_input_delay -max [expr {0.4 * $clk_period}] -clock clk [get_ports bit_i]
set_input_delay -min 0 -clock clk [all_inputs -no_clocks]
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.05 [all_outputs]

# 5 % derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
