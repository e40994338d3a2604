* guardcell: the cells' schematics (cells/<cell>/, written as source) as CDL, written by gc-char from cells/<cell>/; do not edit.
* Devices are M-cards of the kit's sky130_fd_pr__*_g5v0d10v5 MOSFETs by their bare model names
* (the names KLayout's sky130hd LVS deck extracts), W and L in um.

.SUBCKT guardcell__aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:B VNB:B VPB:B VPWR:B Y:O
MMN0 Y B1 VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5
MMN1 Y A1 n0 VNB nfet_g5v0d10v5 w=0.75 l=0.5
MMN2 n0 A2 VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5
MMP0 Y B1 n1 VPB pfet_g5v0d10v5 w=1.69 l=0.5
MMP1 n1 A1 VPWR VPB pfet_g5v0d10v5 w=1.69 l=0.5
MMP2 n1 A2 VPWR VPB pfet_g5v0d10v5 w=1.69 l=0.5
.ENDS

.SUBCKT guardcell__cplxor2_1 A B VGND VNB VPB VPWR X Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B X:O Y:O
MM1 X B A VPB pfet_g5v0d10v5 w=0.86 l=0.5
MM2 X A B VPB pfet_g5v0d10v5 w=0.97 l=0.5
MM3 X A nx VNB nfet_g5v0d10v5 w=0.67 l=0.5
MM4 nx B VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5
MM5 X nx A VNB nfet_g5v0d10v5 w=0.42 l=0.5
MM6 Y nx A VPB pfet_g5v0d10v5 w=1.22 l=0.5
MM7 Y A nx VPB pfet_g5v0d10v5 w=1.485 l=0.5
MM8 nx B VPWR VPB pfet_g5v0d10v5 w=1.615 l=0.5
MM9 Y B A VNB nfet_g5v0d10v5 w=0.42 l=0.5
MM10 Y A B VNB nfet_g5v0d10v5 w=0.42 l=0.5
.ENDS

.SUBCKT guardcell__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I RESET_B:I VGND:B VNB:B VPB:B VPWR:B Q:O
MMN0 cn CLK VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5
MMP0 cn CLK VPWR VPB pfet_g5v0d10v5 w=1.5 l=0.5
MMN1 cp cn VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5
MMP1 cp cn VPWR VPB pfet_g5v0d10v5 w=1.5 l=0.5
MMN2 m cn D VNB nfet_g5v0d10v5 w=0.75 l=0.5
MMP2 m cp D VPB pfet_g5v0d10v5 w=1.0 l=0.5
MMN3 n3 m VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5
MMN4 mb RESET_B n3 VNB nfet_g5v0d10v5 w=0.75 l=0.5
MMP3 mb m VPWR VPB pfet_g5v0d10v5 w=1.0 l=0.5
MMP4 mb RESET_B VPWR VPB pfet_g5v0d10v5 w=1.0 l=0.5
MMN5 m cp n5 VNB nfet_g5v0d10v5 w=0.42 l=0.5
MMN6 n5 mb VGND VNB nfet_g5v0d10v5 w=0.42 l=0.5
MMP5 p5 cn VPWR VPB pfet_g5v0d10v5 w=0.42 l=0.5
MMP6 m mb p5 VPB pfet_g5v0d10v5 w=0.42 l=0.5
MMN7 s cp mb VNB nfet_g5v0d10v5 w=0.75 l=0.5
MMP7 s cn mb VPB pfet_g5v0d10v5 w=1.5 l=0.5
MMN8 n9 cn VGND VNB nfet_g5v0d10v5 w=0.42 l=0.5
MMN9 s Q n8 VNB nfet_g5v0d10v5 w=0.42 l=0.5
MMN10 n8 RESET_B n9 VNB nfet_g5v0d10v5 w=0.42 l=0.5
MMP8 p8 cp VPWR VPB pfet_g5v0d10v5 w=0.42 l=0.5
MMP9 s Q p8 VPB pfet_g5v0d10v5 w=0.42 l=0.5
MMP10 s RESET_B VPWR VPB pfet_g5v0d10v5 w=1.0 l=0.5
MMN11 Q s VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5
MMP11 Q s VPWR VPB pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT guardcell__fill_1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS

.SUBCKT guardcell__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
MMN0 Y A VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5
MMP0 Y A VPWR VPB pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT guardcell__nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
MMN0 Y B n0 VNB nfet_g5v0d10v5 w=0.75 l=0.5
MMN1 n0 A VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5
MMP0 Y A VPWR VPB pfet_g5v0d10v5 w=1.5 l=0.5
MMP1 Y B VPWR VPB pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT guardcell__nor2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
MMN0 Y A VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5
MMN1 Y B VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5
MMP0 x A VPWR VPB pfet_g5v0d10v5 w=1.5 l=0.5
MMP1 Y B x VPB pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS

.SUBCKT guardcell__tap_2 VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS
