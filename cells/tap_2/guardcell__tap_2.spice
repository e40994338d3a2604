* guardcell__tap_2: well and substrate tap, no devices. The n-tap is tied to VPWR, the p-tap to VGND.
.subckt guardcell__tap_2 VGND VPWR
.ends guardcell__tap_2
