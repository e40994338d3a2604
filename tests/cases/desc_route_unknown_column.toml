# A route segment names a column the cell does not have (five gates: g1 to g5).
cell = "cplxor2_1"
file = "cell.toml"
find = '"met1 t2 s1 g3"'
replace = '"met1 t2 s1 g7"'
expect = ["layout.route.nx", "`g7` is no column"]
