# throwaway double-height inverter for testing flow/ scripts
set name $::env(CELLNAME)
set nw [expr {[info exists ::env(NW)] ? $::env(NW) : 0.52}]
set nt [expr {0.35+$nw}]
set c0 [expr {0.35+$nw/2-0.085}]
set c1 [expr {$c0+0.17}]
load $name
tech unlock scpfet
proc b {x1 y1 x2 y2} { box values ${x1}um ${y1}um ${x2}um ${y2}um }
proc p {l x1 y1 x2 y2} { b $x1 $y1 $x2 $y2; paint $l }
proc mir {l x1 y1 x2 y2} { p $l $x1 $y1 $x2 $y2; p $l $x1 [expr {5.44-$y2}] $x2 [expr {5.44-$y1}] }
# poly gate column
p poly 0.615 0.22 0.765 5.22
# A poly pad + contact
p poly 0.22 0.98 0.765 1.31
p pc 0.30 1.06 0.47 1.23
p locali 0.22 1.06 0.55 1.23
# nfet
mir ndiff 0.26 0.35 1.12 $nt
mir nfetlvt 0.615 0.35 0.765 $nt
mir ndc 0.345 $c0 0.515 $c1
mir ndc 0.865 $c0 1.035 $c1
# pfet
mir pdiff 0.26 1.49 1.12 2.33
mir scpfet 0.615 1.49 0.765 2.33
mir pdc 0.345 1.575 0.515 2.245
mir pdc 0.865 1.575 1.035 2.245
# li
mir locali 0.345 -0.085 0.515 [expr {$c1+0.08}]
p locali 0.345 1.495 0.515 3.945
p locali 0.865 0.355 1.035 5.085
mir mcon 0.345 -0.085 0.515 0.085
p mcon 0.345 2.635 0.515 2.805
# rails
p metal1 0 -0.24 1.38 0.24
p metal1 0 5.20 1.38 5.68
p metal1 0 2.48 1.38 2.96
p nwell -0.19 1.305 1.57 4.135
mir pwell 0.145 -0.085 0.315 0.085
# labels/ports
proc lab {t l x1 y1 x2 y2 idx cls use} {
  b $x1 $y1 $x2 $y2; label $t FreeSans 0.1um 0 0 0 c $l
  port make $idx; port class $cls; port use $use
}
lab A locali 0.30 1.06 0.47 1.23 1 input signal
lab Y locali 0.865 1.0 1.035 1.17 2 output signal
lab VGND metal1 0.7 -0.085 0.87 0.085 3 inout ground
lab VGND metal1 0.7 5.355 0.87 5.525 3 inout ground
lab VNB pwell 0.145 -0.085 0.315 0.085 4 inout ground
lab VNB pwell 0.145 5.355 0.315 5.525 4 inout ground
lab VPB nwell 0.1 3.2 0.27 3.37 5 inout power
lab VPWR metal1 0.7 2.635 0.87 2.805 6 inout power
property FIXED_BBOX "0 0 276 1088"
save $name
quit -noprompt
