create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.10 [get_clocks clk]

# the flow sets clock_tree_built before it reads this file again after the tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# 5 % on every cell and net delay, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# raw bit windows
# stages 1, 3 and the flash count from CLK falling, stages 2 and 4 from CLK rising.
# whole-converter run on the extracted MDAC core, every corner, latest rise after the edge:
# 5.94 (stages 1, 3, flash at ss_cold), 5.99 (stages 2, 4 at ss_cold and ss_hot), so -max 6.20.
# earliest fall after the next edge, at ff_hot: 1.09 (stages 1, 3), 1.10 (stages 2, 4) and
# 1.27 (flash), so -min 0.90 and 1.05. every window keeps about 0.2 ns over the measured one.
set_input_delay -clock clk -clock_fall -max 6.20 [get_ports {raw[10]}]
set_input_delay -clock clk -clock_fall -min 0.90 [get_ports {raw[10]}]
set_input_delay -clock clk -clock_fall -max 6.20 [get_ports {raw[9]}]
set_input_delay -clock clk -clock_fall -min 0.90 [get_ports {raw[9]}]
set_input_delay -clock clk -max 6.20 [get_ports {raw[8]}]
set_input_delay -clock clk -min 0.90 [get_ports {raw[8]}]
set_input_delay -clock clk -max 6.20 [get_ports {raw[7]}]
set_input_delay -clock clk -min 0.90 [get_ports {raw[7]}]
set_input_delay -clock clk -clock_fall -max 6.20 [get_ports {raw[6]}]
set_input_delay -clock clk -clock_fall -min 0.90 [get_ports {raw[6]}]
set_input_delay -clock clk -clock_fall -max 6.20 [get_ports {raw[5]}]
set_input_delay -clock clk -clock_fall -min 0.90 [get_ports {raw[5]}]
set_input_delay -clock clk -max 6.20 [get_ports {raw[4]}]
set_input_delay -clock clk -min 0.90 [get_ports {raw[4]}]
set_input_delay -clock clk -max 6.20 [get_ports {raw[3]}]
set_input_delay -clock clk -min 0.90 [get_ports {raw[3]}]
set_input_delay -clock clk -clock_fall -max 6.20 [get_ports {raw[2]}]
set_input_delay -clock clk -clock_fall -min 1.05 [get_ports {raw[2]}]
set_input_delay -clock clk -clock_fall -max 6.20 [get_ports {raw[1]}]
set_input_delay -clock clk -clock_fall -min 1.05 [get_ports {raw[1]}]
set_input_delay -clock clk -clock_fall -max 6.20 [get_ports {raw[0]}]
set_input_delay -clock clk -clock_fall -min 1.05 [get_ports {raw[0]}]

# rst_n comes from a register on CLK rising in the receiver, routed across the macro's edge
set_input_delay -clock clk -max 5.00 [get_ports rst_n]
set_input_delay -clock clk -min 0.30 [get_ports rst_n]

# d is read by a register on CLK rising in the receiver: 4 ns covers its wire and setup
set_output_delay -clock clk -max 4.00 [get_ports {d[*]}]
set_output_delay -clock clk -min 0.00 [get_ports {d[*]}]
