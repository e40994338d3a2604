# Y climbs in met1 at g4 instead of g5: it crosses X's met1 along track 5.
cell = "cplxor2_1"
file = "cell.toml"
find = '"met1 g5 t2 t8"'
replace = '"met1 g4 t2 t8"'
expect = ["layout.route.X", "`met1 t5 s2 s4` comes 0.000 um from `met1 g4 t2 t8` of layout.route.Y on met1", "met1_space"]
