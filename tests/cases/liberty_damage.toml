# Damaged copies of the committed tt Liberty (tests/test_liberty_cases.py builds each in a temporary folder from
# lib/<library>__<corner>.lib). Each must fail every gate in must_fail:
#   regen = regeneration check against build/lib, resim = the independent bench, spec = header/limits vs the spec.
# op: scale (a table entry, or `attr` of a pin, times factor), swap_tables, swap_arcs (two side states of one arc
#     exchange their tables), swap_when, set_attr, leak_min, cap_at_load (a pass input's capacitance from the bench at
#     another load index), when (optional) picks the timing or internal_power group of that side state,
#     side_state (every table of the arc replaced by the bench's own measurement in the side state `side`).

[[case]]
id = "delay_halved"
what = "one cell_fall entry of inv_1 A->Y halved"
cell = "guardcell__inv_1"
pin = "Y"
related = "A"
group = "timing"
table = "cell_fall"
point = [2, 3]
op = "scale"
factor = 0.5
must_fail = ["regen", "resim"]

[[case]]
id = "delay_halved_nand2"
what = "one cell_rise entry of nand2_1 B->Y halved"
cell = "guardcell__nand2_1"
pin = "Y"
related = "B"
group = "timing"
table = "cell_rise"
point = [5, 1]
op = "scale"
factor = 0.5
must_fail = ["regen", "resim"]

[[case]]
id = "when_swapped_inv"
what = "inv_1's two leakage states' when swapped"
cell = "guardcell__inv_1"
op = "swap_when"
whens = ["A", "!A"]
must_fail = ["resim"]

[[case]]
id = "when_swapped_nand2"
what = "nand2_1's !A&B and A&!B leakage states' when swapped"
cell = "guardcell__nand2_1"
op = "swap_when"
whens = ["!A&B", "A&!B"]
must_fail = ["resim"]

[[case]]
id = "edge_swapped"
what = "cell_rise and cell_fall tables of inv_1 A->Y swapped"
cell = "guardcell__inv_1"
pin = "Y"
related = "A"
op = "swap_tables"
tables = ["cell_rise", "cell_fall"]
must_fail = ["regen", "resim"]

[[case]]
id = "transition_edge_swapped"
what = "rise_transition and fall_transition of nand2_1 A->Y swapped"
cell = "guardcell__nand2_1"
pin = "Y"
related = "A"
op = "swap_tables"
tables = ["rise_transition", "fall_transition"]
must_fail = ["regen", "resim"]

[[case]]
id = "sense_swapped"
what = "timing_sense of inv_1 A->Y written positive_unate"
cell = "guardcell__inv_1"
pin = "Y"
related = "A"
op = "set_attr"
group = "timing"
attr = "timing_sense"
value = "positive_unate"
must_fail = ["regen", "resim"]

[[case]]
id = "power_doubled"
what = "nand2_1 A->Y rise_power entry doubled"
cell = "guardcell__nand2_1"
pin = "Y"
related = "A"
group = "internal_power"
table = "rise_power"
point = [1, 2]
op = "scale"
factor = 2.0
must_fail = ["regen", "resim"]

# The three cases above damage one entry at a point the independent bench no longer re-simulates (it checks the
# tables' corners and centre): their "resim" part is a listed miss of tests/unmet.toml. The same damage at points
# the bench checks:
[[case]]
id = "delay_halved_spot"
what = "the cell_fall entry of inv_1 A->Y at the tables' centre halved"
cell = "guardcell__inv_1"
pin = "Y"
related = "A"
group = "timing"
table = "cell_fall"
point = [3, 3]
op = "scale"
factor = 0.5
must_fail = ["regen", "resim"]

[[case]]
id = "delay_halved_nand2_spot"
what = "the cell_rise entry of nand2_1 B->Y at the slowest input and smallest load halved"
cell = "guardcell__nand2_1"
pin = "Y"
related = "B"
group = "timing"
table = "cell_rise"
point = [6, 0]
op = "scale"
factor = 0.5
must_fail = ["regen", "resim"]

[[case]]
id = "power_doubled_spot"
what = "the nand2_1 A->Y rise_power entry at the fastest input and smallest load doubled"
cell = "guardcell__nand2_1"
pin = "Y"
related = "A"
group = "internal_power"
table = "rise_power"
point = [0, 0]
op = "scale"
factor = 2.0
must_fail = ["regen", "resim"]

[[case]]
id = "power_edge_swapped"
what = "inv_1 rise_power and fall_power swapped"
cell = "guardcell__inv_1"
pin = "Y"
related = "A"
group = "internal_power"
op = "swap_tables"
tables = ["rise_power", "fall_power"]
must_fail = ["regen", "resim"]

[[case]]
id = "cap_doubled"
what = "nand2_1 pin B rise_capacitance doubled"
cell = "guardcell__nand2_1"
pin = "B"
attr = "rise_capacitance"
op = "scale"
factor = 2.0
must_fail = ["regen", "resim"]

[[case]]
id = "leakage_min_for_mean"
what = "inv_1 cell_leakage_power written as the smallest state instead of the mean"
cell = "guardcell__inv_1"
op = "leak_min"
must_fail = ["regen", "resim"]

[[case]]
id = "max_capacitance_min_for_max"
what = "inv_1 Y max_capacitance written as the smallest load index instead of the ceiling lowered to the transition crossing"
cell = "guardcell__inv_1"
pin = "Y"
op = "set_attr"
attr = "max_capacitance"
value = "0.0005"
must_fail = ["regen", "spec"]

[[case]]
id = "side_state_best"
what = "aoi21_1 B1->Y tables measured with A1 = A2 = 0 (both parallel pfets on: the best rise) instead of the worst side state"
cell = "guardcell__aoi21_1"
pin = "Y"
related = "B1"
op = "side_state"
side = "!A1&!A2"
must_fail = ["regen", "resim"]

# The pass-input cell cplxor2_1 (its timing and internal_power groups per input, output and side state, named by
# `when`; tests/test_bench_pass.py also applies these cases to the bench-filled fixture liberty_pass_fixture.lib).
[[case]]
id = "cpl_delay_halved"
what = "one cell_rise entry of cplxor2_1 A->X when !B halved"
cell = "guardcell__cplxor2_1"
pin = "X"
related = "A"
when = "!B"
group = "timing"
table = "cell_rise"
point = [3, 3]
op = "scale"
factor = 0.5
must_fail = ["regen", "resim"]

[[case]]
id = "cpl_sense_tables_swapped"
what = "cplxor2_1 A->X: the positive_unate (when !B) and negative_unate (when B) arcs' timing tables swapped"
cell = "guardcell__cplxor2_1"
pin = "X"
related = "A"
op = "swap_arcs"
whens = ["!B", "B"]
tables = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
must_fail = ["regen", "resim"]

[[case]]
id = "cpl_sense_swapped"
what = "timing_sense of cplxor2_1 A->X when !B written negative_unate"
cell = "guardcell__cplxor2_1"
pin = "X"
related = "A"
when = "!B"
op = "set_attr"
group = "timing"
attr = "timing_sense"
value = "negative_unate"
must_fail = ["regen", "resim", "spec"]

[[case]]
id = "cpl_edge_swapped"
what = "cell_rise and cell_fall tables of cplxor2_1 A->X when B swapped"
cell = "guardcell__cplxor2_1"
pin = "X"
related = "A"
when = "B"
op = "swap_tables"
tables = ["cell_rise", "cell_fall"]
must_fail = ["regen", "resim"]

[[case]]
id = "cpl_cap_min_for_max"
what = "cplxor2_1 pin A capacitance measured at the smallest load index (one output loaded) instead of every output at its max_capacitance"
cell = "guardcell__cplxor2_1"
pin = "A"
op = "cap_at_load"
load_index = 0
must_fail = ["regen", "resim"]

[[case]]
id = "cpl_when_swapped"
what = "cplxor2_1's !A&B and A&!B leakage states' when swapped"
cell = "guardcell__cplxor2_1"
op = "swap_when"
whens = ["!A&B", "A&!B"]
must_fail = ["resim"]

[[case]]
id = "cpl_power_halved"
what = "one rise_power entry of cplxor2_1 B->Y when A halved"
cell = "guardcell__cplxor2_1"
pin = "Y"
related = "B"
when = "A"
group = "internal_power"
table = "rise_power"
point = [3, 3]
op = "scale"
factor = 0.5
must_fail = ["regen", "resim"]
