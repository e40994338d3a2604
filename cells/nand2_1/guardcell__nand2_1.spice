* guardcell__nand2_1: Y = !(A&B). Schematic written as source (the LVS reference; never derived from layout).
* Pin order: inputs, VGND VNB VPB VPWR, outputs. Series pull-down: B next to Y, A next to VGND, inner node n0
* (the stack order the generator draws, crates/gc-cells: "B nearest Y").
.subckt guardcell__nand2_1 A B VGND VNB VPB VPWR Y
XMN0 Y B n0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN1 n0 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends guardcell__nand2_1
