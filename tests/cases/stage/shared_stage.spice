* outputs Y and Z joined by a pass transistor, so their stages share every transistor
.subckt joined A B VGND VNB VPB VPWR Y Z
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Z B Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
