* Damaged inv_1 for gc-char's error path: the devices drive an inner node, Y only sees a resistor to VGND,
* so the output never rises (the arc's measure cannot trigger).
* The devices carry diffusion geometry (ad/as/pd/ps) as an extracted netlist's do: their junction capacitance
* keeps the time step of the characteriser's error control finite (tests/cases/char_step_collapse.spice has none).
.subckt guardcell__inv_1 A VGND VNB VPB VPWR Y
XMN0 yi A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2 as=0.2 pd=2.03 ps=2.03
XMP0 yi A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.4 as=0.4 pd=3.53 ps=3.53
RY Y VGND 1k
.ends guardcell__inv_1
