# The plan puts gate B between VPWR and x on the p row; the schematic's B pfet sits between x and Y.
cell = "nor2_1"
file = "cell.toml"
find = '''n = "VGND A Y B VGND"
p = "VPWR A x B Y"'''
replace = '''n = "VGND B Y A VGND"
p = "VPWR B x A Y"'''
expect = ["layout.p", "gate 1 `B` between VPWR and x"]
