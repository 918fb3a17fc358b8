# an E4 arc from a pin that is not an input of the cell
slews_ps = [500]
cell = "inv_1"
copies = [1]

[E1]
loads_ff = [5]

[E2]
load_per_copy_ff = 5

[E3]
load_ff = 5

[E4]
drivers = ["inv_1"]
arcs = [{ cell = "buf_8", input = "X", output = "X" }]

[limits]
transients = 100
rounds = 5
