# stage 2 holds A2 low, so A1 cannot move Y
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
side = { A2 = 0, B1 = 0, B2 = 0 }
