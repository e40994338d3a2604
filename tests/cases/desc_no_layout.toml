# A logic cell without a drawing plan.
cell = "nor2_1"
file = "cell.toml"
find = "[layout]"
replace = "[drawing]"
expect = ["cell.toml: layout:", "needs a [layout] table"]
