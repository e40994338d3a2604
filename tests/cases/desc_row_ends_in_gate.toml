# A row must end in a terminal (terminal gate terminal ...).
cell = "nor2_1"
file = "cell.toml"
find = 'n = "VGND A Y B VGND"'
replace = 'n = "VGND A Y B"'
expect = ["layout.n", "expected a terminal net at position 5"]
