* An inverter with a behavioural current source of huge gain on its output that turns on once
* the input edge starts (time > 60 ps): the transient cannot converge there.
.subckt t_nonconv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
B0 Y VGND I = time > 6e-11 ? 1e3*(v(Y)-0.9)^3 : 0
.ends
