# a driver cell that the configuration does not hold
slews_ps = [50, 500, 1200]
cell = "inv_1"
copies = [1, 2, 3, 4, 5]

[E1]
loads_ff = [2, 5, 20]

[E2]
load_per_copy_ff = 5

[E3]
load_ff = 5

[E4]
drivers = ["inv_1", "inv_2", "inv_4", "inv_16"]

[limits]
transients = 2088
rounds = 20
