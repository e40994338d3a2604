# Twin map and bench conditions of flow/twins.py: the sizing targets against the kit's 3.3 V cells, the CPL XOR/XNOR
# beside the kit's xor2_1 + xnor2_1 pair, and the flip-flop beside the kit's dfrtp_1 ([flop]).
# [twin.<cell folder>]: kit = the kit cell that is its twin (GDS ../shared/kit-hvl/gds/<kit>.gds, extracted with
# Magic like ours), or a list of kit cells (a pair: outputs = { our output = the kit cell that gives it });
# pins = our pin -> the kit's pin where the names differ; targets = the figures that must be no worse than the
# twin's (sites, delay, transition, energy); an empty list compares and reports without judging;
# limits.<target> = { factor, of }: ours <= factor x the figure of `of` (a kit cell of the entry, or "sum" over
# them); without it factor 1 of the (single) kit cell. A pair needs a limit for every target.
# A cell with pass inputs (an input net at a device source/drain in its schematic) and its twins run in the
# sequence bench of flow/twins.py (every input through its own driver, the twelve transitions between the input
# states; energy from VPWR and the drivers); the other cells as before (side pins at DC, energy from VPWR).
# A logic cell with no entry here is reported as "no twin", never skipped silently.

[bench]
corners = ["tt_025C_3v30", "ss_125C_3v00"]          # delay and energy targets (spec corners)
leakage_corners = ["tt_025C_3v30", "tt_125C_3v30"]  # leakage per state at 25 and 125 C
driver_wn_um = 0.75                                  # driver inverter in front of the pin under test
driver_wp_um = 1.5
driver_l_um = 0.5
ramp_ns = 0.1                                        # driver input edge between ramp_lo_pct and ramp_hi_pct
ramp_lo_pct = 20.0                                   # (20-80 %: the definition that reproduces the kit's
ramp_hi_pct = 80.0                                   #  reference figures, [reference]; 0-100 % reads ~3.5 % low)
load_ff = 10.0                                       # on the DUT output
window_ns = 4.0                                      # per input edge: the output settles well within it
tstep_ps = 2.0                                       # transient step and its ceiling
jobs = 2                                             # ngspice runs at a time (one thread each)

[twin.inv_1]
kit = "sky130_fd_sc_hvl__inv_1"
targets = []                                         # signed off before the sizing targets: compared only

[twin.nand2_1]
kit = "sky130_fd_sc_hvl__nand2_1"
targets = []

[twin.nor2_1]
kit = "sky130_fd_sc_hvl__nor2_1"
targets = ["sites", "delay", "energy"]

[twin.aoi21_1]
kit = "sky130_fd_sc_hvl__a21oi_1"
pins = {}                                            # A1 A2 B1 Y on both sides
targets = ["sites", "delay", "energy"]

# The CPL cell's sizing targets: both outputs in <= 11 sites (the kit's xor2_1 alone); worst path <= 0.95 x the
# kit's xor2_1 at both corners; worst output transition <= 1.25 x the kit's xor2_1; energy per input cycle (VPWR and
# the input drivers) <= the kit's xor2_1 + xnor2_1 pair.
[twin.cplxor2_1]
kit = ["sky130_fd_sc_hvl__xor2_1", "sky130_fd_sc_hvl__xnor2_1"]
outputs = { X = "sky130_fd_sc_hvl__xor2_1", Y = "sky130_fd_sc_hvl__xnor2_1" }
targets = ["sites", "delay", "transition", "energy"]

[twin.cplxor2_1.limits]
sites = { factor = 1.0, of = "sky130_fd_sc_hvl__xor2_1" }
delay = { factor = 0.95, of = "sky130_fd_sc_hvl__xor2_1" }
transition = { factor = 1.25, of = "sky130_fd_sc_hvl__xor2_1" }
energy = { factor = 1.0, of = "sum" }

# The flip-flop beside the kit's dfrtp_1 in the flop bench ([flop] below): no more sites than the kit's; CLK->Q and
# setup + CLK->Q (D / Q rising and falling) no worse than the kit's, at both corners of [bench].
[twin.dfrtp_1]
kit = "sky130_fd_sc_hvl__dfrtp_1"
targets = ["sites", "clk_q", "setup_clk_q"]

# The kit's reference figures (extracted with Magic, same bench), held here as the targets' yardstick: the bench
# must reproduce them (tests/test_twins.py, within reference_rel).
[reference]
reference_rel = 0.03

[reference.sky130_fd_sc_hvl__nor2_1]
delay_ns = { tt_025C_3v30 = 0.305, ss_125C_3v00 = 0.430 }
energy_pj = { tt_025C_3v30 = 0.167 }
slow_edge = "rise"

[reference.sky130_fd_sc_hvl__a21oi_1]
delay_ns = { tt_025C_3v30 = 0.344, ss_125C_3v00 = 0.485 }
energy_pj = { tt_025C_3v30 = 0.194 }

# the CPL cell's twin: the kit's xor2_1 extracted, in the sequence bench (drivers on both inputs, twelve transitions)
[reference.sky130_fd_sc_hvl__xor2_1]
delay_ns = { tt_025C_3v30 = 0.443 }
transition_ns = { tt_025C_3v30 = 0.29 }

# Sizing hint (`twins.py sizing`): our schematics with every pfet at each W, against the twin.
[sizing]
cells = ["nor2_1", "aoi21_1"]
pfet_w_um = [1.5, 1.6, 1.69]

# The flop bench (sequential cells, kind = "sequential"; flow/twins.py, docs/twins.md): ideal linear ramps on CLK, D
# and RESET_B, the load on Q; CLK->Q and the constraints by the one criterion of the shared definitions (Q reaches
# what it reaches with ample margin, its 50 % crossing no more than `slower` x the ample-margin delay after the
# related edge; rail_frac of VDD for staying), searched by bisection.
[flop]
clk_transition_near_ns = 0.07   # the 20-80 % edge: the spec's input_transition_ns value nearest this
margin_ns = 1.5                 # ample margin (the reference trial), and the spacing of the trial's other edges
high_ns = 2.0                   # the clock's high time
window_ns = 2.0                 # after the clock falls, to the end of a trial
tstep_ps = 10.0                 # transient step and its ceiling (CLK->Q within 0.1 ps of a 2 ps step)
slower = 1.1                    # the criterion: the delay at most 1.1 x the ample-margin delay
rail_frac = 0.1                 # the criterion: within 10 % of VDD of the rail
resolution_ps = 1.0
max_transients = 24             # per search: the reference, the failing bound and the bisection
searches = ["setup", "hold", "recovery", "removal", "mpw_high", "mpw_low", "mpw_reset_low"]
