# E4 in a sample that names none of its arcs
[full]
inv_1 = ["A"]

[transients]
ss_n40C_1v28 = 1

[study]
experiments = ["E1", "E4"]
E1_loads_ff = [5]
