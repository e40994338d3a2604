# Cases for the blocks' hold gate (flow/openroad/blockflow.py check_hold_slack / check_hold; tests/test_block_hold.py).
# The hold slack of the clocked paths has one limit, on one side: just below 0 fails, 0 and just above pass. Values
# in ns.
[[case]]
what = "just past the limit (1 fs negative)"
slack_ns = -1e-6
pass = false

[[case]]
what = "past the limit (1 ps negative)"
slack_ns = -0.001
pass = false

[[case]]
what = "on the limit"
slack_ns = 0.0
pass = true

[[case]]
what = "just inside (1 fs)"
slack_ns = 1e-6
pass = true

[[case]]
what = "well inside"
slack_ns = 2.5
pass = true

[[case]]
what = "nothing constrained (OpenSTA reports 1e30)"
slack_ns = 1e30
pass = false

[[case]]
what = "no figure"
slack_ns = "nan"
pass = false

[[case]]
what = "not a number"
slack_ns = "0.1 ns"
pass = false

# One hold corner's figures (flow/openroad/hold.tcl) of a block with two registers; each case changes one figure of
# a passing set. seq is the netlist's count of sequential instances that blockflow.py counts apart from OpenSTA.
[base_figures]
corner = "ff_case"
rc = "min"
registers = 2
clocked_endpoints = 3
worst_hold_slack_ns = 0.3
worst_hold_endpoint = "r2/D"
# every clocked endpoint's hold slack: their least (flow/worst.py) must be OpenSTA's worst, at its endpoint
clocked_endpoint_slacks_ns = { "r1/D" = 0.9, "r2/D" = 0.3, q = 0.5 }
max_slew_violations = 0
max_capacitance_violations = 0
max_fanout_violations = 0
seq = 2

[base_figures.annotation]     # flow/openroad/annotation.tcl: every net with a wire annotated by the SPEF
nets = 4
annotated = 4
unannotated_nets = []
partially_annotated_nets = []
drivers_without_wire = []
report_unread = []

[[figures_case]]
what = "hold slack just past the limit"
set = { worst_hold_slack_ns = -1e-6, clocked_endpoint_slacks_ns = { "r1/D" = 0.9, "r2/D" = -1e-6, q = 0.5 } }
pass = false
judged = true

[[figures_case]]
what = "hold slack on the limit"
set = { worst_hold_slack_ns = 0.0, clocked_endpoint_slacks_ns = { "r1/D" = 0.9, "r2/D" = 0.0, q = 0.5 } }
pass = true
judged = true

[[figures_case]]
what = "hold slack just inside"
set = { worst_hold_slack_ns = 1e-6, clocked_endpoint_slacks_ns = { "r1/D" = 0.9, "r2/D" = 1e-6, q = 0.5 } }
pass = true
judged = true

[[figures_case]]
what = "no hold slack figure with clocked paths"
unset = ["worst_hold_slack_ns"]
pass = false
judged = true

[[figures_case]]
what = "registers without a clocked path (no clock reaches them)"
set = { clocked_endpoints = 0, worst_hold_slack_ns = "null" }
pass = false
judged = false

[[figures_case]]
what = "OpenSTA finds one register fewer than the netlist holds"
set = { registers = 1 }
pass = false
judged = true

[[figures_case]]
what = "OpenSTA finds one register more than the netlist holds"
set = { seq = 1 }
pass = false
judged = true

[[figures_case]]
what = "no register, no clocked path: not judged"
set = { registers = 0, clocked_endpoints = 0, worst_hold_slack_ns = "null", seq = 0 }
pass = true
judged = false

[[figures_case]]
what = "no register, but a net without parasitics"
set = { registers = 0, clocked_endpoints = 0, worst_hold_slack_ns = "null", seq = 0, annotation = { nets = 4, annotated = 3, unannotated_nets = ["_00_"], partially_annotated_nets = [], drivers_without_wire = [], report_unread = [] } }
pass = false
judged = false

[[figures_case]]
what = "no register in the STA but one in the netlist"
set = { registers = 0, clocked_endpoints = 0, worst_hold_slack_ns = "null", seq = 1 }
pass = false
judged = false

[[figures_case]]
what = "one max transition violated at the hold corner"
set = { max_slew_violations = 1 }
pass = false
judged = true

[[figures_case]]
what = "one max capacitance violated at the hold corner"
set = { max_capacitance_violations = 1 }
pass = false
judged = true

[[figures_case]]
what = "one max fanout violated at the hold corner"
set = { max_fanout_violations = 1 }
pass = false
judged = true

[[figures_case]]
what = "register count garbled"
set = { registers = "2" }
pass = false
judged = false

[[figures_case]]
what = "clocked endpoint count missing"
unset = ["clocked_endpoints"]
pass = false
judged = false

[[figures_case]]
what = "register count missing"
unset = ["registers"]
pass = false
judged = false

[[figures_case]]
what = "hold slack just past the limit, the worst endpoint first"
set = { worst_hold_slack_ns = -1e-6, clocked_endpoint_slacks_ns = { "r2/D" = -1e-6, "r1/D" = 0.9, q = 0.5 } }
pass = false
judged = true

[[figures_case]]
what = "OpenSTA's worst hold slack is the greatest endpoint slack, not the least"
set = { worst_hold_slack_ns = 0.9, worst_hold_endpoint = "r1/D" }
pass = false
judged = true

[[figures_case]]
what = "OpenSTA's worst hold slack is the greatest endpoint slack, endpoints in the other order"
set = { worst_hold_slack_ns = 0.9, worst_hold_endpoint = "r1/D", clocked_endpoint_slacks_ns = { q = 0.5, "r2/D" = 0.3, "r1/D" = 0.9 } }
pass = false
judged = true

[[figures_case]]
what = "worst hold endpoint not the least endpoint"
set = { worst_hold_endpoint = "q" }
pass = false
judged = true

[[figures_case]]
what = "endpoint hold slacks missing"
unset = ["clocked_endpoint_slacks_ns"]
pass = false
judged = true

[[figures_case]]
what = "a net without parasitics at the hold corner"
set = { annotation = { nets = 4, annotated = 3, unannotated_nets = ["_00_"], partially_annotated_nets = [], drivers_without_wire = [], report_unread = [] } }
pass = false
judged = true

[[figures_case]]
what = "a net partially annotated at the hold corner"
set = { annotation = { nets = 4, annotated = 3, unannotated_nets = [], partially_annotated_nets = ["_00_"], drivers_without_wire = [], report_unread = [] } }
pass = false
judged = true

[[figures_case]]
what = "no annotation count at the hold corner"
unset = ["annotation"]
pass = false
judged = true
