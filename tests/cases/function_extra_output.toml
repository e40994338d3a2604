# must fail: the table names Z, which is not an output
name = "guardcell__bad_1"
kind = "logic"
width_sites = 10
inputs = ["A", "B"]
outputs = ["X", "Y"]
power_pins = ["VPWR", "VGND", "VPB", "VNB"]
function = { X = "A^B", Y = "!(A^B)", Z = "A" }
