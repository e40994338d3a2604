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

# One corner's STA figures; each case changes one figure of a passing set.
[base_figures]
corner = "ss_125C_3v00"
rc = "max"
worst_slack_max_ns = 1.0
setup_endpoint_violations = 0
constrained_endpoints = 1
max_slew_violations = 0
max_capacitance_violations = 0
max_fanout_violations = 0

[[figures_case]]
what = "one max transition violated"
set = { max_slew_violations = 1 }
pass = false

[[figures_case]]
what = "one max capacitance violated"
set = { max_capacitance_violations = 1 }
pass = false

[[figures_case]]
what = "one max fanout violated"
set = { max_fanout_violations = 1 }
pass = false

[[figures_case]]
what = "slack just past the limit"
set = { worst_slack_max_ns = -1e-6, setup_endpoint_violations = 1 }
pass = false

[[figures_case]]
what = "nothing constrained"
set = { constrained_endpoints = 0 }
pass = false

[[figures_case]]
what = "slack on the limit"
set = { worst_slack_max_ns = 0.0 }
pass = true
