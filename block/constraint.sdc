# ============================================================================
# constraint.sdc: timing of the udslice block
# ============================================================================

current_design udslice_block

# clk clocks the output registers. The unregistered DCVS and Booth paths
# run from input ports to output ports within the same period.
set clock_period 5.0
set io_fraction  0.2

create_clock -name clk -period $clock_period [get_ports clk]

set data_inputs [all_inputs -no_clocks]
set_input_delay  [expr {$clock_period * $io_fraction}] -clock clk $data_inputs
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $data_inputs
set_load 0.01 [all_outputs]
