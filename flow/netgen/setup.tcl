# netgen setup for the LVS of our cells (flow/check_lvs.sh): the kit's sky130A_setup.tcl, with the
# width and length of our two device models held to 1e-4 instead of the kit's 1 %. netgen compares
# the summed width of parallel fingers, so under 1 % one finger of a 16-finger group could be 0.08 um
# off, and one grid step (0.005 um) on a 0.52 um finger (0.96 %) would pass; 1e-4 catches one grid
# step on one finger of the widest group (0.06 % of fold_inv_8's 8.32 um). Magic extracts the drawn
# widths exactly, so every cell matches at this tolerance.
# limits: spec/checks.tsv lvs.w_tol, lvs.l_tol (tests/spec_test.py holds this file to it).
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
foreach dev {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8} {
    foreach c {-circuit1 -circuit2} {
        if {[lsearch [cells list -all $c] $dev] >= 0} {
            property "$c $dev" tolerance {w 1e-4} {l 1e-4}
        }
    }
}
