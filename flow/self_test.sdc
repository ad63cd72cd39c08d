# Self-test on the macro's clock: 50 MHz with a 6 ns high phase
create_clock -name clk -period 20.0 -waveform {0 6.0} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
set_max_transition 1.0 [current_design]

# macro inputs, latched on the rising edge: 4 ns setup, 1 ns hold
set to_macro [get_ports {mem_ce mem_we mem_addr[*] mem_data[*] mem_boost_off}]
set_output_delay -clock clk -max 4.0 $to_macro
set_output_delay -clock clk -min -1.0 $to_macro

# macro Q: valid 6 ns after the rising edge and held at least until the next one
set_input_delay -clock clk -max 6.0 [get_ports {mem_q[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {mem_q[*]}]

# controls and status, from and to rising-edge logic beside the macro
set_input_delay -clock clk -max 2.0 [get_ports {rst_n start segment boost_off}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n start segment boost_off}]
set_output_delay -clock clk -max 4.0 [get_ports {done fail fail_addr[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {done fail fail_addr[*]}]
