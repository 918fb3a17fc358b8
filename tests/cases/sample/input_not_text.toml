[full]
nand2_1 = [1]

[transients]
ss_n40C_1v28 = 812
