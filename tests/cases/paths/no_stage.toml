# no stage at all
load_ff = 5
input_slews_ps = [50]
input_edges = ["rise"]
