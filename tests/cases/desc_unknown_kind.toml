# A kind the generator does not know.
cell = "dfrtp_1"
file = "cell.toml"
find = 'kind = "sequential"'
replace = 'kind = "flipflop"'
expect = ["cell.toml: kind:", "expected logic, sequential, fill or tap"]
