# A row names a net the schematic does not have.
cell = "nor2_1"
file = "cell.toml"
find = 'p = "VPWR A x B Y"'
replace = 'p = "VPWR A xx B Y"'
expect = ["layout.p", "net `xx`"]
