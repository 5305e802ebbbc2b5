* An inverter behind 1 Gohm: right at DC, but its output cannot move within the window,
* so the characteriser must report "no output transition" for the arc.
.subckt t_noswitch A VGND VNB VPB VPWR Y
X0 n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
X1 n A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
R0 n Y 1e9
C0 Y VGND 1p
.ends
