# OpenSTA: read our Liberty and time a netlist of our cells.
# Run: LIB=lib/mazebufgen__tt_025C_1v80.lib NETLIST=tests/cases/lib/sta_top.v TOP=sta_top sta -no_init -no_splash -exit flow/lib/sta.tcl
# flow/lib/check_sta.sh reads what this prints; it is not a check on its own.
read_liberty $::env(LIB)
puts "LIBCELLS [llength [get_lib_cells */*]]"
read_verilog $::env(NETLIST)
link_design $::env(TOP)
create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -fields {slew cap} -digits 4
report_checks -path_delay min -digits 4
