# SULCA logic constraints
current_design sulca_logic

set clk_period 50.0
set io_delay [expr {0.2 * $clk_period}]

# clock at 20 MHz
create_clock -name clk -period $clk_period [get_ports clk]

# inputs and outputs against the same clock
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
