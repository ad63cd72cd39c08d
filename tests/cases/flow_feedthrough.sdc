# a to y and b to z are bare wires, so their slack is set by the port delays alone
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay -clock clk -max 3.0 [get_ports {a b}]
set_input_delay -clock clk -min 1.0 [get_ports {a b}]
set_output_delay -clock clk -max 5.0 [get_ports {y z}]
set_output_delay -clock clk -min -0.5 [get_ports {y z}]
