* Written in the form of a Magic extraction (nodes NET.tK): a PST inverter at drive 2 whose
* main devices have two fingers each and whose error devices have one: 6 terminals on Y counted
* per finger (4 per device, as the paper's Table II counts them).
.subckt pst_x2 A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
X1 VGND.t1 A.t1 Y.t1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
X2 Y.t2 A.t2 VPWR.t0 VPB sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
X3 Y.t3 A.t3 VPWR.t1 VPB sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
X4 nL.t0 A.t4 VGND.t2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
X5 Y.t4 VPWR.t2 nL.t1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15
X6 nH.t0 A.t5 VPWR.t3 VPB sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
X7 nH.t1 VGND.t3 Y.t5 VPB sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
R0 Y Y.t0 10
.ends
