# An nfet wider than the row allows (n-diffusion from 0.535 up to 0.43 below the N-well edge at 1.715: 0.75).
cell = "cplxor2_1"
file = "guardcell__cplxor2_1.spice"
find = "XM4 nx B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5"
replace = "XM4 nx B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5"
expect = ["layout.n", "gate 1 has a device of w=0.8 um", "wider than the row allows (0.750 um)"]
