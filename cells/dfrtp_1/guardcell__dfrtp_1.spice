* guardcell__dfrtp_1: rising-edge D flip-flop with asynchronous active-low reset (Q = 0 while RESET_B = 0).
* Schematic written as source (the LVS reference; never derived from layout).
* Pin order: inputs, VGND VNB VPB VPWR, outputs.
* Topology: master-slave, transmission gates in the data path, clocked inverter / clocked NAND feedback,
* the reset acting on both latches through NAND terms.
*   cn = !CLK (MN0/MP0), cp = !cn (MN1/MP1): the two clock phases.
*   master, transparent while CLK = 0: TG1 (MN2 gate cn, MP2 gate cp) passes D to m;
*     mb = !(m & RESET_B) (NAND1: MN3 MN4 / MP3 MP4): RESET_B = 0 forces mb = 1;
*     while CLK = 1 the clocked inverter C1 (MN5 gate cp + MN6 gate mb / MP5 gate cn + MP6 gate mb) holds m = !mb.
*   slave, transparent while CLK = 1: TG2 (MN7 gate cp, MP7 gate cn) passes mb to s;
*     Q = !s (MN11/MP11, the output stage);
*     while CLK = 0 the clocked NAND (MN8 gate cn + MN9 gate Q + MN10 gate RESET_B / MP8 gate cp + MP9 gate Q)
*     holds s = !(Q & RESET_B); MP10 (gate RESET_B, unclocked) pulls s high whenever RESET_B = 0, so the
*     reset reaches Q in two stages (MP10, then the output stage) whatever CLK does.
*   Data: m = D, mb = !D, s = !D, Q = D. Reset: mb = 1 and s = 1, Q = 0; C1 then holds m = 0 while CLK = 1.
* Widths: the clock inverters, the data path (TG1, NAND1, TG2) and the output stage are full width; the
* feedback devices (C1, the slave's clocked NAND) are the narrowest the row draws (0.42), so a new value
* overrides the slave's feedback in the short overlap of the two clock phases.
* Drawing (cells/dfrtp_1/cell.toml [layout]): every poly column has one gate net for both rows; the twelve
* columns pair, left to right, MN1/MP1 (cn), MN0/MP0 (CLK), MN2/MP7 (cn), MN5/MP2 (cp), MN6/MP6 (mb),
* MN8/MP5 (cn), MN10/MP10 (RESET_B), MN9/MP9 (Q), MN7/MP8 (cp), MN4/MP4 (RESET_B), MN3/MP3 (m), MN11/MP11 (s).
* For that, four series stacks are written in another order than above (same devices, gates and widths):
* NAND1's pull-down mb - MN4 (RESET_B) - n3 - MN3 (m) - VGND; C1's pull-up m - MP6 (mb) - p5 - MP5 (cn) - VPWR;
* the clocked NAND's pull-down s - MN9 (Q) - n8 - MN10 (RESET_B) - n9 - MN8 (cn) - VGND and its pull-up
* s - MP9 (Q) - p8 - MP8 (cp) - VPWR.
.subckt guardcell__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
XMN0 cn CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 cn CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN1 cp cn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 cp cn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN2 m cn D VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2 m cp D VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMN3 n3 m VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4 mb RESET_B n3 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP3 mb m VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMP4 mb RESET_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMN5 m cp n5 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMN6 n5 mb VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP5 p5 cn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMP6 m mb p5 VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMN7 s cp mb VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP7 s cn mb VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN8 n9 cn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMN9 s Q n8 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMN10 n8 RESET_B n9 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP8 p8 cp VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMP9 s Q p8 VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMP10 s RESET_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMN11 Q s VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP11 Q s VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends guardcell__dfrtp_1
