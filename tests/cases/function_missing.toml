# must fail: a logic cell without a function
name = "guardcell__bad_1"
kind = "logic"
width_sites = 10
inputs = ["A", "B"]
outputs = ["X", "Y"]
power_pins = ["VPWR", "VGND", "VPB", "VNB"]
