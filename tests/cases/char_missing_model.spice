* Damaged inv_1 for gc-char's error path: a device model that the kit does not have.
.subckt guardcell__inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5_nothere w=0.75 l=0.5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends guardcell__inv_1
