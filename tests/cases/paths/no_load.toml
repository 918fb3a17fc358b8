# an output load of zero
load_ff = 0
input_slews_ps = [50]
input_edges = ["rise"]

[[stage]]
cell = "inv_1"
input = "A"
output = "Y"
