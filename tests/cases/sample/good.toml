# a sample of two cells, one by its full name
[full]
nand2_1 = ["A"]
sky130_fd_sc_hd__a22oi_1 = ["A1", "B2"]

[transients]
ss_n40C_1v28 = 812
tt_025C_1v80 = 904
