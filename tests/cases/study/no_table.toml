# an E4 arc whose input the CI sample characterises for its pin capacitance only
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
arcs = [{ cell = "a22oi_1", input = "A2", output = "Y" }]

[limits]
transients = 100
rounds = 5
