* guardcell__aoi21_1: Y = !((A1&A2)|B1). Schematic written as source (the LVS reference; never derived from layout).
* Pin order: inputs, VGND VNB VPB VPWR, outputs. Pull-down: B1 alone, and A1 (next to Y) in series with A2
* (next to VGND), inner node n0. Pull-up: A1 and A2 in parallel from VPWR to n1, then B1 from n1 to Y.
.subckt guardcell__aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMN0 Y B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN1 Y A1 n0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2 n0 A2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 Y B1 n1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.69 l=0.5
XMP1 n1 A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.69 l=0.5
XMP2 n1 A2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.69 l=0.5
.ends guardcell__aoi21_1
