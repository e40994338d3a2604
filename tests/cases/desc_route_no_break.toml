# A break side named on a slot where neither row breaks its diffusion.
cell = "dfrtp_1"
file = "cell.toml"
find = '"li1 s9 n t5"'
replace = '"li1 s9l n t5"'
expect = ["layout.route.mb", "no row breaks its diffusion at slot s9", "s9l"]
