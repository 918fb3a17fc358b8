# stage 2 names a cell that the build does not hold
load_ff = 5
input_slews_ps = [50]
input_edges = ["rise"]

[[stage]]
cell = "inv_1"
input = "A"
output = "Y"

[[stage]]
cell = "nand9_1"
input = "B"
output = "Y"
side = { A = 1 }
