# Clock and port timing of the compressor block
current_design block

set clk_period 4.0
set io_fraction 0.2

create_clock -name core_clock -period $clk_period [get_ports clk]

set_input_delay [expr {$clk_period * $io_fraction}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock core_clock [all_outputs]
