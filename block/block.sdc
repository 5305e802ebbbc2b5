# mbg_block timing constraints (ns, pF)
create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay  1.0 -clock clk [all_inputs -no_clocks]
set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
