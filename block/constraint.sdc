current_design deflux_bank

set period 10.0
set io_fraction 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay [expr {$period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$period * $io_fraction}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
