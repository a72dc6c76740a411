# SDC of the small scan and set/reset flop design (S4 values list): one
# clock, its period, input and output delays.  Times in ps, the shipped
# header's time_unit.  The falling-edge scan flop is on the same clock.
create_clock -name clk -period 500 [get_ports clk]
set_input_delay 50 -clock clk [get_ports {se d0 si0 d1 si1 d2 rn sn d3}]
set_output_delay 50 -clock clk [get_ports {y0 y1 y2 y3}]
