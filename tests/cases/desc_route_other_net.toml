# X's li1 on s2 ends at the p contact there, which is Y's.
cell = "cplxor2_1"
file = "cell.toml"
find = '"li1 s2 n t5"'
replace = '"li1 s2 p t5"'
expect = ["layout.route.X", "the p contact of s2 is on net Y"]
