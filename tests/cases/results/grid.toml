cell = "gate_a"
corner = "ss_n40C_1v28"
slew_ps = [10, 31.6227766, 100, 1000]

[load_ff]
Y = [1, 2, 4]
