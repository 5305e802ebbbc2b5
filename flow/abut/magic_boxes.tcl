# Where Magic's full DRC errors of a matrix GDS lie, so flow/abut/report.py can name the placements.
# Run (after flow/check_drc_magic.sh failed on it):
#   GDS=x.gds TOP=x magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/abut/magic_boxes.tcl
# Same setup as flow/magic/drc.tcl; prints "MAGIC_BOX x0 y0 x1 y1 <why>" (um, TOP's coordinates:
# `drc listall why` gives every box, a subcell's too, in the top cell's frame) and "MAGIC_BOXES: DONE n".
proc fail {msg} { puts "MAGIC_BOXES: FAIL $msg"; exit 1 }
foreach v {GDS TOP} { if {![info exists ::env($v)]} { fail "env $v not set" } }
set gds [file normalize $::env(GDS)]
set top $::env(TOP)
if {![file readable $gds]} { fail "missing $gds" }
set tmp [file join [file dirname $gds] .magic_boxes_$top]
file mkdir $tmp
cd $tmp
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} { fail "no cell $top in $gds" }
load $top
drc style drc(full)
drc euclidean on
select top cell
expand
drc check
drc catchup
set s [cif scale out]
set n 0
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        lassign $b x0 y0 x1 y1
        puts [format "MAGIC_BOX %.3f %.3f %.3f %.3f %s" [expr {$x0*$s}] [expr {$y0*$s}] [expr {$x1*$s}] [expr {$y1*$s}] $why]
        incr n
    }
}
puts "MAGIC_BOXES: DONE $n"
cd ..
file delete -force $tmp
quit -noprompt
