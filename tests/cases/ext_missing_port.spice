* extracted-netlist check case: VNB is missing from the .subckt line (the substrate came out as VSUBS)
.subckt guardcell__inv_1 A VGND VSUBS VPB VPWR Y
X0 Y A VGND VSUBS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
C0 Y VSUBS 0.2f
.ends
