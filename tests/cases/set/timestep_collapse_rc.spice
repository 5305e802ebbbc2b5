* not a cell: a current that explodes after the strike, so ngspice ends the transient with
* "Timestep too small" (tests/set_test.sh)
.subckt pst_inv_1 A VGND VNB VPB VPWR Y
R1 Y VGND 10k
R2 Y VPWR 10k
R3 A VGND 1meg
B1 VGND Y I = time > 60p ? 1e-3*exp(1000*(V(Y)-V(VGND))) : 0
.ends
