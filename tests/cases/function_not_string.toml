# must fail: an entry that is not a string
name = "guardcell__bad_1"
kind = "logic"
width_sites = 10
inputs = ["A", "B"]
outputs = ["X", "Y"]
power_pins = ["VPWR", "VGND", "VPB", "VNB"]
function = { X = "A^B", Y = 1 }
