# Cases for the block's numeric gate "setup slack >= 0" (flow/openroad/blockflow.py check_slack / check_sta).
# The limit has one side: a slack just below 0 fails, 0 and just above pass. Values in ns.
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
slack_ns = 9.5
pass = true

[[case]]
what = "unconstrained design (OpenSTA reports 1e30)"
slack_ns = 1e30
pass = false

[[case]]
what = "no figure"
slack_ns = "nan"
pass = false

# One corner's STA figures; each case changes one figure of a passing set (tests/test_block_gates.py). The endpoint
# slacks are those flow/openroad/sta.tcl writes: their least (flow/worst.py) must be OpenSTA's worst slack.
[base_figures]
corner = "ss_125C_3v00"
rc = "max"
worst_slack_max_ns = 1.0
setup_endpoint_violations = 0
constrained_endpoints = 2
setup_endpoint_slacks_ns = { eq = 1.0, ne = 2.5 }
max_slew_violations = 0
max_capacitance_violations = 0
max_fanout_violations = 0

[base_figures.annotation]     # flow/openroad/annotation.tcl: every net with a wire annotated by the SPEF
nets = 3
annotated = 3
unannotated_nets = []
partially_annotated_nets = []
drivers_without_wire = ["VPWR", "VGND"]
report_unread = []

[[figures_case]]
what = "one max transition violated"
set = { max_slew_violations = 1 }
pass = false

[[figures_case]]
what = "one max capacitance violated"
set = { max_capacitance_violations = 1 }
pass = false

[[figures_case]]
what = "eleven max capacitance violated"
set = { max_capacitance_violations = 11 }
pass = false

[[figures_case]]
what = "one max fanout violated"
set = { max_fanout_violations = 1 }
pass = false

[[figures_case]]
what = "a limit count that is not a count"
set = { max_slew_violations = "0" }
pass = false

[[figures_case]]
what = "slack just past the limit"
set = { worst_slack_max_ns = -1e-6, setup_endpoint_violations = 1, setup_endpoint_slacks_ns = { eq = -1e-6, ne = 2.5 } }
pass = false

[[figures_case]]
what = "slack just past the limit, the worst endpoint last"
set = { worst_slack_max_ns = -1e-6, setup_endpoint_violations = 1, setup_endpoint_slacks_ns = { ne = 2.5, eq = -1e-6 } }
pass = false

[[figures_case]]
what = "slack on the limit"
set = { worst_slack_max_ns = 0.0, setup_endpoint_slacks_ns = { eq = 0.0, ne = 2.5 } }
pass = true

[[figures_case]]
what = "slack on the limit, the worst endpoint last"
set = { worst_slack_max_ns = 0.0, setup_endpoint_slacks_ns = { ne = 2.5, eq = 0.0 } }
pass = true

[[figures_case]]
what = "OpenSTA's worst slack is the greatest endpoint slack, not the least"
set = { worst_slack_max_ns = 2.5 }
pass = false

[[figures_case]]
what = "OpenSTA's worst slack is the greatest endpoint slack, endpoints in the other order"
set = { worst_slack_max_ns = 2.5, setup_endpoint_slacks_ns = { ne = 2.5, eq = 1.0 } }
pass = false

[[figures_case]]
what = "no endpoint slacks"
set = { setup_endpoint_slacks_ns = {} }
pass = false

[[figures_case]]
what = "endpoint slacks fewer than the constrained endpoints"
set = { setup_endpoint_slacks_ns = { eq = 1.0 } }
pass = false

[[figures_case]]
what = "nothing constrained"
set = { constrained_endpoints = 0 }
pass = false

[[figures_case]]
what = "one net without parasitics (a SPEF missing a net)"
set = { annotation = { nets = 3, annotated = 2, unannotated_nets = ["_00_"], partially_annotated_nets = [], drivers_without_wire = [], report_unread = [] } }
pass = false
says = ["_00_", "1 of 3 nets"]

[[figures_case]]
what = "one net partially annotated (a load pin missing from its SPEF net)"
set = { annotation = { nets = 3, annotated = 2, unannotated_nets = [], partially_annotated_nets = ["_01_"], drivers_without_wire = [], report_unread = [] } }
pass = false
says = ["_01_", "partially"]

[[figures_case]]
what = "every net without parasitics (an empty SPEF)"
set = { annotation = { nets = 3, annotated = 0, unannotated_nets = ["a", "b", "c"], partially_annotated_nets = [], drivers_without_wire = [], report_unread = [] } }
pass = false
says = ["3 of 3 nets"]

[[figures_case]]
what = "annotated count one short with no net named"
set = { annotation = { nets = 3, annotated = 2, unannotated_nets = [], partially_annotated_nets = [], drivers_without_wire = [], report_unread = [] } }
pass = false

[[figures_case]]
what = "no net counted (the netlist not read)"
set = { annotation = { nets = 0, annotated = 0, unannotated_nets = [], partially_annotated_nets = [], drivers_without_wire = [], report_unread = [] } }
pass = false

[[figures_case]]
what = "a line of OpenSTA's annotation report not understood"
set = { annotation = { nets = 3, annotated = 3, unannotated_nets = [], partially_annotated_nets = [], drivers_without_wire = [], report_unread = ["Found 2 unannotated drivers but 1 listed"] } }
pass = false
says = ["not understood"]

[[figures_case]]
what = "no annotation count"
set = { annotation = "none" }
pass = false
says = ["no SPEF annotation count"]

[[figures_case]]
what = "annotation count missing a list"
set = { annotation = { nets = 3, annotated = 3, unannotated_nets = [], partially_annotated_nets = [], drivers_without_wire = [] } }
pass = false
