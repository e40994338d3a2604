# A sequential cell is drawn from its plan like a logic cell: without the [layout] rows it stops.
cell = "dfrtp_1"
file = "cell.toml"
find = '''
[layout]
n = '''
replace = '''
[drawing]
n = '''
expect = ["cell.toml: layout.n:", "missing or not a string"]
