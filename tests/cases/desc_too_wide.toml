# Three gate columns do not fit in six sites (2.59 um of columns + 0.15 um each side > 2.88 um).
cell = "aoi21_1"
file = "cell.toml"
find = "width_sites = 7"
replace = "width_sites = 6"
expect = ["width_sites", "more than 6 sites"]
