# nx's route no longer reaches gate 3 (its li1 from the poly contact down to track 2 is gone).
cell = "cplxor2_1"
file = "cell.toml"
find = 'nx = ["li1 s1 n p", "li1 g3 t2 gate", "met1 t2 s1 g3"]'
replace = 'nx = ["li1 s1 n p", "met1 t2 s1 g3"]'
expect = ["layout.route.nx", "leaves the poly contact of g3 apart"]
