# Slot 2 breaks the diffusion of both rows: it has no centred column, only the two sides s2l and s2r.
cell = "dfrtp_1"
file = "cell.toml"
find = '"li1 s2l n p"'
replace = '"li1 s2 n p"'
expect = ["layout.route.cn", "slot s2 has no centred contact column", "s2l, s2r"]
