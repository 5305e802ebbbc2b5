# Extract CELLDIR/CELL.mag into OUT:
#   OUT/CELL_lvs.spice  devices only (ext2spice lvs), for netgen
#   OUT/CELL_rc.spice   R (extresist) + C (cthresh 0), for simulation
# Run: CELL=x CELLDIR=build/cells OUT=build/check/x \
#      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic/extract.tcl
# NOGATE: fails only on a missing env or .mag, a wrong top cell or a netlist not written
proc fail {msg} { puts "EXTRACT: FAIL $msg"; exit 1 }
foreach v {CELL CELLDIR OUT} { if {![info exists ::env($v)]} { fail "env $v not set" } }
set cell $::env(CELL)
set mag [file normalize [file join $::env(CELLDIR) $cell.mag]]
set out [file normalize $::env(OUT)]
if {![file readable $mag]} { fail "missing $mag" }
file mkdir $out
foreach f [list $cell.ext $cell.sim $cell.res.ext ${cell}_lvs.spice ${cell}_rc.spice] {
    file delete -force [file join $out $f]
}
# all by-products (.ext .sim .nodes .res.ext) land in OUT
cd $out
load [file rootname $mag]
if {[cellname list self] ne $cell} { fail "top cell is '[cellname list self]', expected '$cell'" }
select top cell
expand
extract path $out
extract do local
extract all
ext2spice lvs
ext2spice -o ${cell}_lvs.spice
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o ${cell}_rc.spice
foreach f [list ${cell}_lvs.spice ${cell}_rc.spice] {
    if {![file exists $f] || [file size $f] == 0} { fail "no output $out/$f" }
}
puts "EXTRACT: PASS $out/${cell}_lvs.spice $out/${cell}_rc.spice"
quit -noprompt
