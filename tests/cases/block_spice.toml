# STA against SPICE on the extracted routed block (flow/blockspice.py, tests/test_block_spice.py).
# Every block (a folder under blocks/ with config.toml), every corner the bench names: OpenSTA's worst path to each
# output per end edge, a vector that sensitises it, the same path in ngspice on Magic's flat extraction of the
# block's merged GDS. The derate is the spec's ([block.derate] late); the corners and every bench value are here.

[bench]
corner_use = ["timing", "post-extraction-function"]  # the spec corners whose use lists all of these: tt_025C_3v30
                                             # and ss_125C_3v00, the blocks' sign-off corners
tolerance_rel = 0.05                         # the gate: STA without the derate within 5 % of SPICE, per path, edge
                                             # and corner
driver_input_transition = "table_min"        # at the driving cell's input, both tools (as tests/cases/chains.toml):
                                             # OpenSTA's set_driving_cell -input_transition_rise/fall after the block
                                             # SDC (which gives none: OpenSTA takes 0), ngspice's linear ramp with
                                             # that time between the slew thresholds; "table_min" = the spec's
                                             # smallest input_transition_ns index
window_ns = 10.0                             # one transient per path: the start input's edge, then this long; the
                                             # start input and every output within full_rail_fraction of their
                                             # rails before the edge and at the end (eq16 settles in 3.4 ns at ss)
tstep_ps = 1.0                               # transient step and its ceiling
jobs = 2                                     # ngspice runs at a time (one thread each)
search_limit = 200000                        # sensitising-vector search: the most partial assignments tried per path

# The gate (flow/blockspice.py judge) on figures given as ratios to SPICE (spice_ns x ratio); "none" = no figure.
# derated: STA with the spec's derate; plain: STA without it. Both gates must hold for pass.
[[case]]
what = "both on target"
derated = 1.03
plain = 0.99
pass = true

[[case]]
what = "derated equal to SPICE (on the limit)"
derated = 1.0
plain = 0.96
pass = true

[[case]]
what = "derated just below SPICE"
derated = 0.999
plain = 0.96
pass = false

[[case]]
what = "plain on the upper limit"
derated = 1.1025
plain = 1.05
pass = true

[[case]]
what = "plain on the lower limit"
derated = 1.0
plain = 0.95
pass = true

[[case]]
what = "plain just past the upper limit"
derated = 1.1
plain = 1.0501
pass = false

[[case]]
what = "plain just past the lower limit"
derated = 1.0
plain = 0.9499
pass = false

[[case]]
what = "no derated figure"
derated = "none"
plain = 1.0
pass = false

[[case]]
what = "no plain figure"
derated = 1.05
plain = "none"
pass = false

[[case]]
what = "no SPICE figure"
derated = 1.05
plain = 1.0
spice_ns = "none"
pass = false

[[case]]
what = "SPICE zero"
derated = 1.05
plain = 1.0
spice_ns = 0.0
pass = false
