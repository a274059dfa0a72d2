create_clock -name clk -period 10.0 [get_ports clk]

# stages 1, 3 and the flash, from the falling edge
set_input_delay -clock clk -clock_fall -max 6.20 [get_ports {raw[10]}]
set_input_delay -clock clk -clock_fall -min 0.90 [get_ports {raw[10]}]
set_input_delay -clock clk -clock_fall -max 6.20 [get_ports {raw[9]}]
set_input_delay -clock clk -clock_fall -min 0.90 [get_ports {raw[9]}]
set_input_delay -clock clk -clock_fall -max 6.20 [get_ports {raw[6]}]
set_input_delay -clock clk -clock_fall -min 0.90 [get_ports {raw[6]}]
set_input_delay -clock clk -clock_fall -max 6.20 [get_ports {raw[5]}]
set_input_delay -clock clk -clock_fall -min 0.90 [get_ports {raw[5]}]
set_input_delay -clock clk -clock_fall -max 6.20 [get_ports {raw[2]}]
set_input_delay -clock clk -clock_fall -min 1.10 [get_ports {raw[2]}]
set_input_delay -clock clk -clock_fall -max 6.20 [get_ports {raw[1]}]
set_input_delay -clock clk -clock_fall -min 1.10 [get_ports {raw[1]}]
set_input_delay -clock clk -clock_fall -max 6.20 [get_ports {raw[0]}]
set_input_delay -clock clk -clock_fall -min 1.10 [get_ports {raw[0]}]

# stages 2 and 4, from the rising edge
set_input_delay -clock clk -max 6.20 [get_ports {raw[8]}]
set_input_delay -clock clk -min 0.90 [get_ports {raw[8]}]
set_input_delay -clock clk -max 6.20 [get_ports {raw[7]}]
set_input_delay -clock clk -min 0.90 [get_ports {raw[7]}]
set_input_delay -clock clk -max 6.20 [get_ports {raw[4]}]
set_input_delay -clock clk -min 0.90 [get_ports {raw[4]}]
set_input_delay -clock clk -max 6.20 [get_ports {raw[3]}]
set_input_delay -clock clk -min 0.90 [get_ports {raw[3]}]

set_input_delay -clock clk -max 2.00 [get_ports rst_n]
