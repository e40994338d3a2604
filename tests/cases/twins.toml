# Twin map and bench conditions of flow/twins.py (issue 5: sizing targets against the kit's 3.3 V cells).
# [twin.<cell folder>]: kit = the kit cell that is its twin (GDS ../shared/kit-hvl/gds/<kit>.gds, extracted with
# Magic like ours); pins = our pin -> the kit's pin where the names differ; targets = the figures that must be no
# worse than the twin's (sites, delay, energy); an empty list compares and reports without judging.
# A logic cell with no entry here is reported as "no twin", never skipped silently.

[bench]
corners = ["tt_025C_3v30", "ss_125C_3v00"]          # delay and energy targets (spec corners)
leakage_corners = ["tt_025C_3v30", "tt_125C_3v30"]  # leakage per state at 25 and 125 C
driver_wn_um = 0.75                                  # driver inverter in front of the pin under test
driver_wp_um = 1.5
driver_l_um = 0.5
ramp_ns = 0.1                                        # driver input edge between ramp_lo_pct and ramp_hi_pct
ramp_lo_pct = 20.0                                   # (20-80 %: the definition that reproduces the issue's
ramp_hi_pct = 80.0                                   #  kit figures, see [reference]; 0-100 % reads ~3.5 % low)
load_ff = 10.0                                       # on the DUT output
window_ns = 4.0                                      # per input edge: the output settles well within it
tstep_ps = 2.0                                       # transient step and its ceiling
jobs = 2                                             # ngspice runs at a time (one thread each)

[twin.inv_1]
kit = "sky130_fd_sc_hvl__inv_1"
targets = []                                         # signed off before issue 5: compared only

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

# The kit's figures as the issue states them (extracted with Magic, same bench): the bench must reproduce them
# (tests/test_twins.py, within reference_rel).
[reference]
reference_rel = 0.03

[reference.sky130_fd_sc_hvl__nor2_1]
delay_ns = { tt_025C_3v30 = 0.305, ss_125C_3v00 = 0.430 }
energy_pj = { tt_025C_3v30 = 0.167 }
slow_edge = "rise"

[reference.sky130_fd_sc_hvl__a21oi_1]
delay_ns = { tt_025C_3v30 = 0.344, ss_125C_3v00 = 0.485 }
energy_pj = { tt_025C_3v30 = 0.194 }

# Sizing hint for the lead (`twins.py sizing`): our schematics with every pfet at each W, against the twin.
[sizing]
cells = ["nor2_1", "aoi21_1"]
pfet_w_um = [1.5, 1.6, 1.69]
