# The mission's list (the developers' guide, "The mission's list"): every item the mission asks for, each with how it
# counts as built. tests/test_mission.py holds it to tests/unmet.toml: an item not built is a row there (kind "not
# built", id from [built.<section>] id), a built item is not; the CI stages (flow/stages.py) and the projection of
# the whole library's CI time (flow/ci_budget.py) read [stages], [cells] and [blocks].
#
# [cells] and [blocks], in the mission's order. group: first (the first deliverable), sequential, release, options.
# A cell's kind is how it is characterised, the unit of the cost projection: static (ideal sources on gate inputs),
# pass-input (inputs driven through the driving cell), sequential (clocked, with constraint searches), no-logic (no
# arcs: tap, fill, decap, and tie cells' leakage only). A name is the folder the cell or block will have; the sleep
# variants' names are placeholders until the variants are specified.
# [corners]: every corner of the spec (from_spec names the spec's table; no corner value is written here).
# [faults]: the planted faults of the first deliverable. [xor_rows]: the rows of the XOR comparison report
# (docs/xor_compare.md, flow/xor_compare.py).
#
# How an item counts as built, [built.<section>]: `rule` is a list of conditions and every condition that applies
# must hold; an item's own `built` list replaces its section's rule. {name} stands for the item's name. Conditions:
#   exists = "<path>"                          the file exists (paths from the repository's root)
#   test = "<file>::<function>[<param>]"       pytest collects that test (with no [param]: the function, or any of
#                                              its parametrised cases); a planted fault counts as built when the
#                                              test that plants and catches it exists (CI runs it)
#   file = "<path>", line_starts = "<text>"    the committed file holds a line that starts with the text
#   uses = [...]                               (corners) the condition applies to a corner whose spec use lists one
#                                              of these; "liberty" stands for the uses flow/libcorners.py writes a
#                                              Liberty for. Every use of every corner must have a condition.
# The corners, per use: timing, leakage and timing-hold (the Liberty uses): built when the committed Liberty
# lib/guardcell__<corner>.lib exists (the tests hold it to build/lib, tests/test_liberty_regen.py);
# post-extraction-function: the extracted-function gate tests/test_extsim.py::test_extracted_function takes its
# corners from the spec by this use and writes no committed file per corner, so the gate's existence is the
# condition (it fails on a corner it did not check).
# An XOR row is built when its cells exist and the committed report holds their measured rows (and, for a circuit
# of the table of "Performance Analysis of XOR and XNOR Gates Using Different Logic Styles" (section III; "the XOR
# paper" below), the ranking line that names our cell instead of "comes with the release").

[stages]
1 = ["first"]
2 = ["sequential"]
3 = ["release", "options"]

[cells]
inv_1 = { group = "first", kind = "static" }
nand2_1 = { group = "first", kind = "static" }
nor2_1 = { group = "first", kind = "static" }
aoi21_1 = { group = "first", kind = "static" }
cplxor2_1 = { group = "first", kind = "pass-input", what = "the CPL 10-transistor XOR/XNOR" }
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
xor2_1 = { group = "release", kind = "static", what = "static CMOS 12-transistor XOR" }
xnor2_1 = { group = "release", kind = "static", what = "static CMOS 12-transistor XNOR" }
ptlxor2_1 = { group = "release", kind = "pass-input", what = "the 12-transistor PTL circuit2 XOR/XNOR" }
tiehi = { group = "release", kind = "no-logic", what = "tie-high" }
tielo = { group = "release", kind = "no-logic", what = "tie-low" }
fill_1 = { group = "release", kind = "no-logic" }
fill_2 = { group = "release", kind = "no-logic" }
fill_4 = { group = "release", kind = "no-logic" }
decap_4 = { group = "release", kind = "no-logic", what = "a decap" }
aoi211_1 = { group = "options", kind = "static" }
oai211_1 = { group = "options", kind = "static" }
maj3_1 = { group = "options", kind = "static" }
xor3_1 = { group = "options", kind = "static" }
# long-channel sleep variants of the core gates
inv_1_lc = { group = "options", kind = "static", what = "long-channel sleep variant of inv_1" }
nand2_1_lc = { group = "options", kind = "static", what = "long-channel sleep variant of nand2_1" }
nor2_1_lc = { group = "options", kind = "static", what = "long-channel sleep variant of nor2_1" }
aoi21_1_lc = { group = "options", kind = "static", what = "long-channel sleep variant of aoi21_1" }
cplxor2_1_lc = { group = "options", kind = "pass-input", what = "long-channel sleep variant of cplxor2_1" }

[blocks]
eq16 = { group = "first" }
wake = { group = "release", what = "the wake counter that uses every cell" }

[corners]
from_spec = "corners"                                      # the items: the spec's [corners] tables

[faults.aoi21_1_a1b1_swap]
what = "aoi21_1 with A1 and B1 swapped in the layout: LVS fails"
built = [{ test = "tests/test_lvs_damage.py::test_aoi21_a1_b1_swapped_fails_lvs_final_result" }]

[faults.cplxor2_1_nx_cut]
what = "cplxor2_1 with its internal node nx cut in the layout: LVS fails"
built = [{ test = "tests/test_cpl_damage.py::test_planted_fault_fails_lvs[nxcut]" }]

[faults.cplxor2_1_m4_contact]
what = "cplxor2_1 without the single contact on M4's VGND source: LVS fails"
built = [{ test = "tests/test_cpl_damage.py::test_planted_fault_fails_lvs[m4contact]" }]

[xor_rows.cpl]
what = "CPL cross coupled (section II.A, Fig. 5 of the XOR paper): cplxor2_1"
built = [
    { exists = "cells/cplxor2_1/cell.toml" },
    { file = "docs/xor_compare.md", line_starts = "| ours cplxor2_1 | extracted |" },
    { file = "docs/xor_compare.md", line_starts = "| CPL cross coupled | cplxor2_1 |" },
]

[xor_rows.static12t]
what = "static CMOS 12T (section II, Fig. 1 of the XOR paper): xor2_1 and xnor2_1"
built = [
    { exists = "cells/xor2_1/cell.toml" },
    { exists = "cells/xnor2_1/cell.toml" },
    { file = "docs/xor_compare.md", line_starts = "| ours xor2_1 | extracted |" },
    { file = "docs/xor_compare.md", line_starts = "| ours xnor2_1 | extracted |" },
]

[xor_rows.ptl_circuit2]
what = "PTL circuit2 (section II.C, Fig. 8 of the XOR paper), 12 transistors: ptlxor2_1"
built = [
    { exists = "cells/ptlxor2_1/cell.toml" },
    { file = "docs/xor_compare.md", line_starts = "| ours ptlxor2_1 | extracted |" },
    { file = "docs/xor_compare.md", line_starts = "| PTL circuit2 | ptlxor2_1 |" },
]

[xor_rows.hd_xor2_1]
what = "sky130_fd_sc_hd__xor2_1 at 1.8 V beside ours (the kit's netlist and models)"
built = [
    { file = "docs/xor_compare.md", line_starts = "| hd sky130_fd_sc_hd__xor2_1 | kit netlist |" },
]

[built.cells]
id = "mission.cell.{name}"
rule = [{ exists = "cells/{name}/cell.toml" }]

[built.blocks]
id = "mission.block.{name}"
rule = [{ exists = "blocks/{name}/config.toml" }]

[built.corners]
id = "mission.corner.{name}"
rule = [
    { exists = "lib/guardcell__{name}.lib", uses = ["liberty"] },
    { test = "tests/test_extsim.py::test_extracted_function", uses = ["post-extraction-function"] },
]

[built.faults]
id = "mission.fault.{name}"
rule = []                                                  # every fault names its own test

[built.xor_rows]
id = "mission.xor.{name}"
rule = []                                                  # every row names its own cells and report lines
