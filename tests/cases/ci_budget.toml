# Assumptions of the CI budget's projection (flow/ci_budget.py) for kinds of cell that have no built cell to measure.
# Each: the factor over the costliest built logic cell's measured cost, and why. A kind with a built cell is priced
# by its own records instead (the sequential kind by guardcell__dfrtp_1's since it is built; the row stays for a
# cells folder without it, as tests/test_ci_budget.py plants).

[kind.sequential]
factor_over_costliest_logic_cell = 4.0
why = """a flip-flop's characterisation holds, per corner, two NLDM arcs (CLK->Q, RESET_B->Q: about 150 transients,
as aoi21_1) and six 2-D constraint tables (setup, hold, recovery, removal; 7 x 7 points at about 12 bisection
transients each: about 3500 transients), against about 420 for cplxor2_1; its layout, LVS and bench steps cost as a
logic cell's. Taken as 4 times cplxor2_1's whole cost until the flip-flop's own records replace this line."""

[shared]
# shared make stages (tests/stage_table.py names) whose work is one run per logic cell inside one recipe: the twins
# (each logic cell beside its kit twin) and the char report (each logic cell beside the kit's cell); the others (the
# layout generation, the chains, the XOR comparison, the blocks' steps, the rust builds) are taken as they are
grow_with_logic_cells = ["twins", "independent bench (char report)"]
