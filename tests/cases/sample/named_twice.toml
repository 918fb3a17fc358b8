[full]
nand2_1 = ["A"]
sky130_fd_sc_hd__nand2_1 = ["B"]

[transients]
ss_n40C_1v28 = 812
