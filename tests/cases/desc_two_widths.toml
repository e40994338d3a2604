# One device width per row (the diffusion is one band).
cell = "nor2_1"
file = "guardcell__nor2_1.spice"
find = "XMN1 Y B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5"
replace = "XMN1 Y B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5"
expect = ["layout.n", "one width per row"]
