* guardcell__inv_1: Y = !A. Schematic written as source (the LVS reference; never derived from layout).
* Pin order: inputs, VGND VNB VPB VPWR, outputs. Devices are the kit's 5 V gate-oxide subcircuits, W/L in um.
.subckt guardcell__inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends guardcell__inv_1
