# stage 1 times a pin that inv_1 does not have
load_ff = 5
input_slews_ps = [50]
input_edges = ["rise"]

[[stage]]
cell = "inv_1"
input = "B"
output = "Y"
