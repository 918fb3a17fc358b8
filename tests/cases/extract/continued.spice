* two-output cell with its port list continued, for the netlist reader and rail sums

.subckt twin A B VGND VNB
+ VPB VPWR Y
+ Z
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.07475 ps=0.88 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52
+ as=0.135 ps=1.27 w=1 l=0.15
X2 VGND B Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VPWR B Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 Y VPWR 1f
C1 VPWR Y 2.5f
C2 Y VGND 0.7f
C3 VGND Y 0.2f
C4 Y VPB 4f
C5 Y VNB 3f
C6 Z VPWR 0.3f
C7 VGND Z 0.6f
C8 A Y 0
R0 A B 12.5k
.ends
