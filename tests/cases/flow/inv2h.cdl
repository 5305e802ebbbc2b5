* inv2h: throwaway double-height inverter (flow test)
.SUBCKT inv2h A Y VGND VNB VPB VPWR
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ENDS
