# Five stages of the library's own cells, each output on the next stage's timed input with no wire between them
load_ff = 5
input_slews_ps = [50, 500]
input_edges = ["rise", "fall"]

[[stage]]
cell = "inv_1"
input = "A"
output = "Y"

[[stage]]
cell = "nand2_1"
input = "B"
output = "Y"
side = { A = 1 }

[[stage]]
cell = "a22oi_1"
input = "A1"
output = "Y"
side = { A2 = 1, B1 = 0, B2 = 0 }

[[stage]]
cell = "nand3_4"
input = "A"
output = "Y"
side = { B = 1, C = 1 }

[[stage]]
cell = "buf_8"
input = "A"
output = "X"
