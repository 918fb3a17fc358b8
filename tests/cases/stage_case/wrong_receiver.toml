path = "../paths/five_stage.toml"
stage = 3
driver = "a22oi_1"
receiver = "nand2_1"
receiver_load = "buf_8"
path_input_edges = ["rise", "fall"]
path_input_slews_ps = [50, 500]
