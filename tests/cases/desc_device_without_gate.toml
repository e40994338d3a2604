# The schematic has a device the plan does not draw.
cell = "nor2_1"
file = "guardcell__nor2_1.spice"
find = ".ends guardcell__nor2_1"
replace = """XMP2 Y B x VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.69 l=0.5
.ends guardcell__nor2_1"""
expect = ["layout.p", "device XMP2"]
