* two outputs, one of whose stacks already uses the name that Z's ground pair would take
.subckt taken A VGND VNB VPB VPWR Y Z
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Z A VGND_Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VGND_Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
