# Check that every double-height (unithddbl) instance has VGND on both outer
# edges and VPWR in the middle, against the met1 follow-pin rails drawn by pdngen.
# check_rails -> {n_double_height n_bad master_names}; prints one RAILS line per bad cell.
proc rail_ys {net} {
    set ys {}
    foreach sw [[[ord::get_db_block] findNet $net] getSWires] {
        foreach w [$sw getWires] {
            if {[$w isVia]} continue
            if {[[$w getTechLayer] getName] ne "met1"} continue
            if {[$w getDX] < [$w getDY]} continue
            lappend ys [expr {([$w yMin] + [$w yMax]) / 2}]
        }
    }
    return [lsort -integer -unique $ys]
}

proc check_rails {} {
    set vgnd [rail_ys VGND]
    set vpwr [rail_ys VPWR]
    if {[llength $vgnd] == 0 || [llength $vpwr] == 0} {
        puts "RAILS no met1 follow-pin rails"
        return {0 1 {}}
    }
    set ndbl 0
    set nbad 0
    set masters {}
    foreach inst [[ord::get_db_block] getInsts] {
        set m [$inst getMaster]
        if {[$m getSite] eq "NULL" || [[$m getSite] getName] ne "unithddbl"} continue
        incr ndbl
        lappend masters [$m getName]
        set bb [$inst getBBox]
        set y0 [$bb yMin]; set y1 [$bb yMax]; set ym [expr {($y0 + $y1) / 2}]
        if {[lsearch -exact $vgnd $y0] < 0 || [lsearch -exact $vgnd $y1] < 0 ||
            [lsearch -exact $vpwr $ym] < 0} {
            puts "RAILS bad: [$inst getName] ([$m getName]) y [expr {$y0/1000.0}]..[expr {$y1/1000.0}] [$inst getOrient]"
            incr nbad
        }
    }
    puts "RAILS double-height cells $ndbl, VGND outside and VPWR middle: [expr {$ndbl - $nbad}]"
    return [list $ndbl $nbad [lsort -unique $masters]]
}
