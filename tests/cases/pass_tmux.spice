* Case for the pass-input finder (tests/test_bench_pass.py): a transmission-gate 2:1 mux, X = S ? A1 : A0.
* A0 and A1 are sources/drains of the gates (pass inputs); S drives gates only. Both device forms the
* finder reads: X cards of the kit's subcircuits and bare M cards, with a continuation line.
.subckt pass_tmux A0 A1 S VGND VNB VPB VPWR X
XMN0 sb S VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 sb S VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN1 X sb A0 VNB sky130_fd_pr__nfet_g5v0d10v5
+ w=0.75 l=0.5
MMP1 A0 S X VPB pfet_g5v0d10v5 w=1.5 l=0.5
MMN2 A1 S X VNB nfet_g5v0d10v5 w=0.75 l=0.5
XMP2 X sb A1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends pass_tmux
