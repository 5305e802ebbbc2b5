# OpenSTA timing of the routed block (parasitics from OpenRCX).
# Run: sta -no_init -exit block/sta.tcl  with env LIBS (kit tt + ours), NETLIST, SPEF, SDC
# Prints "STA_WNS_SETUP <ns>", "STA_WNS_HOLD <ns>" (to the femtosecond: tests/block_gates.py places
# its cases 0.1 ps either side of them), "STA_TNS <ns>", the worst setup and hold paths and
# "STA: PASS|FAIL". Fails when a cell is not in the Liberty (the design does not link),
# on nets the SPEF leaves unannotated, on negative setup/hold slack, or on a pin over its Liberty
# max_transition or max_capacitance.
# Env, a missing Liberty, a netlist that does not link and an SDC with no timed path are input
# errors (no limit); the gates are marked GATE below.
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
# GATE: block_sta_liberty
if {[llength $nolib]} { fail "no Liberty for [lsort -unique $nolib]" }
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
# a driver the SPEF does not annotate (wholly or in part) is timed with no wire at all
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set ann [sta::redirect_string_end]
puts -nonewline $ann
if {![regexp {Found \d+ unannotated drivers} $ann]} { fail "no parasitic annotation report" }
# the listed drivers (one per line under each "Found" line); one that reaches no cell pin is not
# timed (the supply ports VPWR and VGND of the netlist without power pins) and is left out
set unann {}; set idle {}
foreach line [split $ann "\n"] {
    if {![regexp {^ (\S+)$} $line - name]} continue
    set pin [get_pins -quiet $name]
    set net [expr {$pin ne "" ? [get_nets -quiet -of_objects $pin] : [get_nets -quiet $name]}]
    if {$net ne "" && [llength [get_pins -quiet -of_objects $net]] == 0} { lappend idle $name } else { lappend unann $name }
}
set nunann [llength $unann]
puts "STA_UNANNOTATED $nunann [lsort -unique $unann] (not timed, reach no cell pin: [lsort $idle])"
# GATE: block_sta_parasitics
if {$nunann != 0} { fail "$nunann drivers without parasitics in $::env(SPEF)" }
set setup [worst_slack -max]
set hold  [worst_slack -min]
report_checks -path_delay max -fields {slew cap input_pins fanout} -digits 3
report_checks -path_delay min -fields {slew cap input_pins fanout} -digits 3
report_clock_skew
puts [format "STA_WNS_SETUP %.6f" $setup]
puts [format "STA_WNS_HOLD %.6f" $hold]
puts [format "STA_TNS %.3f" [total_negative_slack -max]]
# Liberty limits of every pin: max_transition and max_capacitance (the kit's and ours; SDC limits
# would count too). The gate is the worst slack against them: OpenSTA's violation count
# (max_capacitance_violation_count, report_check_types -violators) uses a smaller capacitance than its
# slack and let a pin 0.5 fF over its limit pass (measured on this block); no Liberty has max_fanout.
set slew_slack [sta::max_slew_check_slack]
set cap_slack [sta::max_capacitance_check_slack]
puts [format "STA_LIMIT_SLACK slew %.6f ns capacitance %.7f pF" $slew_slack $cap_slack]
if {$setup > 1e6 || $hold > 1e6} { fail "no timed paths" }
# GATE: block_sta_setup
if {$setup < 0} { fail "negative setup slack ($setup ns)" }
# GATE: block_sta_hold
if {$hold < 0} { fail "negative hold slack ($hold ns)" }
# GATE: block_sta_slew
if {$slew_slack < 0} { fail "max_transition exceeded (worst slack $slew_slack ns)" }
# GATE: block_sta_cap
if {$cap_slack < 0} { fail "max_capacitance exceeded (worst slack $cap_slack pF)" }
puts "STA: PASS"
