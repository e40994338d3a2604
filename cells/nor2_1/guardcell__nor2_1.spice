* guardcell__nor2_1: Y = !(A|B). Schematic written as source (the LVS reference; never derived from layout).
* Pin order: inputs, VGND VNB VPB VPWR, outputs. Series pull-up: A next to VPWR, B next to Y, inner node x.
* Sizing (flow/twins.py, both extracted, beside the kit's nor2_1 at tt / ss): pfets W 1.69 (the row's widest)
* give 0.285 / 0.400 ns against 0.303 / 0.426 but 0.172 / 0.145 pJ against 0.168 / 0.140; W 1.55 still misses the
* ss energy (0.1411 pJ); W 1.5 meets delay and energy at both corners (0.302 / 0.425 ns, 0.1671 / 0.1401 pJ).
.subckt guardcell__nor2_1 A B VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN1 Y B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 x A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP1 Y B x VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends guardcell__nor2_1
