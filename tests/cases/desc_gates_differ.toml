# The two rows share the poly columns, so their gates must be the same, in the same order.
cell = "nor2_1"
file = "cell.toml"
find = 'p = "VPWR A x B Y"'
replace = 'p = "VPWR B x A Y"'
expect = ["layout", "must be the same"]
