* extracted-netlist check case: a thin-oxide device and an M card
.subckt guardcell__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.5
M1 Y A VPWR VPB pfet_g5v0d10v5 w=1.5 l=0.5
.ends
