# Numeric-gate edges (tests/test_liberty_cases.py). For each gate and entry, the entry is set to
# reference + side * tolerance * k with side = +1 and -1: k = 1.01 must fail, k = 0.99 must pass.
# gate regen: reference = the regenerated build/lib entry, tolerance = max(liberty_regen_rel * |ref|, liberty_regen_abs_ns)
# gate resim: reference = the bench's measurement,        tolerance = max(resim_rel * |ref|, resim_abs_ns)
# point = "largest" picks the table entry of largest |value| (the relative bound dominates), "smallest" the one of
# smallest |value| (the absolute bound dominates); the test asserts which bound it exercised.

[[edge]]
gate = "regen"
cell = "guardcell__inv_1"
related = "A"
table = "cell_rise"
point = "largest"
dominant = "rel"

[[edge]]
gate = "regen"
cell = "guardcell__inv_1"
related = "A"
table = "cell_fall"
point = "smallest"
dominant = "abs"

[[edge]]
gate = "resim"
cell = "guardcell__nand2_1"
related = "A"
table = "cell_fall"
point = "largest"
dominant = "rel"

[[edge]]
gate = "resim"
cell = "guardcell__inv_1"
related = "A"
table = "cell_fall"
point = "smallest"
dominant = "abs"
