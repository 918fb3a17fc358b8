* two inverters in a row, as Magic writes a buffer: an inner stage on n1 and an output stage on X
.subckt buffer A VGND VNB VPB VPWR X
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 stack n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 X A stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 n1 VPWR 0.1f
C1 X VGND 0.2f
.ends
