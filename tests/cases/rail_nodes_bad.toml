# Bad `rail_nodes` entries of a cell intent (cell.toml): load_cell stops with the file and the key at fault.
# `cell` is the intent under test (inputs A, B; outputs X, Y), `needle` a part of the message.
[[case]]
name = "not_a_table"
needle = "rail_nodes: expected a table"
cell = { name = "guardcell__t", kind = "logic", inputs = ["A", "B"], outputs = ["X"], function = "A^B", power_pins = ["VPWR", "VGND", "VPB", "VNB"], rail_nodes = "nx" }

[[case]]
name = "pin_not_node"
needle = "rail_nodes.X: a pin"
cell = { name = "guardcell__t", kind = "logic", inputs = ["A", "B"], outputs = ["X"], function = "A^B", power_pins = ["VPWR", "VGND", "VPB", "VNB"], rail_nodes = { X = "A^B" } }

[[case]]
name = "unknown_input"
needle = "rail_nodes.nx: function '!C' names 'C'"
cell = { name = "guardcell__t", kind = "logic", inputs = ["A", "B"], outputs = ["X"], function = "A^B", power_pins = ["VPWR", "VGND", "VPB", "VNB"], rail_nodes = { nx = "!C" } }

[[case]]
name = "not_a_string"
needle = "rail_nodes.nx: expected a Liberty function string"
cell = { name = "guardcell__t", kind = "logic", inputs = ["A", "B"], outputs = ["X"], function = "A^B", power_pins = ["VPWR", "VGND", "VPB", "VNB"], rail_nodes = { nx = 0 } }
