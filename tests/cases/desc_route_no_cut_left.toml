# One cut on B's p contact in s5, and the mcon to track 9 takes it.
cell = "cplxor2_1"
file = "cell.toml"
find = 'cuts = { "n s0" = 1 }'
replace = 'cuts = { "n s0" = 1, "p s5" = 1 }'
expect = ["layout.route.B", "leave its p contact no cut"]
