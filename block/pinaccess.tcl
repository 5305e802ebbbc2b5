# Pin-access probe of one cell: the cell alone, its signal pins wired to block
# pins, placed and routed by OpenROAD on met1..met5 (as in the block).
# Run: CELL=x CELLDIR=build/cells OUT=build/block/pa openroad -no_init -exit block/pinaccess.tcl
# Prints "PINACCESS <cell>: PASS|FAIL ..."; detailed_route stops with DRT-0073
# ("No access point") when a pin cannot be reached.
proc fail {msg} { puts "PINACCESS $::env(CELL): FAIL $msg"; exit 1 }
foreach v {CELL CELLDIR OUT PDK_ROOT} { if {![info exists ::env($v)]} { fail "env $v not set" } }
set c $::env(CELL)
set here [file dirname [file normalize [info script]]]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
file mkdir $::env(OUT)
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_lef [file join $::env(CELLDIR) $c.lef]
set pins {}
foreach t [[[ord::get_db] findMaster $c] getMTerms] {
    if {[$t getSigType] eq "SIGNAL"} { lappend pins [$t getName] }
}
set v [file join $::env(OUT) $c.v]
set f [open $v w]
puts $f "module pa_$c ([join $pins ,]);"
foreach p $pins { puts $f "  inout $p;" }
puts $f "  $c u ([join [lmap p $pins {string cat . $p ( $p )}] ,]);"
puts $f "endmodule"
close $f
read_verilog $v
link_design pa_$c
initialize_floorplan -die_area {0 0 40 27.2} -core_area {5.52 5.44 34.04 21.76} \
    -site unithd -additional_sites unithddbl
source $here/tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
global_placement -skip_io -density 0.3
detailed_placement
set_routing_layers -signal met1-met5
global_route -allow_congestion
if {[catch {detailed_route -droute_end_iter 10 -verbose 0} err]} { fail $err }
set n [detailed_route_num_drvs]
if {$n != 0} { fail "$n routing violations" }
puts "PINACCESS $c: PASS ([llength $pins] pins routed)"
