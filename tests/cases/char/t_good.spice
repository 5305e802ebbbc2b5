* A plain inverter (kit device models), the control case of tests/lib_test.sh.
.subckt t_good A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
