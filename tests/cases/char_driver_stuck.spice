* Damaged driving cell (guardcell__inv_1) for gc-char's pass-input error path: its devices drive an inner node and
* Y only sees a resistor to VGND, so the pin it drives never rises (no pin transition can be reached).
* The devices carry diffusion geometry (ad/as/pd/ps) and the two nodes a capacitance, as an extracted netlist's do: a
* node without any keeps the time step of the characteriser's error control from staying finite
* (tests/cases/char_step_collapse.spice).
.subckt guardcell__inv_1 A VGND VNB VPB VPWR Y
XMN0 yi A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2 as=0.2 pd=2.03 ps=2.03
XMP0 yi A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.4 as=0.4 pd=3.53 ps=3.53
RY Y VGND 1k
CY Y VGND 1f
CYI yi VGND 1f
.ends guardcell__inv_1
