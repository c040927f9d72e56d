# sequencer, 1 MHz core clock

current_design sequencer

set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# Core-domain logic on clk
set_output_delay -max [expr {0.4 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]

# Asynchronous inputs
# enable, pg, oc, slew and qod land on two-flop synchronisers, and rst_n is released
# without one. Each keeps a 10 ns bound from the pin, so the spread across its flops stays
# small, and has no hold or removal check. The zero input delay only gives the bound a start.
set async_inputs [get_ports {enable pg oc slew[*] qod rst_n}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
