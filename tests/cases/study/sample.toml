# the study part of a CI sample, beside the characterisation part
[full]
inv_1 = ["A"]

[transients]
ss_n40C_1v28 = 1

[study]
experiments = ["E1", "E4"]
E1_loads_ff = [5]
E4 = [{ cell = "buf_8", input = "A", output = "X" }]
