create_clock -name clk_a -period 10.0 [get_ports clk_a]
create_clock -name clk_b -period 13.7 [get_ports clk_b]
set_clock_groups -asynchronous -group {clk_a} -group {clk_b}

# sel, rst_n and div are asynchronous to both clocks and pass through synchronisers
set_false_path -from [get_ports {sel rst_n div[*]}]

set_load 0.02 [get_ports clk_out]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports {clk_a clk_b sel rst_n div[*]}]

# The clear releases the switch's stages only after all four were seen low
# with both requests closed, so each stage has D = Q = 0 at the release and
# its removal time does not matter.
set_false_path -to [get_pins {b_stage_*.u/RESET_B}]

# Each request mixes the other side's stages with the held select, so the
# first stage of each side is a synchroniser of an asynchronous input.
set_false_path -to [get_pins {b_stage_a1.u/D b_stage_b1.u/D}]
