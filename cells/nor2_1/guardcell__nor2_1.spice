* guardcell__nor2_1: Y = !(A|B). Hand-written schematic (the LVS reference; never derived from layout).
* Pin order: inputs, VGND VNB VPB VPWR, outputs. Series pull-up: A next to VPWR, B next to Y, inner node x.
* The pull-up is the slow edge: its pfets are as wide as the row allows (docs/row.md), the nfets as inv_1's.
.subckt guardcell__nor2_1 A B VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN1 Y B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 x A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.69 l=0.5
XMP1 Y B x VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.69 l=0.5
.ends guardcell__nor2_1
