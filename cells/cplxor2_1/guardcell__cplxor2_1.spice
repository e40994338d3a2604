* guardcell__cplxor2_1: X = A^B, Y = !(A^B). CPL cross-coupled XOR/XNOR, 10 transistors, after the seed paper
* (Performance Analysis of XOR and XNOR Gates Using Different Logic Styles, section II.A, Fig. 5, where it credits
* the cell to High-Speed Hybrid-Logic Full Adder Using High-Performance 10-T XOR-XNOR Cell). The schematic is
* written as source (the LVS reference), never derived from the layout.
* Pin order: inputs, VGND VNB VPB VPWR, outputs. Internal node nx is the paper's "node X" (named nx because
* SPICE names are case-blind and X is the XOR output).
*
* Our reading of Fig. 5, device by device (paper's names; drain / gate / source as written below). The paper's
* text is garbled in places; this reading is the one that makes its RC models, eqs. 1-4, hold term by term:
*   eq. 1 (AB 00): nx charges through M8, X discharges through M1 || M2 || M5;
*   eq. 2 (AB 01): X charges through M2 alone;
*   eq. 3 (AB 10): nx charges through M8 || (M1 + M3), X through M1 || (M8 + M3) || M5;
*   eq. 4 (AB 11): nx discharges through M4, X through M3 + M4.
* XOR side:
*   M1  pfet  pass pair      drain X,  gate B,  source A     (A reaches X while B = 0)
*   M2  pfet  pass pair      drain X,  gate A,  source B     (B reaches X while A = 0)
*   M3  nfet  restorer       drain X,  gate A,  source nx    (series with M4: X to VGND through nx)
*   M4  nfet  restorer       drain nx, gate B,  source VGND
*   M5  nfet  feedback       drain X,  gate nx, source A     (restores X = A = 0 in state 00, where M1, M2 pass a weak 0)
* XNOR side:
*   M6  pfet  feedback       drain Y,  gate nx, source A     (restores Y = A = 1 in state 11, where M9, M10 pass a weak 1)
*   M7  pfet  restorer       drain Y,  gate A,  source nx    (series with M8: VPWR to Y through nx)
*   M8  pfet  restorer       drain nx, gate B,  source VPWR
*   M9  nfet  pass pair      drain Y,  gate B,  source A     (A reaches Y while B = 1)
*   M10 nfet  pass pair      drain Y,  gate A,  source B     (B reaches Y while A = 1)
* M8 and M4 hold nx = !B; M3 passes it to X while A = 1, M7 to Y while A = 0. Every state has one strong
* path to each output (00: M5, M7; 01: M2, M9; 10: M1, M10; 11: M3, M6): full rail without a threshold drop.
* Widths: from the RC equations of cells/cplxor2_1/sizing.toml, refined by simulation (`gc-char size cplxor2_1`, docs/cpl_sizing.md), then on the extracted netlist (`python3 flow/resize.py search cplxor2_1`, docs/cpl_resize.md).
.subckt guardcell__cplxor2_1 A B VGND VNB VPB VPWR X Y
XM1 X B A VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.86 l=0.5
XM2 X A B VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.97 l=0.5
XM3 X A nx VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.67 l=0.5
XM4 nx B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XM5 X nx A VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM6 Y nx A VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=0.5
XM7 Y A nx VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.485 l=0.5
XM8 nx B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.615 l=0.5
XM9 Y B A VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM10 Y A B VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends guardcell__cplxor2_1
