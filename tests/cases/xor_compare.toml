# Conditions and quoted figures of the XOR/XNOR comparison report docs/xor_compare.md, written by
# flow/xor_compare.py (`make xor-compare`). A comparison, never a pass mark: the targets are in twins.toml.
# Our rows: every logic cell whose outputs give A^B and !(A^B) of its two inputs (found from cells/*/cell.toml), in
# flow/twins.py's sequence bench, beside its kit twin pair of twins.toml (extracted, and its CDL at schematic level).

# sky130_fd_sc_hd at 1.8 V in the same bench: its transistor netlists from the kit
# ($PDK_ROOT/sky130A/libs.ref/<library>/spice/<library>.spice, run-time copy of the cells below under build/),
# the hd models of the 1.8 V devices (the same combined model library), its own inv_1 as the driver of every input.
[hd]
library = "sky130_fd_sc_hd"
cells = { X = "sky130_fd_sc_hd__xor2_1", Y = "sky130_fd_sc_hd__xnor2_1" }
driver = { cell = "sky130_fd_sc_hd__inv_1", input = "A", output = "Y" }
corners = ["tt_025C_1v80"]                            # delay and energy (its Liberty's corner)
leakage_corners = ["tt_025C_1v80", "tt_125C_1v80"]
# its Liberty beside the bench ($PDK_ROOT/sky130A/libs.ref/<library>/lib/<library>__<corner>.lib; no 125 C one),
# every arc read at the bench's own pin transition and load; its leakage beside the bench at the same corner
liberty_corners = ["tt_025C_1v80", "tt_100C_1v80"]

[hd.corner.tt_025C_1v80]
process = "tt"
temperature_c = 25
vdd_v = 1.8

[hd.corner.tt_100C_1v80]                              # the Liberty's: its leakage beside the bench's at one corner
process = "tt"
temperature_c = 100
vdd_v = 1.8

[hd.corner.tt_125C_1v80]
process = "tt"
temperature_c = 125
vdd_v = 1.8

# The seed paper (Performance Analysis of XOR and XNOR Gates Using Different Logic Styles, section III, Table I):
# Mentor Graphics, 130 nm, 1.2 V, 1 GHz. `title` names the document; flow/xor_compare.py finds its copy under
# ../shared/refs by its title line.
# Quoted as printed; its PDP is its power times the larger of the two delays, cut to two decimals (6.4 nW x
# 17.58 ps = 0.1125 aJ, printed 0.11; 3.42 x 65.93 = 0.2255, printed 0.22).
# cell = our cell that implements the circuit (none yet: the row shows what comes with the release).
[paper]
title = "Performance Analysis of XOR and XNOR Gates Using Different Logic Styles"
section = "III. SIMULATION RESULTS, Table I"
conditions = "130 nm, 1.2 V, 1 GHz (Mentor Graphics)"

[[paper.row]]
circuit = "PTL cross coupled"
figure = "Fig. 3"
transistors = 6
delay_xor_ps = 45.41
delay_xnor_ps = 65.93
power_nw = 3.42
pdp_aj = 0.22

[[paper.row]]
circuit = "CPL cross coupled"
figure = "Fig. 5"
transistors = 10
delay_xor_ps = 9.18
delay_xnor_ps = 17.58
power_nw = 6.4
pdp_aj = 0.11
cell = "cplxor2_1"

[[paper.row]]
circuit = "PTL circuit1"
figure = "Fig. 7"
transistors = 12
delay_xor_ps = 17.34
delay_xnor_ps = 17.86
power_nw = 5.15
pdp_aj = 0.09

[[paper.row]]
circuit = "PTL circuit2"
figure = "Fig. 8"
transistors = 12
delay_xor_ps = 9.11
delay_xnor_ps = 18.75
power_nw = 3.78
pdp_aj = 0.07
release = true                                        # its row comes with the release

# Circuits of the paper outside its Table I whose rows come with the release.
[[paper.pending]]
circuit = "static CMOS 12T"
figure = "Fig. 1"
transistors = 12
