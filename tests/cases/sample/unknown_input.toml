[full]
nand2_1 = ["A", "C"]

[transients]
ss_n40C_1v28 = 812
