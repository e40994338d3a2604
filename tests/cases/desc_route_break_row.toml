# Slot 3 breaks the p row only: s3 is the n row's contact, and the p contacts there are s3l and s3r.
cell = "dfrtp_1"
file = "cell.toml"
find = '"li1 s3l p t7"'
replace = '"li1 s3 p t7"'
expect = ["layout.route.s", "the p row breaks its diffusion at s3", "s3l and s3r"]
