[full]
nand2_1 = ["A", "A"]

[transients]
ss_n40C_1v28 = 812
