# The pass/fail gates of block/pnr.tcl on the design in OpenROAD's database, one proc each, so that
# tests/block_gates.py applies the very same code to the routed database (mbg_block.odb) and to its
# damaged copies. Each proc returns "" when the gate passes, else the reason it fails.
# Needs block/rails.tcl (check_rails).

# check_placement: legal sites, no overlaps, row parity of the double-height cells
proc gate_placement {} {
    # GATE: block_placement
    if {[catch {check_placement -verbose} err]} { return "check_placement: $err" }
    return ""
}

# double-height cells: VGND on both outer edges, VPWR in the middle (block/rails.tcl)
proc gate_rails {} {
    lassign [check_rails] ndbl nbad
    # GATE: block_rails
    if {$nbad != 0} { return "double-height rail check ($nbad of $ndbl bad)" }
    return ""
}

# every cell the generator built is placed in the block
proc gate_cells {cells} {
    foreach inst [[ord::get_db_block] getInsts] { set used([[$inst getMaster] getName]) 1 }
    set missing [lmap c $cells {if {[info exists used($c)]} continue; set c}]
    # GATE: block_cells
    if {[llength $missing]} { return "cells not in the block: $missing" }
    puts "CELLS all [llength $cells] generated cells are placed"
    return ""
}

# the detailed router's own DRC engine on the design as it is written (after fill): a spacing,
# width, area, short or cut rule of the tech LEF broken anywhere is one marker. The router's count
# at the end of detailed_route (detailed_route_num_drvs) is printed beside it; this check sees the
# same rules on the final database, so an edit after routing cannot slip past.
proc gate_route_drc {rpt} {
    file delete -force $rpt
    drt::check_drc -output_file $rpt
    if {![file readable $rpt]} { return "check_drc wrote no report $rpt" }
    set f [open $rpt]
    set n [llength [regexp -all -inline -line {^\s*violation type:} [read $f]]]
    close $f
    puts "DRC markers (check_drc): $n"
    # GATE: block_route_drc
    if {$n != 0} { return "$n routing DRC markers ($rpt)" }
    return ""
}

# antenna check (OpenROAD ARC). Our LEFs carry no ANTENNAGATEAREA, so only the kit cells' input
# pins are checked.
proc gate_antenna {rpt} {
    check_antennas -report_file $rpt
    set n [ant::antenna_violation_count]
    puts "ANTENNA violations: $n"
    # GATE: block_antenna
    if {$n != 0} { return "$n antenna violations ($rpt)" }
    return ""
}
