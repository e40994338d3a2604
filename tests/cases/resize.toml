# Width refinement on the extracted netlist (flow/resize.py): per cell, the devices the coordinate search moves (in
# this order), its steps (um, largest first), the most trials (each one drawing, Magic extraction and the twin
# bench at both corners), the cost's p-norm and the report it writes.

[resize.cplxor2_1]
# the p restorer stack (M8 charges nx, M7 passes it to Y: the worst edge Y rise 01->00), the feedback pair and the
# pass pairs (the worst transitions, Y rise 10->11 and X rise 11->01), the n restorer stack
devices = ["M8", "M7", "M6", "M1", "M2", "M3", "M4", "M5", "M9", "M10"]
steps_um = [0.16, 0.08, 0.04]
max_trials = 40
soft_max_p = 16
doc = "docs/cpl_resize.md"
