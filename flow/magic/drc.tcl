# Magic full DRC of a GDS file.
# Run: GDS=x.gds TOP=x magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic/drc.tcl
# Prints "MAGIC_DRC_COUNT <n>", one "MAGIC_DRC_WHY ..." line per rule and "MAGIC_DRC: DONE <top>"
# (and with BOXES=1 in the environment one "MAGIC_BOX" line per error box).
# Magic exits 0 whatever happens: callers parse the output; the limit (no error) is applied by
# flow/check_drc_magic.sh alone.
# NOGATE: fails only on a missing env or top cell, or when Magic gives no count (the GDS read: marked)
proc fail {msg} { puts "MAGIC_DRC: FAIL $msg"; exit 1 }
foreach v {GDS TOP} { if {![info exists ::env($v)]} { fail "env $v not set" } }
set gds [file normalize $::env(GDS)]
set top $::env(TOP)
# a GDS cut short reads without a Tcl error (Magic prints "Unexpected EOF" and keeps what it read: a
# copy of a tap array without its last 40 bytes passed with 0 errors): walk its records (2-byte
# length, record type) to ENDLIB (type 4), the last record of a whole file
# GATE: gds_input_read (flag: a missing GDS, or one whose records end before ENDLIB, fails)
proc gds_end {path} {
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    set n [string length $data]
    set i 0
    while {$i + 4 <= $n} {
        binary scan $data "@${i}Sucu" len type
        if {$len < 4 || $i + $len > $n} { return "a record at byte $i runs past the end ($n bytes)" }
        if {$type == 4} { return "" }
        incr i $len
    }
    return "no ENDLIB record in $n bytes"
}
if {![file readable $gds]} { fail "missing $gds" }
set why [gds_end $gds]
if {$why ne ""} { fail "$gds is cut off: $why" }
# work in a scratch dir so no .mag lying around can shadow a GDS cell
set tmp [file join [file dirname $gds] .magic_drc_$top]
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
set n [drc list count total]
puts "MAGIC_DRC_COUNT $n"
# with BOXES set, also every error box: "MAGIC_BOX x0 y0 x1 y1 <why>" in um, in the top cell's frame
# (`drc listall why` gives a subcell's boxes there too; flow/abut/report.py names placements by them)
set s [cif scale out]
foreach {why boxes} [drc listall why] {
    puts "MAGIC_DRC_WHY [llength $boxes] boxes: $why"
    if {[info exists ::env(BOXES)]} {
        foreach b $boxes {
            lassign $b x0 y0 x1 y1
            puts [format "MAGIC_BOX %.3f %.3f %.3f %.3f %s" [expr {$x0*$s}] [expr {$y0*$s}] [expr {$x1*$s}] [expr {$y1*$s}] $why]
        }
    }
}
if {$n eq "" || ![string is integer -strict $n]} { fail "no error count" }
puts "MAGIC_DRC: DONE $top"
quit -noprompt
