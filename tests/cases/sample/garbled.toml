[full]
nand2_1 = ["A"
a22oi_1 = ["A1"]

[transients]
ss_n40C_1v28 = 812
