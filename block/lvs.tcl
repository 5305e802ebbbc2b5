# netgen LVS of the extracted block against the routed Verilog, expanded with
# the kit's CDL and our cells' CDL.
# Run: netgen -batch source block/lvs.tcl  with env
#   LAYOUT (extracted .spice) VERILOG (routed, with power pins) TOP
#   KIT_CDL  CELL_CDLS (space separated)  SETUP (sky130A_setup.tcl)  REPORT
# netgen exits 0 whatever the result; block/lvs_check.sh decides on REPORT.
# NOGATE: it fails only on a missing environment variable (no limit).
foreach v {LAYOUT VERILOG TOP KIT_CDL CELL_CDLS SETUP REPORT} {
    if {![info exists ::env($v)]} { puts "LVS: FAIL env $v not set"; exit 1 }
}
set l [readnet spice $::env(LAYOUT)]
set s [readnet spice $::env(KIT_CDL)]
foreach f $::env(CELL_CDLS) { readnet spice $f $s }
readnet verilog $::env(VERILOG) $s
lvs "$l $::env(TOP)" "$s $::env(TOP)" $::env(SETUP) $::env(REPORT) -json
