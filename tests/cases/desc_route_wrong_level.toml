# A gate column has no diffusion contact: its levels are its poly contact and the tracks.
cell = "cplxor2_1"
file = "cell.toml"
find = '"li1 g3 t2 gate"'
replace = '"li1 g3 t2 n"'
expect = ["layout.route.nx", "a gate column has no `n` contact"]
