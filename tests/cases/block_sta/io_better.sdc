# a second path group whose input path (slack 0.85 ns) is better than the registers' (0.55 ns)
create_clock -name clk -period 1.0 [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports d]
group_path -name io -from [get_ports d]
