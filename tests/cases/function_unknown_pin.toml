# must fail: a function naming C, which is not an input
name = "guardcell__bad_1"
kind = "logic"
width_sites = 10
inputs = ["A", "B"]
outputs = ["X", "Y"]
power_pins = ["VPWR", "VGND", "VPB", "VNB"]
function = { X = "A^C", Y = "!(A^B)" }
