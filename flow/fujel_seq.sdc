set period 40.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads in the macro
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {en rst_n above}]
set_load 0.005 [all_outputs]

# EN, RST_N and above arrive with no relation to CLK. above enters a two-register
# synchroniser, EN and RST_N clear registers asynchronously, and RST_N is released
# through its own synchroniser. Their zero input delay only starts the paths at the
# pins. A quarter period then bounds each of them from its pin to every register
# that it reaches, in place of the clock's setup and recovery checks, and no hold
# or removal check applies to them.
set async_inputs [get_ports {en rst_n above}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay [expr {0.25 * $period}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The outputs must settle within half a period of the rising edge, before CLK falls
# and the clock generator's input latch turns transparent to clk_en.
set_output_delay [expr {0.5 * $period}] -clock clk -max [all_outputs]
set_output_delay 0.0 -clock clk -min [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
