# SDC of the small design (S4 values list): one clock, its period,
# input and output delays.  Times in ps, the shipped header's time_unit.
# The negative-edge flops are on the same clock.
create_clock -name clk -period 500 [get_ports clk]
set_input_delay 50 -clock clk [get_ports {d0 d1 d2 d3 d4 d5}]
set_output_delay 50 -clock clk [get_ports {y0 y1 y2 y3}]
