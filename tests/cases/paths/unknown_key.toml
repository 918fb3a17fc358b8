# a key that no reader knows
load_ff = 5
input_slews_ps = [50]
input_edges = ["rise"]
wire_um = 100

[[stage]]
cell = "inv_1"
input = "A"
output = "Y"
