# stage 2 leaves B2 of a22oi_1 without a level
load_ff = 5
input_slews_ps = [50]
input_edges = ["rise"]

[[stage]]
cell = "inv_1"
input = "A"
output = "Y"

[[stage]]
cell = "a22oi_1"
input = "A1"
output = "Y"
side = { A2 = 1, B1 = 0 }
