# OpenROAD: the kit tlef, then our LEF and Liberty; floorplan and place a netlist of our cells.
# Run: TLEF=... LEF=lib/mazebufgen.lef LIB=lib/mazebufgen__tt_025C_1v80.lib NETLIST=... TOP=...
#      openroad -no_init -exit flow/lib/lef.tcl      (flow/lib/check_lef.py reads the output)
read_lef $::env(TLEF)
read_lef $::env(LEF)
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
initialize_floorplan -die_area "0 0 60 60" -core_area "5.52 5.44 54.28 54.4" -site unithd -additional_sites unithddbl
make_tracks
place_pins -hor_layers met3 -ver_layers met2
# no global placement (it diverges on a design this small): start every instance at the
# core origin and let the legaliser find rows and sites
foreach i [[ord::get_db_block] getInsts] {
    $i setLocation 5520 5440
    $i setPlacementStatus PLACED
}
detailed_placement
check_placement -verbose
foreach r [[ord::get_db_block] getRows] {
    set s [$r getSite]
    puts "ROW [$s getName] [$s getHeight]"
}
foreach i [[ord::get_db_block] getInsts] {
    puts "INST [$i getName] [[$i getMaster] getName] [$i getOrient] [[[$i getMaster] getSite] getName] [$i getPlacementStatus] [lindex [$i getLocation] 1]"
}
foreach m [lsort -unique [lmap i [[ord::get_db_block] getInsts] {[$i getMaster] getName}]] {
    set mm [[ord::get_db] findMaster $m]
    set s [$mm getSite]
    puts "MASTER $m [$mm getWidth] [$mm getHeight] [$s getName] [$s getWidth] [$s getHeight]"
}
puts "LEFCHECK DONE"
