# Extract the merged block GDS for LVS (devices only).
# Run: GDS=build/block/mbg_block.gds TOP=mbg_block OUT=build/block/lvs \
#      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc block/extract.tcl
# Writes OUT/TOP.spice; prints "EXTRACT: PASS|FAIL" (Magic exits 0 regardless).
# NOGATE: it fails only when Magic cannot read the GDS or writes no netlist (no limit).
proc fail {msg} { puts "EXTRACT: FAIL $msg"; exit 1 }
foreach v {GDS TOP OUT} { if {![info exists ::env($v)]} { fail "env $v not set" } }
set gds [file normalize $::env(GDS)]
set top $::env(TOP)
set out [file normalize $::env(OUT)]
if {![file readable $gds]} { fail "missing $gds" }
file mkdir $out
cd $out
file delete -force $top.spice
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} { fail "no cell $top in $gds" }
load $top
# the DEF pin labels become the block's ports (in label order)
port makeall
select top cell
expand
extract path $out
extract all
ext2spice lvs
ext2spice -o $top.spice
if {![file exists $top.spice] || [file size $top.spice] == 0} { fail "no output $out/$top.spice" }
puts "EXTRACT: PASS $out/$top.spice"
quit -noprompt
