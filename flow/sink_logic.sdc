# CLOCK
# The code changes at 2 MS/s, but the host may clock the register from its own
# faster clock, so the logic is closed at 100 MHz.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Once the tree is built the clock is propagated, so every later repair sees its latency.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ON-CHIP VARIATION
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Recovery and removal of the synchronised reset at the output register.
set sta_recovery_removal_checks_enabled 1

# PORTS
set io_delay [expr {0.2 * $clk_period}]
set data_inputs [get_ports {code[*] pol stby}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay $io_delay -clock clk $data_inputs
set_input_delay $io_delay -clock clk [get_ports rst_n]
set_output_delay $io_delay -clock clk [all_outputs]

# RESET
# rst_n asserts both synchroniser stages at any time, and its release can only
# reach the first stage's output, where the second stage absorbs metastability.
# Its paths are therefore false. The release that matters, from the second stage
# to the clears of the output register, keeps its recovery and removal checks.
set_false_path -from [get_ports rst_n]
