# A cut limit on a slot the row does not have (slots s0 to s5).
cell = "cplxor2_1"
file = "cell.toml"
find = 'cuts = { "n s0" = 1 }'
replace = 'cuts = { "n s9" = 1 }'
expect = ["layout.cuts", "with k from 0 to 5"]
