# must fail: a function that does not parse (unbalanced parenthesis)
name = "guardcell__bad_1"
kind = "logic"
width_sites = 10
inputs = ["A", "B"]
outputs = ["X", "Y"]
power_pins = ["VPWR", "VGND", "VPB", "VNB"]
function = { X = "A^(B", Y = "!(A^B)" }
