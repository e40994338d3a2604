# Must-fail cases of the full-rail gate (flow/signoff.py extsim), for every logic cell with feedback devices: devices
# whose gate is an internal net of the cell's schematic (cplxor2_1: M5 and M6, gated by nx).
# tests/damage/rail_damage.py derives each damaged netlist at run time from each source (the source schematic; the
# Magic extraction build/ext) and runs the same check on it and on the undamaged source: the damaged one must fail,
# the undamaged one pass.
sources = ["schematic", "extracted"]

[[case]]
name = "nofeedback"
edit = "drop_feedback"
what = "the feedback devices removed: the pass pair and the restorers only"

[[case]]
name = "cutnode"
edit = "cut_feedback_gates"
what = "the node that gates the feedback devices cut from those gates (node X cut between its diffusion and the feedback poly); the gate side has no driver, the node keeps its name on the diffusion side"
