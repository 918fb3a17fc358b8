* an inner inverter on n1 feeding output Y through a stack, and output Z driven from A alone
.subckt pair A VGND VNB VPB VPWR Y Z
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y n1 stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 stack n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 VPWR A Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 Y VPWR 0.2f
C1 VGND Z 0.1f
C2 n1 VPWR 0.1f
C3 stack VGND 0.05f
C4 Y Z 0.03f
C5 A VGND 0.02f
C6 Y VPB 0.01f
.ends
