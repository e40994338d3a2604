* Damaged driving cell (guardcell__inv_1) for gc-char's pass-input error path: its devices drive an inner node and
* Y only sees a resistor to VGND, so the pin it drives never rises (no pin transition can be reached).
.subckt guardcell__inv_1 A VGND VNB VPB VPWR Y
XMN0 yi A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 yi A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
RY Y VGND 1k
.ends guardcell__inv_1
