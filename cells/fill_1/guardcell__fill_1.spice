* guardcell__fill_1: filler, no devices.
.subckt guardcell__fill_1 VGND VNB VPB VPWR
.ends guardcell__fill_1
