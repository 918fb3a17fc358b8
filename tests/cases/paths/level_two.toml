# stage 2 holds A at a level that is neither 0 nor 1
load_ff = 5
input_slews_ps = [50]
input_edges = ["rise"]

[[stage]]
cell = "inv_1"
input = "A"
output = "Y"

[[stage]]
cell = "nand2_1"
input = "B"
output = "Y"
side = { A = 2 }
