# hamic_seq: one clock of 1 MHz (the sequencer's rate). Its inputs come from the chip's registers on
# the same clock and its outputs drive the channel's switch enables and DAC lines, so ports get a
# fifth of the period on each side.
current_design hamic_seq

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set_input_delay  [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
# the asynchronous reset is timed as an input (recovery and removal against clk)
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
