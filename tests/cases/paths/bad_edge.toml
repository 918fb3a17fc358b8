# an input edge that is neither rise nor fall
load_ff = 5
input_slews_ps = [50]
input_edges = ["up"]

[[stage]]
cell = "inv_1"
input = "A"
output = "Y"
