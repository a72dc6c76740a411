# SDC of the small latch-and-clock-gate design (S4 values list): one
# clock, its period, input and output delays.  Times in ps, the shipped
# header's time_unit.  The latches of both senses and the clock gate are
# on the same clock.
create_clock -name clk -period 500 [get_ports clk]
set_input_delay 50 -clock clk [get_ports {d0 d1 d2 d3 en d4 d5 d6 d7}]
set_output_delay 50 -clock clk [get_ports {y0 y1 y2}]
