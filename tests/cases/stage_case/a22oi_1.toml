# a22oi_1 (A1 to Y) of the five-stage path case, into nand3_4's A. nand3_4's output drives the real buf_8 with the
# path load on its output, as on the path, so the real receiver sees the load whose Miller charge the models stand for.
path = "../paths/five_stage.toml"
stage = 3
driver = "a22oi_1"
receiver = "nand3_4"
receiver_load = "buf_8"
path_input_edges = ["rise", "fall"]
path_input_slews_ps = [50, 500]
