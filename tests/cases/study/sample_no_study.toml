# a sample with no study part
[full]
inv_1 = ["A"]

[transients]
ss_n40C_1v28 = 1

