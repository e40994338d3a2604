* Damaged inv_1 for gc-char's error path: the devices drive an inner node that holds no capacitance of its own and
* Y only sees a resistor to VGND; under the time-step policy's tight error control (tech/char.toml) ngspice's step
* collapses on that node, and gc-char halts the run at the policy's limit of time points per transient.
.subckt guardcell__inv_1 A VGND VNB VPB VPWR Y
XMN0 yi A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 yi A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
RY Y VGND 1k
.ends guardcell__inv_1
