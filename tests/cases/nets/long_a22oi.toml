# a22oi_1 drives 500 um, far above its top load index at ss_n40C_1v28 (design review finding 12)
kit = "sky130"
input_slews_ps = [50, 500, 1200]
load_ff = 5
input_wire_um = 2
platform = "$FLOW_HOME/platforms/sky130hd"
route_iterations = 64

[estimate]
wire_ff_per_um = 0.09
margin = 1.25

[[path]]
name = "long_a22oi"
input_edges = ["rise", "fall"]
stage = [
  { cell = "inv_1", input = "A", output = "Y", wire_um = 10 },
  { cell = "a22oi_1", input = "A1", output = "Y", side = { A2 = 1, B1 = 0, B2 = 0 }, wire_um = 500 },
  { cell = "buf_8", input = "A", output = "X", wire_um = 10 },
]
