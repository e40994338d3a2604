# An nfet narrower than gate_width (difftap.2, 0.42 um): the other side of the row's width limits.
cell = "cplxor2_1"
file = "guardcell__cplxor2_1.spice"
find = "XM5 X nx A VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5"
replace = "XM5 X nx A VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.41 l=0.5"
expect = ["layout.n", "gate 3 has a device of w=0.41 um", "narrower than gate_width (0.42 um)"]
