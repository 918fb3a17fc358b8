# two paths share a name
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
name = "short"
input_edges = ["rise"]
stage = [{ cell = "buf_8", input = "A", output = "X", wire_um = 10 }]

[[path]]
name = "short"
input_edges = ["rise"]
stage = [{ cell = "inv_1", input = "A", output = "Y", wire_um = 10 }]
