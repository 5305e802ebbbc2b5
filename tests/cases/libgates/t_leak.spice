* A leaky tie-high (kit device models): the pFET, gate at VGND, holds HI at VPWR; a 1 GOhm
* resistor from HI to VGND leaks about 3.2 nW (tests/lib_test.sh, resim's leakage tolerance).
.subckt t_leak HI VGND VNB VPB VPWR
X1 HI VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
R0 HI VGND 1e9
.ends
