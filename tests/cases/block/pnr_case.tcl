# One case of a P&R gate (block/pnr_gates.tcl) on the routed block: read the database CI wrote
# (mbg_block.odb, after fill), make the case's one change in memory, apply the gate's proc.
# Run: CASE=name ODB=build/block/mbg_block.odb CELLDIR=build/cells OUT=dir [BOX="x0 y0 x1 y1"]
#      openroad -no_init -exit tests/cases/block/pnr_case.tcl
# Prints "CASE name: PASS" or "CASE name: FAIL <the gate's reason>" (the gate decided), or
# "CASE name: ERROR ..." when the case cannot be made. Cases:
# NOGATE: it makes cases; the gates are the procs of block/pnr_gates.tcl.
#   placement_unchanged, placement_x0.005  one of our cells moved right by one grid step (0.005 um)
#   rails_unchanged, rails_y0.005, rails_y2.72, rails_y5.44   the lowest double-height cell moved up
#   cells_unchanged, cells_one_removed     one instance of one of our cells deleted
#   route_drc_unchanged, route_drc_pass, route_drc_fail   a met2 box on a new net at BOX (um)
#   antenna_unchanged, antenna_wire_past, antenna_wire_inside   the first kit dfxtp_1's D (by instance
#                                          name) moved to a net of its own with one li1 wire from its pin:
#                                          the shortest wire check_antennas flags (past), and 5 nm shorter
#                                          (inside), found by bisection on this block
set here [file dirname [file normalize [info script]]]
set blk [file normalize $here/../../../block]
proc done {msg} { puts "CASE $::env(CASE): $msg"; exit 0 }
proc error_out {msg} { puts "CASE $::env(CASE): ERROR $msg"; exit 1 }
foreach v {CASE ODB CELLDIR OUT} { if {![info exists ::env($v)]} { error_out "env $v not set" } }
set case $::env(CASE)
file mkdir $::env(OUT)
read_db $::env(ODB)
source $blk/rails.tcl
source $blk/pnr_gates.tcl
set block [ord::get_db_block]
set cells [lsort [lmap f [glob -nocomplain [file join $::env(CELLDIR) *.lef]] {file rootname [file tail $f]}]]
if {[llength $cells] == 0} { error_out "no *.lef in $::env(CELLDIR)" }
set dbu [$block getDbUnitsPerMicron]

# our instances, by name (the same one every run)
proc ours {} {
    set l {}
    foreach inst [$::block getInsts] {
        if {[lsearch -exact $::cells [[$inst getMaster] getName]] >= 0} { lappend l [list [$inst getName] $inst] }
    }
    return [lmap p [lsort -index 0 $l] {lindex $p 1}]
}
proc move {inst dx dy} {
    lassign [$inst getLocation] x y
    $inst setLocation [expr {$x + round($dx * $::dbu)}] [expr {$y + round($dy * $::dbu)}]
    puts "moved [$inst getName] ([[$inst getMaster] getName]) by $dx $dy um"
}
proc verdict {err} { if {$err eq ""} { done PASS } else { done "FAIL $err" } }

switch -regexp -matchvar m -- $case {
    {^placement_unchanged$} { verdict [gate_placement] }
    {^placement_x([0-9.]+)$} {
        move [lindex [ours] 0] [lindex $m 1] 0
        verdict [gate_placement]
    }
    {^rails_unchanged$} { verdict [gate_rails] }
    {^rails_y([0-9.]+)$} {
        # the lowest double-height cell (then by name)
        set dbl {}
        foreach inst [ours] {
            set s [[$inst getMaster] getSite]
            if {$s ne "NULL" && [$s getName] eq "unithddbl"} { lappend dbl [list [lindex [$inst getLocation] 1] [$inst getName] $inst] }
        }
        if {![llength $dbl]} { error_out "no double-height cell" }
        move [lindex [lsort -index 0 -integer [lsort -index 1 $dbl]] 0 2] 0 [lindex $m 1]
        verdict [gate_rails]
    }
    {^cells_unchanged$} { verdict [gate_cells $cells] }
    {^cells_one_removed$} {
        set inst [lindex [ours] 0]
        puts "removed [$inst getName] ([[$inst getMaster] getName])"
        odb::dbInst_destroy $inst
        verdict [gate_cells $cells]
    }
    {^route_drc_unchanged$} { verdict [gate_route_drc $::env(OUT)/drc.rpt] }
    {^route_drc_(pass|fail)$} {
        if {![info exists ::env(BOX)] || [llength $::env(BOX)] != 4} { error_out "BOX not set" }
        lassign [lmap v $::env(BOX) {expr {round($v * $dbu)}}] x0 y0 x1 y1
        # a regular routed wire (the router's checker holds wires of nets against everything)
        set net [odb::dbNet_create $block gate_case_box]
        set wire [odb::dbWire_create $net]
        set enc [odb::new_dbWireEncoder]
        odb::dbWireEncoder_begin $enc $wire
        odb::dbWireEncoder_newPath $enc [[ord::get_db_tech] findLayer met2] ROUTED
        set xc [expr {($x0 + $x1) / 2}]; set yc [expr {($y0 + $y1) / 2}]
        odb::dbWireEncoder_addPoint $enc $xc $yc
        odb::dbWireEncoder_addRect $enc [expr {$x0 - $xc}] [expr {$y0 - $yc}] [expr {$x1 - $xc}] [expr {$y1 - $yc}]
        odb::dbWireEncoder_end $enc
        puts "met2 box on net gate_case_box: $::env(BOX) um"
        verdict [gate_route_drc $::env(OUT)/drc.rpt]
    }
    {^antenna_unchanged$} { verdict [gate_antenna $::env(OUT)/antenna.rpt] }
    {^antenna_wire_(past|inside)$} {
        set it ""
        foreach n [lsort [lmap i [$block getInsts] {$i getName}]] {
            set inst [$block findInst $n]
            if {[[$inst getMaster] getName] eq "sky130_fd_sc_hd__dfxtp_1"} { set it [$inst findITerm D]; break }
        }
        if {$it eq "" || $it eq "NULL"} { error_out "no kit dfxtp_1 in the block" }
        lassign [$it getAvgXY] ok xc yc
        if {!$ok} { error_out "[[$it getInst] getName]/D has no shape" }
        set li [[ord::get_db_tech] findLayer li1]
        set k 0
        # a net of its own for the pin, with an li1 wire of L dbu from the pin's centre
        proc wired {L} {
            global it xc yc li k
            set net [odb::dbNet_create $::block gate_case_antenna_[incr k]]
            $it disconnect
            $it connect $net
            set enc [odb::new_dbWireEncoder]
            odb::dbWireEncoder_begin $enc [odb::dbWire_create $net]
            odb::dbWireEncoder_newPath $enc $li ROUTED
            odb::dbWireEncoder_addPoint $enc $xc $yc
            odb::dbWireEncoder_addITerm $enc $it
            odb::dbWireEncoder_addPoint $enc [expr {$xc + $L}] $yc
            odb::dbWireEncoder_end $enc
            return [$net getName]
        }
        proc flagged {L} {
            check_antennas -net [wired $L]
            return [expr {[ant::antenna_violation_count] > 0}]
        }
        # bisection in 5 nm steps between no wire and 200 um (which must be flagged): at most 20 halvings
        set step [expr {round(0.005 * $dbu)}]
        set lo 0
        set hi [expr {round(200 * $dbu)}]
        if {![flagged $hi]} { error_out "a 200 um li1 wire on [[$it getInst] getName]/D is not flagged" }
        set n 0
        while {$hi - $lo > $step} {
            if {[incr n] > 20} { error_out "no edge after 20 halvings" }
            set mid [expr {$lo + (($hi - $lo) / $step / 2) * $step}]
            if {[flagged $mid]} { set hi $mid } else { set lo $mid }
        }
        set L [expr {[lindex $m 1] eq "past" ? $hi : $lo}]
        puts "[[$it getInst] getName]/D with an li1 wire of [expr {double($L) / $dbu}] um (flagged from [expr {double($hi) / $dbu}] um)"
        wired $L
        verdict [gate_antenna $::env(OUT)/antenna.rpt]
    }
    default { error_out "unknown case" }
}
