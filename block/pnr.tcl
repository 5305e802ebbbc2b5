# Place and route mbg_block with OpenROAD (plain Tcl, no ORFS make flow).
# Run: openroad -no_init -exit block/pnr.tcl   with the environment
#   CELLDIR  our cells (NAME.lef)            OUT   output dir (build/block)
#   LIBS     Liberty files, space separated (the kit's tt is enough: nothing is
#            sized or timed here; OpenSTA times the result with ours, block/sta.tcl)
#   RCX_RULES OpenRCX rules for sky130hd (ORFS platform file)
# Writes OUT/mbg_block.{odb,def,v,pwr.v,spef} and prints "STEP <name> <seconds>"
# after every step and "PNR: PASS|FAIL". OpenROAD exits non-zero on an ERROR;
# this script also exits 1 on every check below that fails: the gates are procs of block/pnr_gates.tcl
# (tests/block_gates.py applies them to damaged copies of the routed database).
# NOGATE: here only env, missing files and OpenROAD errors (input errors); the limits are in pnr_gates.tcl
set t_start [clock milliseconds]
set t_last $t_start
proc step {name} {
    set now [clock milliseconds]
    puts [format "STEP %s %.2f" $name [expr {($now - $::t_last) / 1000.0}]]
    set ::t_last $now
}
proc fail {msg} { puts "PNR: FAIL $msg"; exit 1 }
foreach v {CELLDIR OUT LIBS RCX_RULES PDK_ROOT} {
    if {![info exists ::env($v)]} { fail "env $v not set" }
}
set here [file dirname [file normalize [info script]]]
set out [file normalize $::env(OUT)]
file mkdir $out
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
# every cell the generator built (build/cells/*.lef = release 1) must be in the block
set cells [lsort [lmap f [glob -nocomplain [file join $::env(CELLDIR) *.lef]] {file rootname [file tail $f]}]]
if {[llength $cells] == 0} { fail "no *.lef in $::env(CELLDIR)" }

# ---- read -------------------------------------------------------------
# one thread until detailed routing: on this tiny design global placement with
# 8 threads took 50-70 s on a busy 8-core machine (1 thread: < 0.1 s)
set_thread_count 1
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
foreach c $cells {
    set lef [file join $::env(CELLDIR) $c.lef]
    if {![file readable $lef]} { fail "missing $lef" }
    read_lef $lef
}
foreach lib $::env(LIBS) {
    if {![file readable $lib]} { fail "missing Liberty $lib" }
    read_liberty $lib
}
read_verilog $here/block.v
link_design mbg_block
read_sdc $here/block.sdc
step read

# ---- floorplan: kit site plus our double-height site --------------------
source $here/floorplan.tcl
initialize_floorplan -die_area $die_area -core_area $core_area \
    -site unithd -additional_sites unithddbl
source $here/tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1
step floorplan

# ---- power grid ---------------------------------------------------------
source $here/pdn.tcl
step pdn

# ---- placement ----------------------------------------------------------
global_placement -density $place_density -skip_io
detailed_placement
source $here/rails.tcl
source $here/pnr_gates.tcl
if {[set err [gate_placement]] ne ""} { fail $err }
step place

# double-height cells: VGND on both outer edges, VPWR in the middle (block/rails.tcl)
if {[set err [gate_rails]] ne ""} { fail $err }
if {[set err [gate_cells $cells]] ne ""} { fail $err }

# ---- clock: the tree is built in the netlist from our PST clock buffers ------------
# No clock_tree_synthesis: it would insert kit clkbufs and resize nothing of
# ours; the clock nets are routed like other nets and timed as propagated.
set_propagated_clock [all_clocks]

# ---- routing ------------------------------------------------------------
set_routing_layers -signal met1-met5 -clock met1-met5
set_global_routing_layer_adjustment met1-met5 0.2
global_route -congestion_iterations 30 -allow_congestion
# a net whose wiring breaks an antenna ratio of a kit input gets a kit diode (ANTENNACELL) or a
# layer jump; the check after detailed routing still fails on anything left
repair_antennas -iterations 5
global_connect  ;# inserted diodes get their power pins (pdn.tcl's rules), or LVS sees _noconnect_ pins
step groute
# THREADS: detailed-routing worker threads
set_thread_count [expr {[info exists ::env(THREADS)] ? $::env(THREADS) : 1}]
detailed_route -output_drc $out/drt.rpt \
    -droute_end_iter 64 -verbose 1
step droute
# the router's own count; the gate is check_drc on the final database below
puts "DRT violations: [detailed_route_num_drvs]"
if {[set err [gate_antenna $out/antenna.rpt]] ne ""} { fail $err }

# fill the gaps in the unithd rows with kit fillers (no devices)
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
if {[set err [gate_placement]] ne ""} { fail "after fill: $err" }
if {[set err [gate_route_drc $out/drc_final.rpt]] ne ""} { fail $err }
step fill

# ---- parasitics and outputs ----------------------------------------------
# DEF, Verilog and database first: extract_parasitics removes the router's small metal3 patches
# (met4 -> met3 -> met2 jogs filled to met3.6's 0.24 um2) from the database
write_def $out/mbg_block.def
# netlists without the device-free physical cells (taps, fillers):
# mbg_block.v for STA, mbg_block.pwr.v (with power pins) for LVS
set phys {sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2
          sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8}
write_verilog -remove_cells $phys $out/mbg_block.v
write_verilog -include_pwr_gnd -remove_cells $phys $out/mbg_block.pwr.v
write_db $out/mbg_block.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/mbg_block.spef
step write

# ---- numbers for the report ----------------------------------------------
set n_std 0; set n_ours 0; set n_phys 0; set a_ours 0; set a_std 0
foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]
    set a [expr {[$m getWidth] * [$m getHeight] / 1e6}]
    if {[lsearch -exact $cells [$m getName]] >= 0} {
        incr n_ours; set a_ours [expr {$a_ours + $a}]
    } elseif {[regexp {__(tapvpwrvgnd|fill)_} [$m getName]]} {
        incr n_phys
    } else {
        incr n_std; set a_std [expr {$a_std + $a}]
    }
}
set core [[ord::get_db_block] getCoreArea]
set a_core [expr {[$core dx] * [$core dy] / 1e6}]
puts [format "CELLS ours %d kit-logic %d tap+fill %d" $n_ours $n_std $n_phys]
puts [format "AREA core %.1f um2 ours %.1f kit-logic %.1f utilisation %.1f%%" \
    $a_core $a_ours $a_std [expr {100.0 * ($a_ours + $a_std) / $a_core}]]
puts [format "STEP total %.2f" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
puts "PNR: PASS"
