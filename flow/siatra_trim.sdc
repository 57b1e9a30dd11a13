# Constraints of siatra_trim for the stock flow and flow/slack.tcl.

current_design siatra_trim

# CLOCK
# The product runs clk at about 1 MHz (1000 ns). It is constrained at 100 ns: ten
# times the product's rate, so every path holds with margin at the slow corner even
# if the chip's clock source runs fast or its duty cycle is far from half.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# SYNCHRONOUS PINS
# trim_start, code_load and code_in come from the chip's logic on the same clk, and
# code_out, trim_done and trim_fail go to it (trim_en to the comparator and the
# tester). The far end takes a fifth of the period on each side; the early edge of
# an input may arrive with the clock itself (min 0), which the hold repair covers.
set io_max [expr {0.2 * $clk_period}]
set sync_inputs [get_ports {trim_start code_load code_in[*]}]
set_input_delay -max $io_max -clock clk $sync_inputs
set_input_delay -min 0.0 -clock clk $sync_inputs
set_output_delay -max $io_max -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# The chip's logic drives each input through a small buffer; each output drives
# about 20 fF of wire and gates in the macro (dac4's decode, the comparator's enable)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# ASYNCHRONOUS PINS
# COMP comes from the continuous-time comparator, with no clock of its own: the RTL
# takes it through two flops (comp_sync[0], comp_sync[1]) before the search reads it.
# rst_n clears the reset synchroniser (reset_sync) at once and is released through
# its two flops; every other flop's reset comes from reset_sync[1], which stays timed.
# OpenSTA's check_setup then lists comp and rst_n without input delay, and
# comp_sync[0]/D as the one unconstrained endpoint: these two ports, as intended.
set_false_path -from [get_ports {comp rst_n}]

# DERATE
# 5% on every cell and net delay: early paths 5% faster, late paths 5% slower
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
