[full]
nand2_1 = ["A"]
