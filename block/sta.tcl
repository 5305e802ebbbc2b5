# OpenSTA timing of the routed block (parasitics from OpenRCX).
# Run: sta -no_init -exit block/sta.tcl  with env LIBS (kit tt + ours), NETLIST, SPEF, SDC
# Prints "STA_WNS <ns>", "STA_TNS <ns>", the worst setup and hold paths and
# "STA: PASS|FAIL". Fails when a cell is not in the Liberty (the design does not
# link), on unannotated nets, or on negative setup/hold slack.
proc fail {msg} { puts "STA: FAIL $msg"; exit 1 }
foreach v {LIBS NETLIST SPEF SDC} { if {![info exists ::env($v)]} { fail "env $v not set" } }
foreach lib $::env(LIBS) {
    if {![file readable $lib]} { fail "missing Liberty $lib" }
    read_liberty $lib
}
read_verilog $::env(NETLIST)
if {[catch {link_design mbg_block} err]} { fail "link: $err" }
# OpenSTA links a cell it has no Liberty for as a black box: refuse that
set nolib {}
foreach inst [get_cells *] {
    set ref [get_property $inst ref_name]
    if {[llength [get_lib_cells -quiet */$ref]] == 0} { lappend nolib $ref }
}
if {[llength $nolib]} { fail "no Liberty for [lsort -unique $nolib]" }
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
report_parasitic_annotation -report_unannotated
set setup [worst_slack -max]
set hold  [worst_slack -min]
report_checks -path_delay max -fields {slew cap input_pins fanout} -digits 3
report_checks -path_delay min -fields {slew cap input_pins fanout} -digits 3
report_clock_skew
puts [format "STA_WNS_SETUP %.3f" $setup]
puts [format "STA_WNS_HOLD %.3f" $hold]
puts [format "STA_TNS %.3f" [total_negative_slack -max]]
if {$setup > 1e6 || $hold > 1e6} { fail "no timed paths" }
if {$setup < 0 || $hold < 0} { fail "negative slack (setup $setup, hold $hold)" }
puts "STA: PASS"
