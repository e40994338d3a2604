# A's met1 on track 4 meets its li1 on g2 right over the poly contact (an mcon there would stack on the licon).
cell = "cplxor2_1"
file = "cell.toml"
find = '"li1 g2 t1 gate", "li1 g5 t1 gate", "met1 t1 g2 g5", "met1 t3 g2 s3"'
replace = '"li1 g2 t1 t4", "li1 g5 t1 gate", "met1 t1 g2 g5", "met1 t4 g2 s3"'
expect = ["layout.route.A", "sits on the poly contact of g2"]
