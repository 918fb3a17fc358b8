* pair with its elements in another order, other names and other number text

.subckt pair Y A VPWR VGND VPB VNB
C10 VNB a_27_47# 0.0
C11 A VGND 0.002f
C12 Y VGND 99.86a
X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.168
+ ps=1.34 w=1 l=0.15
C13 VPB Y 1.774e-17
X5 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.168 pd=1.34 as=0.26 ps=2.52 w=1 l=0.15
C14 VGND A 0.003f
R3 a_27_47# A 12.5
X6 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.1092 ps=1.18 w=0.65 l=0.15
C15 Y A 0.0476f
C16 A VPWR 4.571e-17
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.168 ps=1.34 w=1 l=0.15
C17 VPWR Y 0.12759f
.ends
.end
