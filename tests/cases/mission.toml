# The mission's list of cells and blocks (the developers' guide, "The mission's list"), in the mission's order: the
# CI stages (flow/stages.py) and the projection of the whole library's CI time (flow/ci_budget.py) read it.
# group: first (the first deliverable), sequential, release, options. kind: how a cell is characterised, the unit of
# the cost projection: static (ideal sources on gate inputs), pass-input (inputs driven through the driving cell),
# sequential (clocked, with constraint searches), no-logic (no arcs: tap, fill, decap, and tie cells' leakage only).
# A name is the folder the cell will have under cells/ (built = the folder exists); the sleep variants' names are
# placeholders until their issue names them.

[stages]
1 = ["first"]
2 = ["sequential"]
3 = ["release", "options"]

[cells]
inv_1 = { group = "first", kind = "static" }
nand2_1 = { group = "first", kind = "static" }
nor2_1 = { group = "first", kind = "static" }
aoi21_1 = { group = "first", kind = "static" }
cplxor2_1 = { group = "first", kind = "pass-input" }      # the CPL 10T XOR/XNOR
tap_2 = { group = "first", kind = "no-logic" }
dfrtp_1 = { group = "sequential", kind = "sequential" }
inv_2 = { group = "release", kind = "static" }
inv_4 = { group = "release", kind = "static" }
buf_2 = { group = "release", kind = "static" }
buf_4 = { group = "release", kind = "static" }
nand2_2 = { group = "release", kind = "static" }
nand3_1 = { group = "release", kind = "static" }
nor2_2 = { group = "release", kind = "static" }
nor3_1 = { group = "release", kind = "static" }
aoi22_1 = { group = "release", kind = "static" }
oai21_1 = { group = "release", kind = "static" }
oai22_1 = { group = "release", kind = "static" }
xor2_1 = { group = "release", kind = "static" }            # static CMOS 12T
xnor2_1 = { group = "release", kind = "static" }           # static CMOS 12T
ptlxor2_1 = { group = "release", kind = "pass-input" }     # the PTL circuit2 XOR/XNOR
tiehi = { group = "release", kind = "no-logic" }
tielo = { group = "release", kind = "no-logic" }
fill_1 = { group = "release", kind = "no-logic" }
fill_2 = { group = "release", kind = "no-logic" }
fill_4 = { group = "release", kind = "no-logic" }
decap_4 = { group = "release", kind = "no-logic" }
aoi211_1 = { group = "options", kind = "static" }
oai211_1 = { group = "options", kind = "static" }
maj3_1 = { group = "options", kind = "static" }
xor3_1 = { group = "options", kind = "static" }
inv_1_lc = { group = "options", kind = "static" }          # long-channel sleep variants of the core gates
nand2_1_lc = { group = "options", kind = "static" }
nor2_1_lc = { group = "options", kind = "static" }
aoi21_1_lc = { group = "options", kind = "static" }
cplxor2_1_lc = { group = "options", kind = "pass-input" }

[blocks]
eq16 = { group = "first" }
wake = { group = "release" }                               # the wake counter that uses every cell
