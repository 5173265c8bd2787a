# SULCA logic constraints
current_design sulca_logic

set clk_period 50.0
set io_delay [expr {0.2 * $clk_period}]

# clock at 20 MHz
create_clock -name clk -period $clk_period [get_ports clk]

# Time code against clk at the pin
# The chip takes 60 % of the period to launch code and bring it to the pins, and the
# macro keeps the other 20 ns. The chip must hold code for 1.5 ns after clk at the pin,
# as the datasheet states, because hold delay inside the macro would sit on the code bus
# and leak or switch while the macro sleeps.
set code_delay_max [expr {0.6 * $clk_period}]
set code_hold 1.5
set_input_delay -max $code_delay_max -clock clk [get_ports code*]
set_input_delay -min $code_hold -clock clk [get_ports code*]

# Leave pd, rst_n and line_sync untimed
# pd and rst_n clear every flop asynchronously while the gated clock is stopped, and the
# release passes a two-flop synchroniser. line_sync enters its own synchroniser. None of
# them has a setup or hold time to clk, and a minimum delay would only add hold cells on
# the clock-stop and reset nets. The input delay merely declares the ports.
set_input_delay -max $io_delay -clock clk [get_ports {pd rst_n line_sync}]
set_false_path -from [get_ports {pd rst_n line_sync}]

# outputs against the same clock
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
