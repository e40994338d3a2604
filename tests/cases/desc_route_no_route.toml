# A net with several terminals and no route.
cell = "cplxor2_1"
file = "cell.toml"
find = 'nx = ["li1 s1 n p", "li1 g3 t2 gate", "met1 t2 s1 g3"]'
replace = ''
expect = ["layout.route", "net nx has 3 terminals"]
