[full]
nand2_1 = []

[transients]
ss_n40C_1v28 = 812
