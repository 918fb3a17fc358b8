kit = "small"
cells = ["gate_a"]

[kits.small]
library = "lib_small"
