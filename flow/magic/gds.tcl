# Write OUT/CELL.gds from CELLDIR/CELL.mag.
# Run: CELL=x CELLDIR=build/cells OUT=build/check/x \
#      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic/gds.tcl
# Magic exits 0 even on errors, so this prints "GDS: PASS|FAIL" and exits 1 explicitly on failure.
# NOGATE: the other failures (env, wrong top cell, no output) are bad input or a tool that did not
# run; the three gates are marked where they decide.
proc fail {msg} { puts "GDS: FAIL $msg"; exit 1 }
foreach v {CELL CELLDIR OUT} {
    if {![info exists ::env($v)]} { fail "env $v not set" }
}
set cell $::env(CELL)
set mag [file normalize [file join $::env(CELLDIR) $cell.mag]]
set out [file normalize $::env(OUT)]
# a .mag cut short loads without a Tcl error (Magic says "format error" and keeps what it read: a
# copy without its last line wrote a GDS and passed); Magic ends every .mag with "<< end >>"
# GATE: cell_inputs_whole (flag: a missing .mag, or one whose last line is not "<< end >>", fails)
if {![file readable $mag]} { fail "missing $mag" }
set fh [open $mag r]
set last [lindex [split [string trimright [read $fh]] "\n"] end]
close $fh
if {$last ne "<< end >>"} { fail "$mag is cut off: its last line is not '<< end >>'" }
file mkdir $out
set gds [file join $out $cell.gds]
file delete -force $gds
# no file locks: this only reads the .mag, and CI's stages read the same cells side by side (a cell
# another Magic holds locked is opened read-only, with no top cell: seen on 8 cores)
locking disable
# load by full path; a missing file would otherwise silently create an empty cell
load [file rootname $mag]
if {[cellname list self] ne $cell} { fail "top cell is '[cellname list self]', expected '$cell'" }
# a GDS_FILE property makes gds write copy that file instead of the drawn layout
# GATE: gds_file_property (flag: any GDS_FILE value fails)
if {![catch {property GDS_FILE} g] && $g ne ""} { fail "$cell.mag carries GDS_FILE ($g); must be self-contained" }
# GATE: gds_fixed_bbox (flag: no FIXED_BBOX fails; its value is cell_prboundary's, arrays.py)
if {[catch {property FIXED_BBOX} bb] || $bb eq ""} { fail "$cell.mag has no FIXED_BBOX property" }
select top cell
expand
gds write $gds
if {![file exists $gds] || [file size $gds] == 0} { fail "no output $gds" }
puts "GDS: PASS $gds"
quit -noprompt
