# a table that is never closed
load_ff = 5
[[stage]
cell = "inv_1"
