current_design rowtest_central

set clk_period 5.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# Input edges at the kit's middle table slew and a 10 fF load on each output, the point
# at which our Verilog models take their delays
set_input_transition 0.3294 [all_inputs -no_clocks]
set_load 0.010 [all_outputs]
