# Stream every cell of CELLDIR into one GDS, OUT (no top cell: `gds library`).
# Run: CELLDIR=build/cells OUT=build/lib/mazebufgen.gds \
#      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/lib/gds_lib.tcl
# Magic exits 0 on errors, so this prints "GDSLIB: PASS|FAIL" and exits 1 on failure.
# NOGATE: it fails only on a missing input or property, or when Magic wrote nothing (no limit).
proc fail {msg} { puts "GDSLIB: FAIL $msg"; exit 1 }
foreach v {CELLDIR OUT} { if {![info exists ::env($v)]} { fail "env $v not set" } }
set celldir [file normalize $::env(CELLDIR)]
set out [file normalize $::env(OUT)]
set mags [lsort [glob -nocomplain -directory $celldir *.mag]]
if {[llength $mags] == 0} { fail "no .mag in $celldir" }
file delete -force $out
set cells {}
# no file locks: this only reads the cells, which CI's other stages read at the same time
locking disable
foreach mag $mags {
    set cell [file rootname [file tail $mag]]
    load [file rootname $mag]
    if {[cellname list self] ne $cell} { fail "top cell is '[cellname list self]', expected '$cell'" }
    # as flow/magic/gds.tcl: GDS_FILE would copy a file instead of the drawn layout
    if {![catch {property GDS_FILE} g] && $g ne ""} { fail "$cell.mag carries GDS_FILE ($g)" }
    if {[catch {property FIXED_BBOX} bb] || $bb eq ""} { fail "$cell.mag has no FIXED_BBOX property" }
    lappend cells $cell
}
# a holder cell with one instance of each; `gds library true` writes only its children
load mazebufgen_lib_top -silent
box values 0 0 0 0
set x 0
foreach cell $cells {
    box position ${x}um 0
    getcell $cell
    set x [expr {$x + 20}]
}
select top cell
expand
gds library true
gds write $out
if {![file exists $out] || [file size $out] == 0} { fail "no output $out" }
puts "GDSLIB: PASS [llength $cells] cells $out"
quit -noprompt
