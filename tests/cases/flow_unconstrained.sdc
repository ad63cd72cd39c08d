# a clock and no port delay, so no path is timed
create_clock -name clk -period 10.0 [get_ports clk]
